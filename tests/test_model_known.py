# Known-answer runs of the model

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="Icarus Verilog is not installed")

G1, O1, G2, OQ = 0.9, 0.01, 0.8, 0.01
# Tables that differ by sign and slope, so that a flipped sign, a swapped branch or a factor
# of two moves every step
LOSS1 = ((-1 / 3, -1 / 15, 1 / 15, 1 / 3), (-0.004, 0.001, 0.002, 0.009))
LOSS2 = ((-0.25, -0.05, 0.05, 0.25), (0.003, -0.001, 0.0005, 0.006))
# At u = 0 with equal units, codes 5, 6, 7, 8 and 10 give u - v = 1/3, 1/5, 1/15, -1/15
# and -1/3
CODES = [7, 8, 5, 10, 6, 10, 10, 8, 7, 5]
EXACT = 1e-7


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    print(f"compiling the model in {folder}")
    return model.compile_model(str(folder))


def known_values(loss1=LOSS1, loss2=LOSS2, oq=OQ, units_p=None, units_n=None):
    values = model.nominal_parameters()
    values.update({"g1": G1, "o1": O1, "g2": G2, "oq": oq})
    for block, (steps, losses) in ((1, loss1), (2, loss2)):
        for k, (step, loss) in enumerate(zip(steps, losses)):
            values[f"loss{block}_step{k}"] = step
            values[f"loss{block}_{k}"] = loss
    for k in range(model.UNITS):
        values[f"unit_p{k}"] = units_p[k] if units_p else 140.0
        values[f"unit_n{k}"] = units_n[k] if units_n else 140.0
    return values


def parameter_file(folder, values):
    path = os.path.join(str(folder), "parameters.txt")
    model.write_parameters(path, values)
    return path


def by_hand_loss(table, step):
    """Loss of a table, written out from its definition: each sign's line through its two
    points, the mean of both at zero."""
    (s0, s1, s2, s3), (l0, l1, l2, l3) = table
    slope_minus = (l1 - l0) / (s1 - s0)
    slope_plus = (l3 - l2) / (s3 - s2)
    if step > 0:
        return l2 + slope_plus * (step - s2)
    if step < 0:
        return l1 + slope_minus * (step - s1)
    return (l1 - slope_minus * s1 + l2 - slope_plus * s2) / 2


def equal_unit_level(code):
    return (2 * code - model.UNITS) / model.UNITS


# Integrator steps with replayed codes

def test_x1_steps_match_hand_values(image, tmp_path):
    path = parameter_file(tmp_path, known_values())
    codes, states = model.model_run_states(image, path, str(tmp_path), len(CODES), 0.0,
                                           replay=CODES)
    assert list(codes) == CODES
    # g1 (u - v + o1) - loss1(u - v) worked out for the first five codes
    expected = [0.067, -0.052, 0.300, -0.287, 0.1835]
    previous = 0.0
    for state, step in zip(states, expected):
        print(f"cycle {state['n']}: code {state['code']}, x1 moves {state['x1'] - previous:+.6f}, "
              f"{step:+.6f} by hand")
        assert state["x1"] - previous == pytest.approx(step, abs=EXACT)
        previous = state["x1"]


def test_every_step_follows_the_equations(image, tmp_path):
    path = parameter_file(tmp_path, known_values())
    codes, states = model.model_run_states(image, path, str(tmp_path), len(CODES), 0.0,
                                           replay=CODES)
    x1, x2 = 0.0, 0.0
    for state in states:
        u, v = 0.0, equal_unit_level(state["code"])
        assert state["u"] == pytest.approx(u, abs=EXACT)
        assert state["v"] == pytest.approx(v, abs=EXACT)
        x1, x2 = (x1 + G1 * (u - v + O1) - by_hand_loss(LOSS1, u - v),
                  x2 + G2 * x1 - by_hand_loss(LOSS2, x1))
        print(f"cycle {state['n']}: x1 {state['x1']:+.6f} ({x1:+.6f}), "
              f"x2 {state['x2']:+.6f} ({x2:+.6f})")
        assert state["x1"] == pytest.approx(x1, abs=EXACT)
        assert state["x2"] == pytest.approx(x2, abs=EXACT)
    # The schedule crosses zero in x1, so both branches of the second table were used
    assert min(state["x1"] for state in states) < 0 < max(state["x1"] for state in states)


