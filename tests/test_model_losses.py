# Integrator loss and unit weight separation tests

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loss_table  # noqa: E402
import model  # noqa: E402

NOMINAL_FF = 140.0


def weights(unit, extra_ff):
    """Unit capacitances of both sides, one unit larger by extra_ff."""
    side = [NOMINAL_FF + (extra_ff if k == unit else 0.0) for k in range(model.UNITS)]
    return [list(side), list(side)]


def step_run(cycles, true_ff, gain, offset_v, sign_loss_v, level_share=0.006):
    """What the integ1 deck prints for an integrator with these unit weights, gain, input
    offset, a loss that follows the sign of each step and one that follows the mean level of
    x1 over the step (level_share, about what the extracted block shows): x1 as sampled, x1
    settled before phase 3 and x2, a cycle each."""
    rows = []
    x1 = 0.0
    for u, units in model.integ1_drive(cycles):
        rows.append((0.99 * x1, x1, 0.0))
        step = u - model.dac_volts(units, true_ff)
        x1 += (gain * (step + offset_v) - sign_loss_v * math.copysign(1, step)
               + level_share * (x1 + step / 2))
    return rows


def separate(true_ff, gain=0.996, offset_v=30e-6, sign_loss_v=60e-6):
    """Sign-following loss and offset in V, and the read and true mean weight of units 7 to
    14 in fF, from a run measured against equal units."""
    cycles = model.integ1_schedule()
    nominal = weights(0, 0.0)
    measured = step_run(cycles, true_ff, gain, offset_v, sign_loss_v)
    losses, halves, terms = model.integ1_losses(cycles, measured, nominal)
    fitted_gain, offset, table, lines = model.fit_integrator(losses, split_offset=True)
    zero_m, zero_p, worse = model.fixed_loss(lines)
    reads = model.unit_weight_reads(halves, nominal, fitted_gain)
    shares = [0.5 * (p / sum(true_ff[0]) + n / sum(true_ff[1]))
              for p, n in zip(*true_ff)]
    total = sum(nominal[0])
    true_high = sum(shares[k] for k in model.HIGH_UNITS) * total / len(model.HIGH_UNITS)
    print(f"gain {fitted_gain:.5f}, zero-step loss {zero_m * 0.8e6:+.2f} and "
          f"{zero_p * 0.8e6:+.2f} uV, units 7 to 14 read {reads['units_7_14_steps_ff']:.4f} fF "
          f"against {true_high:.4f} fF, level share {terms['level_share']:.5f}")
    assert terms["level_share"] == pytest.approx(0.006, rel=1e-3)
    assert terms["misfit"] * model.FULL_SCALE_V < 1e-7
    return {"sign_loss_v": (zero_m - zero_p) / 2 * model.FULL_SCALE_V,
            "offset_v": (zero_m + zero_p) / 2 * model.FULL_SCALE_V / fitted_gain,
            "worse_v": worse * model.FULL_SCALE_V,
            "high_read_ff": reads["units_7_14_steps_ff"] - reads["units_7_14_dac_ff"],
            "high_true_ff": true_high - reads["units_7_14_dac_ff"]}


# The weight error is 0.7 fF (a 0.53 mV step at unit 7) against a 60 uV loss, then 0.02 fF
# (15 uV) against the same loss.
@pytest.mark.parametrize("extra_ff", [0.7, 0.02])
def test_unit_weight_and_sign_loss_separate(extra_ff):
    found = separate(weights(7, extra_ff))
    assert found["sign_loss_v"] == pytest.approx(60e-6, rel=0.1)
    assert found["offset_v"] == pytest.approx(30e-6, rel=0.1)
    assert found["high_read_ff"] == pytest.approx(found["high_true_ff"], rel=0.1)
    # Against the same total, unit 7 carries 7/15 of its extra capacitance as share
    assert found["high_true_ff"] == pytest.approx(extra_ff * 7 / 15 / 8, rel=0.01)


def test_loss_holds_no_unit_weight():
    base = separate(weights(7, 0.0))
    for unit, extra_ff in ((7, 0.7), (0, -0.5), (12, 0.3)):
        found = separate(weights(unit, extra_ff))
        assert found["worse_v"] == pytest.approx(base["worse_v"], abs=0.5e-6)


def test_entry_needs_both_sets():
    cycles = model.integ1_schedule()
    rows = step_run(cycles, weights(0, 0.0), 1.0, 0.0, 0.0)
    broken = list(cycles)
    index = next(k for k, (step, entry) in enumerate(broken) if entry != "-")
    broken[index - 1] = (broken[index - 1][0] * 2, "-")
    with pytest.raises(model.ModelError):
        model.integ1_losses(broken, rows, weights(0, 0.0))


def test_deck_selects_the_sets():
    cycles = model.integ1_schedule()
    deck = model.integ1_deck("header.spice", "cells.spice", cycles, model.STEP_MAX)
    instances = [line for line in deck.splitlines() if line.lower().startswith("x")]
    assert instances[0].startswith("xdut ")
    nets = deck.split("xdut ")[1].split(" integ1\n")[0].replace("\n+", " ").split()
    assert nets[-17:-2] == ["sellow"] * 7 + ["selhigh"] * 8
    sets = model.unit_sets(cycles)
    for entry in ("p100", "m100", "p025", "m025"):
        readings = [index for index, (step, name) in enumerate(cycles) if name == entry]
        assert [sets[index] for index in readings] == [model.LOW_UNITS, model.HIGH_UNITS]
        assert all(sets[index - 1] == sets[index] for index in readings)


# The datasheet's loss table


def test_zero_step_goes_through_two_entries():
    losses = {"p010": (0.0125, 3e-4), "p025": (0.03125, 4.5e-4), "m010": (-0.0125, -1e-4)}
    assert loss_table.zero_step(losses, "p", (10, 25)) == pytest.approx(2e-4)
    with pytest.raises(KeyError):
        loss_table.zero_step(losses, "m", (10, 25))


def test_table_lists_both_blocks():
    first = {f"{sign}{size:03d}": (0.0, 1e-4) for sign in "pm" for size in loss_table.INTEG1_SIZES_MV}
    second = {f"{sign}{size:03d}": (0.0, -1e-4) for sign in "pm" for size in loss_table.INTEG2_SIZES_MV}
    text = loss_table.table_text(first, second)
    print(text)
    assert "| +215 | 80.0 |  |" in text
    assert "| -150 | 80.0 | -80.0 |" in text


def test_table_script_needs_its_environment(tmp_path):
    script = os.path.join(ROOT, "benches", "loss_table.py")
    result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                            cwd=tmp_path, env={"PATH": os.environ["PATH"]})
    assert result.returncode != 0
    assert "environment incomplete" in result.stderr
