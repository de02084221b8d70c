# Start-up measurement tests

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import MeasureError, settle_time  # noqa: E402
from startup_post import figures  # noqa: E402

TIME = np.linspace(0, 17e-6, 3401)


def ramp_to(value, settle):
    """A wave that rises linearly to value at settle and stays."""
    return value * np.clip(TIME / settle, 0, 1)


def table(current_ramped, current_settled, output_ramped, output_settled):
    columns = {"time": TIME}
    for supply in ("vdd1", "vdd2"):
        columns[f"i({supply}r)"] = -current_ramped
        columns[f"i({supply}s)"] = -current_settled * np.ones_like(TIME)
    for block in ("xint1", "xint2"):
        for side in ("ap", "an"):
            columns[f"v({block}r.xra.{side})"] = output_ramped
            columns[f"v({block}s.xra.{side})"] = output_settled * np.ones_like(TIME)
    return columns


def test_settle_time_of_a_ramp():
    wave = ramp_to(1.0, 10e-6)
    # Within 10 % of 1.0 from 9 us on
    assert settle_time(TIME, wave, 1.0, 0.1) == pytest.approx(9e-6, abs=10e-9)


def test_settle_time_never_settled():
    assert settle_time(TIME, ramp_to(0.5, 10e-6), 1.0, 0.1) == TIME[-1]


def test_healthy_start():
    results = figures(table(ramp_to(80e-6, 10e-6), 80e-6, ramp_to(0.9, 10e-6), 0.9))
    # The output within 10 mV of 0.9 V from (0.89 / 0.9) x 10 us on
    assert results["settle_us"] == pytest.approx(0.89 / 0.9 * 10, abs=0.01)
    assert results["ra1_current_ua"] == pytest.approx(80)


def test_latched_dead_amplifier_fails():
    # Current stops at leakage when the ramp ends: settled against its own end it would pass.
    dead = ramp_to(1e-9, 10e-6)
    results = figures(table(dead, 80e-6, ramp_to(0.9, 10e-6), 0.9))
    assert results["settle_us"] == pytest.approx(17, abs=0.01)


def test_output_stuck_at_a_rail_fails():
    results = figures(table(ramp_to(80e-6, 10e-6), 80e-6, ramp_to(1.8, 10e-6), 0.9))
    assert results["settle_us"] == pytest.approx(17, abs=0.01)


def test_missing_column_fails():
    columns = table(ramp_to(80e-6, 10e-6), 80e-6, ramp_to(0.9, 10e-6), 0.9)
    del columns["v(xint2s.xra.an)"]
    with pytest.raises(MeasureError):
        figures(columns)


def test_worst_amplifier_in_either_order():
    # One amplifier settles at 9 us, the other never: the figure is the worse, either way round.
    good = ramp_to(80e-6, 9e-6)
    dead = ramp_to(1e-9, 9e-6)
    for first, second in ((good, dead), (dead, good)):
        columns = table(good, 80e-6, ramp_to(0.9, 9e-6), 0.9)
        columns["i(vdd1r)"] = -first
        columns["i(vdd2r)"] = -second
        results = figures(columns)
        assert results["settle_us"] == pytest.approx(17, abs=0.01)
        assert min(results["ra1_settle_us"], results["ra2_settle_us"]) < 10


def test_extracted_first_integrator_names():
    # An extracted integ1 is flat, so its amplifier nets come back as xint1r.xra_ap
    columns = table(ramp_to(80e-6, 10e-6), 80e-6, ramp_to(0.9, 10e-6), 0.9)
    for copy in ("xint1r", "xint1s"):
        for side in ("ap", "an"):
            columns[f"v({copy}.xra_{side})"] = columns.pop(f"v({copy}.xra.{side})")
    results = figures(columns)
    assert results["settle_us"] == pytest.approx(0.89 / 0.9 * 10, abs=0.01)


def test_extracted_name_missing_fails():
    columns = table(ramp_to(80e-6, 10e-6), 80e-6, ramp_to(0.9, 10e-6), 0.9)
    del columns["v(xint1r.xra.ap)"]
    with pytest.raises(MeasureError, match="xra.ap.*xra_ap"):
        figures(columns)
