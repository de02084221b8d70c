# Model and model bench tests

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
GARBLED = os.path.join(CASES, "model_garbled_parameters.txt")
# Second-order shaping of a 16-level quantizer (step 2/15 FS) at OSR 64 against a -6 dBFS
# sine: (2/15)^2/12 x pi^4/(5 x 64^5) = 2.69e-11 FS^2 of noise for 0.125 FS^2 of signal
IDEAL_SNDR_DB = 10 * math.log10(0.125 / ((2 / 15) ** 2 / 12 * math.pi ** 4 / (5 * 64 ** 5)))
SHORT_SAMPLES = 8192
SHORT_BIN = 11

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print(f"compiling the model in {folder}")
    return model.compile_model(str(folder))


def parameter_file(folder, values):
    path = os.path.join(folder, "parameters.txt")
    model.write_parameters(path, values)
    return path


# Spectrum

@pytest.mark.parametrize("dbfs", [-6.0, -20.0])
def test_tone_reads_its_dbfs(dbfs):
    index = np.arange(model.SAMPLES)
    tone = 10 ** (dbfs / 20) * np.sin(2 * np.pi * model.SINE_BIN * index / model.SAMPLES + 0.3)
    figures = model.spectrum(tone, model.SINE_BIN)
    print(f"{dbfs} dBFS tone reads {figures['signal_dbfs']:.4f} dBFS")
    assert figures["signal_dbfs"] == pytest.approx(dbfs, abs=0.1)


def test_harmonic_and_noise_read_at_their_levels():
    index = np.arange(model.SAMPLES)
    phase = 2 * np.pi * model.SINE_BIN * index / model.SAMPLES
    rng = np.random.default_rng(1)
    # -80 dBc third harmonic; white noise of 1e-8 FS^2 leaves 1e-8/64 FS^2 in band
    signal = 0.5 * np.sin(phase) + 0.5e-4 * np.sin(3 * phase) + rng.normal(0, 1e-4, len(index))
    figures = model.spectrum(signal, model.SINE_BIN)
    expected = 10 * math.log10(0.125 / (0.125e-8 + 1e-8 / 64))
    print(f"harmonic {figures['harmonics_dbc'][3]:.2f} dBc, SNDR {figures['sndr_db']:.2f} dB "
          f"against {expected:.2f} dB")
    assert figures["harmonics_dbc"][3] == pytest.approx(-80, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.5)


@pytest.mark.parametrize("sine_bin", [600, 7])
def test_tone_outside_the_band_fails(sine_bin):
    with pytest.raises(model.ModelError):
        model.spectrum(np.zeros(model.SAMPLES), sine_bin)


# Parameter file

def test_garbled_parameter_file_fails_in_python():
    with pytest.raises(model.ModelError, match="expected 'name value unit'"):
        model.read_parameters(GARBLED)


