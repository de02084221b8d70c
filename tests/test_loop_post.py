# Loop measurement tests

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
from measure import (MeasureError, code_to_fs, ideal_code, loop_codes,  # noqa: E402
                     output_common_mode, quantizer_errors, read_table, rising_edges,
                     threshold_distance, unfinished_conversions, window_mean_error)

VDD = 1.8
PERIOD = 100e-9
STEP = 0.5e-9


def waveforms(codes, ready=None, dout_lag=0.0, inputs=None, common=None):
    """Controller outputs for a code sequence; dout changes dout_lag after dv rises.
    inputs gives (u, x1, x2) in FS for each sample, held from its phase 1 on. common gives the
    (x1, x2) common-mode offsets in volts for each sample, held from its phase 1 to its capture;
    from the capture on, both outputs sit 0.1 V higher."""
    ready = ready if ready is not None else [1] * len(codes)
    inputs = inputs if inputs is not None else [(2 * code - 15) / 15 for code in codes]
    time = np.arange(0, (len(codes) + 1) * PERIOD, STEP)
    dv = np.zeros_like(time)
    p1 = np.zeros_like(time)
    p3 = np.zeros_like(time)
    rdy = np.zeros_like(time)
    bits = {bit: np.zeros_like(time) for bit in range(4)}
    held = {name: np.zeros_like(time) for name in ("u", "x1", "x2")}
    shift = {name: np.zeros_like(time) for name in ("x1", "x2")}
    for index, code in enumerate(codes):
        start = index * PERIOD
        capture = start + 60e-9
        p1[(time >= start) & (time < start + 20e-9)] = VDD
        p3[(time >= capture) & (time < capture + 40e-9)] = VDD
        rdy[(time >= capture - 30e-9) & (time < capture + 10e-9)] = VDD * ready[index]
        dv[(time >= capture) & (time < capture + 20e-9)] = VDD
        for bit in range(4):
            bits[bit][time >= capture + dout_lag] = VDD * ((code >> bit) & 1)
        sample = inputs[index] if isinstance(inputs[index], tuple) else (inputs[index], 0, 0)
        for name, value in zip(("u", "x1", "x2"), sample):
            held[name][time >= start] = value
        if common is not None:
            for name, value in zip(("x1", "x2"), common[index]):
                shift[name][time >= start] = value
                shift[name][time >= capture] = value + 0.1
    table = {"time": time, "v(dv)": dv, "v(p1)": p1, "v(p3)": p3, "v(rdy)": rdy,
             **{f"v(dout{bit})": bits[bit] for bit in range(4)}}
    for name, path in (("u", "vin"), ("x1", "xcore.x1"), ("x2", "xcore.x2")):
        offset = shift.get(name, 0.0)
        table[f"v({path}p)"] = 0.9 + 0.4 * held[name] + offset
        table[f"v({path}n)"] = 0.9 - 0.4 * held[name] + offset
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_code_levels():
    assert code_to_fs(0) == -1.0
    assert code_to_fs(15) == 1.0
    assert code_to_fs(9) == pytest.approx(3 / 15)
    with pytest.raises(MeasureError):
        code_to_fs(16)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 1.0, 0.0])
    assert rising_edges(time, wave, 0.25) == pytest.approx([1.25])


def test_codes_decode_bit_order():
    codes = [1, 8, 14, 3]
    assert loop_codes(waveforms(codes), VDD) == codes


def test_codes_sampled_after_the_strobe():
    codes = [2, 9, 4, 12, 7]
    lagging = waveforms(codes, dout_lag=10e-9)
    assert loop_codes(lagging, VDD, strobe_delay=15e-9) == codes
    assert loop_codes(lagging, VDD, strobe_delay=5e-9) == [0] + codes[:-1]


def test_window_uses_last_64_of_96():
    codes = [0] * 32 + [12] * 64 + [15] * 10
    mean, error = window_mean_error(codes, 0.4)
    assert mean == pytest.approx(9 / 15)
    assert error == pytest.approx(9 / 15 - 0.4)


def test_window_error_has_no_sign():
    low = [10] * 96
    high = [11] * 96
    assert window_mean_error(low, 0.4)[1] == pytest.approx(abs(5 / 15 - 0.4))
    assert window_mean_error(high, 0.4)[1] == pytest.approx(abs(7 / 15 - 0.4))


def test_too_few_codes_fail():
    with pytest.raises(MeasureError):
        window_mean_error([8] * 95, 0.0)


def test_mid_rail_bit_fails():
    table = waveforms([5, 6])
    table["v(dout2)"][:] = VDD / 2
    with pytest.raises(MeasureError):
        loop_codes(table, VDD)


def test_unfinished_counts_low_ready():
    table = waveforms([8, 8, 8, 8], ready=[1, 0, 1, 0])
    assert unfinished_conversions(table, VDD) == 2


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(dv)\n0 0\n1e-9 nan?\n")
    with pytest.raises(MeasureError):
        read_table(str(garbled))
    short = tmp_path / "short.dat"
    short.write_text("time v(dv)\n0 0 0\n")
    with pytest.raises(MeasureError):
        read_table(str(short))