def test_x2_steps_match_hand_values(image, tmp_path):
    path = parameter_file(tmp_path, known_values())
    codes, states = model.model_run_states(image, path, str(tmp_path), len(CODES), 0.0,
                                           replay=CODES)
    # x1 is sampled as 0, then 0.067: -loss2(0) = 0.0014375, then
    # 0.8 x 0.067 - (-0.000875 + 0.0275 x 0.067) = 0.0526325
    print(f"x2 after cycles 0 and 1: {states[0]['x2']:+.7f}, {states[1]['x2']:+.7f}")
    assert states[0]["x2"] == pytest.approx(0.0014375, abs=EXACT)
    assert states[1]["x2"] - states[0]["x2"] == pytest.approx(0.0526325, abs=EXACT)
    # x1 = -0.0755 after cycle 5, so cycle 6 steps x2 by 0.8 x -0.0755 + 0.00049
    assert states[5]["x1"] == pytest.approx(-0.0755, abs=EXACT)
    assert states[6]["x2"] - states[5]["x2"] == pytest.approx(-0.05991, abs=EXACT)


def test_thermometer_and_rotated_levels_use_each_units_weight(image, tmp_path):
    units_p = [140.0 + 0.5 * k for k in range(model.UNITS)]
    units_n = [140.0 - 0.3 * k for k in range(model.UNITS)]

    def level(selected):
        picked_p = sum(units_p[k] for k in selected)
        picked_n = sum(units_n[k] for k in selected)
        return 0.5 * ((2 * picked_p - sum(units_p)) / sum(units_p)
                      + (2 * picked_n - sum(units_n)) / sum(units_n))

    path = parameter_file(tmp_path, known_values(units_p=units_p, units_n=units_n))
    for dwa in (False, True):
        codes, states = model.model_run_states(image, path, str(tmp_path), len(CODES), 0.0,
                                               dwa=dwa, replay=CODES, label=f"dwa{int(dwa)}")
        pointer = 0
        for state in states:
            code = state["code"]
            selected = [(pointer + k) % model.UNITS for k in range(code)] if dwa else range(code)
            print(f"DWA {'on' if dwa else 'off'}, code {code}: v {state['v']:+.7f}, "
                  f"{level(selected):+.7f} by hand")
            assert state["v"] == pytest.approx(level(selected), abs=EXACT)
            if dwa:
                pointer = (pointer + code) % model.UNITS


# Quantizer offset, without replay

def test_codes_count_thresholds_above_the_offset(image, tmp_path):
    path = parameter_file(tmp_path, known_values())
    thresholds = model.ideal_thresholds()
    codes, states = model.model_run_states(image, path, str(tmp_path), 512, 0.13)
    x1, x2 = 0.0, 0.0
    moved = 0
    for state in states:
        y = (0.13 + 2 * x1 + x2) / 4
        expected = sum(1 for level in thresholds if y > level + OQ)
        assert state["code"] == expected, f"cycle {state['n']}: y {y:+.6f}"
        # Cycles where the offset, or its opposite, decides the code
        if expected != sum(1 for level in thresholds if y > level - OQ):
            moved += 1
        x1, x2 = state["x1"], state["x2"]
    print(f"{moved} of {len(states)} codes would change with the opposite offset")
    assert moved > 10


# DC shift of a long run

def test_dc_shift_of_offset_and_constant_losses(image, tmp_path):
    # Flat tables: a loss of 0.02 in x1 and 0.004 in x2 on every cycle. A bounded x1 leaves
    # mean(u - v + o1) = 0.02/g1, so mean(v) = 0.2 + 0.01 - 0.02/0.9; a bounded x2 leaves
    # mean(x1) = 0.004/0.8. The quantizer offset is shaped and shifts neither.
    flat1 = (LOSS1[0], (0.02,) * 4)
    flat2 = (LOSS2[0], (0.004,) * 4)
    path = parameter_file(tmp_path, known_values(loss1=flat1, loss2=flat2, oq=0.02))
    samples = 16384
    codes, states = model.model_run_states(image, path, str(tmp_path), samples, 0.2)
    v = np.array([state["v"] for state in states])
    x1 = np.array([state["x1"] for state in states])
    x2 = np.array([state["x2"] for state in states])
    # Each mean differs from its limit by the last state over the cycles
    v_margin = 1.01 * abs(x1[-1]) / (G1 * samples) + EXACT
    x1_margin = 1.01 * abs(x2[-1]) / (G2 * samples) + EXACT
    sampled = np.concatenate(([0.0], x1[:-1]))
    print(f"mean v {v.mean():+.6f} against {0.2 + 0.01 - 0.02 / 0.9:+.6f} "
          f"(+-{v_margin:.1e}); mean sampled x1 {sampled.mean():+.6f} against "
          f"{0.004 / 0.8:+.6f} (+-{x1_margin:.1e})")
    assert v.mean() == pytest.approx(0.2 + 0.01 - 0.02 / 0.9, abs=v_margin)
    assert sampled.mean() == pytest.approx(0.004 / 0.8, abs=x1_margin)


# Bad input

def test_replay_without_enough_codes_fails(image, tmp_path):
    path = parameter_file(tmp_path, known_values())
    with pytest.raises(model.ModelError, match="replay"):
        model.model_run_states(image, path, str(tmp_path), 5, 0.0, replay=[7, 8])