def test_missing_parameter_file_fails_in_python(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_parameters(str(tmp_path / "absent.txt"))


def test_written_parameters_read_back(tmp_path):
    values = model.nominal_parameters(noise_rms=1e-5)
    path = parameter_file(str(tmp_path), values)
    assert model.read_parameters(path) == pytest.approx(values)


# Block figures

def test_fit_recovers_gain_offset_and_sign_loss():
    gain, offset, sign_loss = 1.004, 2e-4, 1e-4
    entries = {}
    for step in (-0.125, -0.03125, 0.03125, 0.125):
        loss = (gain - 1) * step + gain * offset - sign_loss * math.copysign(1, step)
        entries[f"{step:+}"] = (step, loss)
    fitted_gain, fitted_offset, table, _ = model.fit_integrator(entries, split_offset=True)
    print(f"gain {fitted_gain:.6f}, offset {fitted_offset:.3e}, table {table}")
    assert fitted_gain == pytest.approx(gain, abs=1e-9)
    assert fitted_offset == pytest.approx(offset, abs=1e-9)
    for step, value in table:
        assert value == pytest.approx(sign_loss * math.copysign(1, step), abs=1e-9)


def test_fit_needs_both_signs():
    entries = {"a": (0.1, 0.0), "b": (0.2, 0.0), "c": (0.3, 0.0), "d": (-0.1, 0.0)}
    with pytest.raises(model.ModelError):
        model.fit_integrator(entries, split_offset=True)


def test_thresholds_of_a_nominal_array():
    side = [("u", 1.0)] * 15 + [("x1", 1.0)] * 16 + [("g8", 1.0)] * 8 + [("g4", 1.0)] * 4 \
        + [("g2", 1.0)] * 2 + [("x2", 1.0)] * 15
    levels = model.thresholds_from_array([side, side])
    assert levels == pytest.approx(model.ideal_thresholds(), abs=1e-12)
    assert model.input_weight([side, side]) == pytest.approx(0.25)


def test_a_large_group_raises_its_thresholds():
    side = [("u", 1.0)] * 15 + [("x1", 1.0)] * 16 + [("g8", 1.01)] * 8 + [("g4", 1.0)] * 4 \
        + [("g2", 1.0)] * 2 + [("x2", 1.0)] * 15
    levels = model.thresholds_from_array([side, side])
    assert levels[7] == 0
    assert levels[11] > 4 / 30 and levels[3] < -4 / 30


def test_entry_steps_end_where_they_start():
    level, sums = 0.0, {}
    for step, entry in model.integ1_schedule():
        if entry != "-":
            sums[entry] = level + (level + step)
        level += step
    assert sorted(sums) == ["m025", "m100", "p025", "p100"]
    assert sums["p100"] == pytest.approx(-sums["m100"])
    assert sums["p025"] == pytest.approx(-sums["m025"])


# Model runs

@needs_icarus
def test_ideal_loop_gives_second_order_sndr(image, tmp_path):
    path = parameter_file(str(tmp_path), model.nominal_parameters())
    codes = model.run_model(image, path, str(tmp_path / "codes.txt"), model.SAMPLES,
                            ("sine", model.SINE_DBFS, model.SINE_BIN), dwa=True, noise=False)
    figures = model.spectrum(model.levels_fs(codes), model.SINE_BIN)
    print(f"ideal loop {figures['sndr_db']:.2f} dB against {IDEAL_SNDR_DB:.2f} dB")
    assert figures["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=1.5)
    assert figures["signal_dbfs"] == pytest.approx(-6, abs=0.1)


@needs_icarus
def test_noise_lowers_sndr_as_estimated(image, tmp_path):
    # 1e-9 V^2 in band is 1e-9 x 64 / 0.64 FS^2 a sample
    rms = math.sqrt(1e-9 * model.OSR) / model.FULL_SCALE_V
    path = parameter_file(str(tmp_path), model.nominal_parameters(noise_rms=rms))
    codes = model.run_model(image, path, str(tmp_path / "codes.txt"), model.SAMPLES,
                            ("sine", model.SINE_DBFS, model.SINE_BIN), dwa=True, noise=True)
    figures = model.spectrum(model.levels_fs(codes), model.SINE_BIN)
    expected = 10 * math.log10(0.08 / (1e-9 + 0.0172e-9))
    print(f"noisy loop {figures['sndr_db']:.2f} dB against {expected:.2f} dB")
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


@needs_icarus
def test_first_code_is_that_of_the_reset_state(image, tmp_path):
    path = parameter_file(str(tmp_path), model.nominal_parameters())
    codes = model.run_model(image, path, str(tmp_path / "codes.txt"), 96, ("dc", 0.4))
    # y = 0.4/4 lies above the thresholds -7/30 .. 2/30
    assert codes[0] == 10
    mean = float(np.mean(model.levels_fs(codes[32:96])))
    print(f"first code {codes[0]}, mean of codes 33 to 96 {mean:.5f} FS")
    assert abs(mean - 0.4) <= 2 / 15 / 32


@needs_icarus
def test_dwa_moves_mismatch_out_of_band(image, tmp_path):
    values = model.nominal_parameters()
    values["unit_p3"] = values["unit_n3"] = 140.0 * 1.01
    path = parameter_file(str(tmp_path), values)
    levels = {}
    for dwa in (True, False):
        codes = model.run_model(image, path, str(tmp_path / "codes.txt"), SHORT_SAMPLES,
                                ("sine", model.SINE_DBFS, SHORT_BIN), dwa=dwa, noise=False)
        harmonics = model.spectrum(model.levels_fs(codes), SHORT_BIN)["harmonics_dbc"]
        levels[dwa] = max(harmonics.values())
    print(f"largest harmonic {levels[True]:.1f} dBc with DWA, {levels[False]:.1f} without")
    assert levels[False] - levels[True] > 6


@needs_icarus
@pytest.mark.parametrize("case", ["garbled", "missing", "wrong_unit"])
def test_bad_parameter_file_stops_the_model(image, tmp_path, case):
    if case == "garbled":
        path = GARBLED
    elif case == "missing":
        path = str(tmp_path / "absent.txt")
    else:
        path = parameter_file(str(tmp_path), model.nominal_parameters())
        with open(path) as handle:
            text = handle.read().replace("g1 1 V/V", "g1 1 FS")
        with open(path, "w") as handle:
            handle.write(text)
    result = subprocess.run(["vvp", "-n", image, f"+params={path}",
                             f"+codes={tmp_path / 'codes.txt'}", "+samples=16", "+seed=1",
                             "+vin_fs=0"], capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode != 0
    assert "hoopring_model: error:" in result.stdout
    with pytest.raises(model.ModelError):
        model.run_model(image, path, str(tmp_path / "codes.txt"), 16, ("dc", 0.0))
