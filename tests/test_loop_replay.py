# Replay of loop codes through the model

import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_loop_post import VDD, waveforms  # noqa: E402

VIN_FS = 0.4

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def row_limit(name):
    with open(os.path.join(ROOT, "signoff", "hoopring.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, f"no row {name}"
    return found[0]["max"]


def known_parameters():
    """A loop away from ideal: gains off one, an offset and asymmetric loss tables."""
    values = model.nominal_parameters()
    values.update(g1=0.97, o1=1e-4, g2=0.95)
    for block, losses in ((1, (-4e-4, -2.5e-4, 3e-4, 5e-4)), (2, (-2e-4, -1e-4, 1.5e-4, 2e-4))):
        for k, loss in enumerate(losses):
            values[f"loss{block}_{k}"] = loss
    return values


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    """Codes and states of the model's own closed loop with the known parameters, as the
    transistor loop's waveforms would carry them."""
    folder = str(tmp_path_factory.mktemp("record"))
    parameters = os.path.join(folder, "known.txt")
    model.write_parameters(parameters, known_parameters())
    image = model.compile_model(folder)
    states_file = os.path.join(folder, "states.txt")
    print(f"running the model with known parameters in {folder}")
    subprocess.run(["vvp", "-n", image, f"+params={parameters}",
                    f"+codes={os.path.join(folder, 'codes.txt')}", f"+samples={loop.CYCLES + 4}",
                    f"+seed={model.SEED}", f"+vin_fs={VIN_FS}", "+dwa=1", "+noise=0",
                    f"+states={states_file}"], check=True, capture_output=True, text=True)
    states = model.read_states(states_file, loop.CYCLES + 4)

    # Cycle k samples what cycle k - 1 left; reset leaves zero
    codes = [state["code"] for state in states]
    sampled = [(VIN_FS, 0.0, 0.0)] + [(VIN_FS, state["x1"], state["x2"]) for state in states[:-1]]
    table = waveforms(codes, inputs=sampled)
    return {"folder": folder, "codes": codes, "table": table, "states": states}


def replay(record, values, name):
    x1, x2, _ = loop.sampled_states(record["table"], VDD)
    path = os.path.join(record["folder"], f"{name}.txt")
    model.write_parameters(path, values)
    states = model.replay_states(path, VIN_FS, record["codes"][:loop.CYCLES], record["folder"],
                                 name)
    step, open_loop = loop.replay_differences(values, states, x1, x2)
    figures = {f"{kind}_{block}": loop.largest_mv(found[block])
               for kind, found in (("step", step), ("open", open_loop)) for block in ("x1", "x2")}
    print(f"{name}: " + ", ".join(f"{key} {value:.4f} mV" for key, value in figures.items()))
    return figures


def test_sampled_states_follow_each_code(record):
    x1, x2, instants = loop.sampled_states(record["table"], VDD)
    expected = [0.0] + [state["x1"] for state in record["states"][:loop.CYCLES - 1]]
    assert np.allclose(x1, expected, atol=1e-9)
    assert len(instants) == loop.CYCLES
    assert np.all(np.diff(instants) == pytest.approx(100e-9))


@needs_icarus
def test_known_model_passes_both_rows(record):
    figures = replay(record, known_parameters(), "known")
    assert figures["step_x1"] < 1e-3
    assert figures["step_x2"] < 1e-3
    assert figures["open_x1"] < 1e-3
    assert figures["step_x1"] < row_limit("loop_replay_x1")
    assert figures["step_x2"] < row_limit("loop_replay_x2")


@needs_icarus
def test_gain_twenty_percent_low_fails_the_x1_row(record):
    values = dict(known_parameters())
    values["g1"] *= 0.8
    figures = replay(record, values, "gain_low")
    assert figures["step_x1"] > row_limit("loop_replay_x1")
    # x2 takes the transistors' x1, so a wrong g1 leaves it alone
    assert figures["step_x2"] < 1e-3


@needs_icarus
def test_second_gain_wrong_fails_the_x2_row(record):
    values = dict(known_parameters())
    values["g2"] *= 0.8
    figures = replay(record, values, "second_gain_low")
    assert figures["step_x2"] > row_limit("loop_replay_x2")


@needs_icarus
def test_two_percent_gain_moves_x1_by_its_share_of_the_step(record):
    values = loop.variant_parameters(known_parameters(), "g1")
    figures = replay(record, values, "gain_high")
    # The loop at +0.4 FS steps x1 by at most about one code step, 2/15 FS
    largest = max(abs(state["u"] - state["v"]) for state in record["states"][:loop.CYCLES])
    expected = 0.02 * known_parameters()["g1"] * largest * loop.FULL_SCALE_V * 1e3
    assert figures["step_x1"] == pytest.approx(expected, rel=0.05)


def test_short_record_fails(record):
    table = {name: values[:len(values) // 2] for name, values in record["table"].items()}
    with pytest.raises(MeasureError, match="needed"):
        loop.sampled_states(table, VDD)


def test_garbled_states_fail(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text("0 8 0.4 0.0667 0.33 0.0\n1 9 0.4 x 0.1 0.2\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_states(str(path), 2)
    path.write_text("0 8 0.4 0.0667 0.33 0.0\n")
    with pytest.raises(model.ModelError, match="1 cycles, 2 expected"):
        model.read_states(str(path), 2)
    path.write_text("0 8 0.4 0.0667 0.33 0.0\n2 8 0.4 0.0667 0.33 0.0\n")
    with pytest.raises(model.ModelError, match="cycle 2 where 1 was due"):
        model.read_states(str(path), 2)


def test_states_off_the_equations_fail(record):
    states = [dict(state) for state in record["states"]]
    states[40]["x1"] += 1e-3
    with pytest.raises(model.ModelError, match="does not follow"):
        loop.check_equations(known_parameters(), states)


@needs_icarus
def test_replay_of_a_code_out_of_range_fails(tmp_path):
    path = str(tmp_path / "known.txt")
    model.write_parameters(path, known_parameters())
    with pytest.raises(model.ModelError, match="outside 0..15"):
        model.replay_states(path, VIN_FS, [8, 9, 16, 8], str(tmp_path))


def test_bench_without_environment_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    environ["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop.py")],
                            env=environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert "environment incomplete" in result.stderr


@needs_icarus
def test_bench_figures_of_each_variant(record):
    path = os.path.join(record["folder"], "bench_known.txt")
    model.write_parameters(path, known_parameters())
    x1, x2, _ = loop.sampled_states(record["table"], VDD)
    figures = loop.replay_figures(record["folder"], path, VIN_FS, record["codes"], x1, x2)
    print(", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    assert sorted(figures) == sorted(["replay_x1_mv", "replay_x2_mv", "replay_open_x1_mv",
                                      "replay_open_x2_mv", "replay_g1_x1_mv", "replay_g2_x2_mv",
                                      "replay_loss_x1_mv", "replay_loss_x2_mv"])
    assert figures["replay_x1_mv"] < 1e-3 and figures["replay_x2_mv"] < 1e-3
    assert figures["replay_g1_x1_mv"] > row_limit("loop_replay_x1")
    assert figures["replay_g2_x2_mv"] > row_limit("loop_replay_x2")