def test_loop_bench_figures():
    # Alternate codes 10 and 11: mean 6/15 FS, exactly +0.4 FS.
    codes = [10, 11] * 50
    decoded, figures = loop.transistor_figures(waveforms(codes), VDD, 0.4)
    assert decoded == codes
    assert figures["mean_fs"] == pytest.approx(0.4, abs=1e-6)
    assert figures["err_fs"] == pytest.approx(0.0, abs=1e-6)
    assert figures["unfinished"] == 0
    assert figures["quantizer_errors"] == 0
    assert figures["x1_cm_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["x2_cm_mv"] == pytest.approx(0.0, abs=0.01)


def test_loop_bench_agreement_figures():
    transistor = [10, 11] * 48
    modelled = [10, 11] * 47 + [11, 11]
    figures = loop.agreement_figures(transistor, modelled, 0.4)
    assert figures["transistor_mean_fs"] == pytest.approx(0.4)
    assert figures["model_err_fs"] == pytest.approx(2 / 15 / 64)
    assert figures["triangular_err_fs"] > 0
    with pytest.raises(loop.LoopError):
        loop.agreement_figures(transistor, modelled[:95], 0.4)


def test_loop_bench_reads_the_deck_figures():
    output = "power_mw = 6.543e-01\nvddd_power_mw = 7.3e-03\n"
    assert loop.printed(output, "power_mw") == pytest.approx(0.6543)
    for garbled in ("", "power_mw = nan\n", "power_mw = $&power_mw\n",
                    "power_mw = 1\npower_mw = 2\n"):
        with pytest.raises(loop.LoopError):
            loop.printed(garbled, "power_mw")


def test_ideal_code_edges():
    assert ideal_code(0.0) == 8
    assert ideal_code(-1e-9) == 7
    assert ideal_code(-1.0) == 0
    assert ideal_code(1.0) == 15
    assert ideal_code(2 / 15 + 1e-9) == 9
    assert threshold_distance(1 / 15) == pytest.approx(0.5)
    assert threshold_distance(2 / 15) == pytest.approx(0.0)


def test_quantizer_matches_mid_code_inputs():
    codes = [3, 8, 12, 15]
    assert quantizer_errors(waveforms(codes), VDD, codes) == 0


def test_quantizer_counts_a_wrong_code():
    codes = [3, 8, 12, 15]
    table = waveforms(codes)
    assert quantizer_errors(table, VDD, [3, 9, 12, 15]) == 1


def test_quantizer_weights_x1_twice():
    # y = u + 2 x1 + x2 = 0 + 2 x 0.2 + 0.2 = 0.6 FS, code 12
    table = waveforms([12], inputs=[(0.0, 0.2, 0.2)])
    assert quantizer_errors(table, VDD, [12]) == 0
    assert quantizer_errors(table, VDD, [11]) == 1


def test_quantizer_ignores_codes_next_to_a_threshold():
    # y a tenth of a step above the threshold between codes 9 and 10
    y = 4 / 15 + 0.1 * 2 / 15
    table = waveforms([9], inputs=[y])
    assert quantizer_errors(table, VDD, [9]) == 0
    assert quantizer_errors(table, VDD, [10]) == 0

def common_mode_run(window_values, codes=100):
    """Offsets of +-0.2 V in the first 32 samples and +0.5 V after the 96th, which the
    window must leave out, and the given (x1, x2) pairs in turn inside it."""
    common = [(0.2, -0.2)] * 32
    common += [window_values[index % len(window_values)] for index in range(64)]
    common += [(0.5, 0.5)] * (codes - 96)
    return waveforms([8] * codes, common=common)


def test_common_mode_window_and_instant():
    # x1 alternates -20 and -24 mV, x2 sits at -60 mV; phase 3 sits 0.1 V higher, unread
    offsets = output_common_mode(common_mode_run([(-0.020, -0.060), (-0.024, -0.060)]), VDD)
    assert offsets["x1"] == pytest.approx(-0.022, abs=1e-6)
    assert offsets["x2"] == pytest.approx(-0.060, abs=1e-6)


def test_common_mode_keeps_sign_and_output():
    offsets = output_common_mode(common_mode_run([(0.015, -0.040)]), VDD)
    assert offsets["x1"] == pytest.approx(0.015, abs=1e-6)
    assert offsets["x2"] == pytest.approx(-0.040, abs=1e-6)
    offsets = output_common_mode(common_mode_run([(-0.040, 0.015)]), VDD)
    assert offsets["x1"] == pytest.approx(-0.040, abs=1e-6)
    assert offsets["x2"] == pytest.approx(0.015, abs=1e-6)


def test_common_mode_differential_part_cancels():
    table = waveforms([8] * 96, inputs=[(0.0, 0.3, -0.2)] * 96)
    offsets = output_common_mode(table, VDD)
    assert offsets["x1"] == pytest.approx(0.0, abs=1e-9)
    assert offsets["x2"] == pytest.approx(0.0, abs=1e-9)


def test_common_mode_needs_96_samples():
    with pytest.raises(MeasureError, match="95 phase-1 samples"):
        output_common_mode(waveforms([8] * 95), VDD)
    table = waveforms([8] * 96)
    del table["v(xcore.x2n)"]
    with pytest.raises(MeasureError, match="x2n"):
        output_common_mode(table, VDD)
