# Loop-gain bench tests

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import integ_loop  # noqa: E402
import netlist  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "ktc_netlist.spice")
FREQUENCY = np.logspace(1, 10, 901)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_margin():
    # 80 dB with poles at 1 kHz and 10 MHz: about 52 degrees near 7.9 MHz
    loop = two_pole(1e4, 1e3, 1e7)
    results, dc_db = integ_loop.margins(FREQUENCY, loop)
    assert dc_db == pytest.approx(80, abs=0.01)
    (crossing, margin), = results
    s = 2j * np.pi * crossing
    exact = 180 + math.degrees(np.angle(1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7)))))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 40 < margin < 60


def test_margin_falls_with_the_second_pole():
    wide = integ_loop.margins(FREQUENCY, two_pole(1e4, 1e3, 1e9))[0][0][1]
    narrow = integ_loop.margins(FREQUENCY, two_pole(1e4, 1e3, 1e6))[0][0][1]
    assert wide > 75 and narrow < 25


def test_loop_below_unity_fails():
    with pytest.raises(integ_loop.LoopError, match="never above"):
        integ_loop.margins(FREQUENCY, two_pole(0.5, 1e3, 1e8))


def test_positive_feedback_fails():
    with pytest.raises(integ_loop.LoopError, match="not negative"):
        integ_loop.margins(FREQUENCY, -two_pole(1e4, 1e3, 1e8))


def test_open_ringamp_moves_the_first_stage_gates():
    with open(CASE) as handle:
        blocks = netlist.subcircuits(handle.read())
    held = {"xccp": 0.06, "xccn": 0.07}
    text, gates = integ_loop.open_ringamp(blocks["ringamp"], held)
    assert gates == {"sp": "gp", "sn": "gn"}
    lines = text.splitlines()
    assert lines[0].split()[1] == "ringamp_open"
    assert any(line.startswith("XN1p ap gp_in ") for line in lines)
    assert any(line.startswith("XP1p ap gp_in ") for line in lines)
    # The second stage keeps its own gate
    assert any(line.startswith("XN2p bp ap ") for line in lines)
    assert "lbreak0 gp gp_in 1e+09" in lines
    assert "lintegrator0 sp op 1e+09" in lines
    # Each auto-zero capacitor keeps its own phase-2 voltage
    assert "vhold0 hold0 gp 0.06" in lines
    assert "vhold1 hold1 gn 0.07" in lines


def test_missing_phase2_voltage_fails():
    with open(CASE) as handle:
        blocks = netlist.subcircuits(handle.read())
    with pytest.raises(integ_loop.LoopError, match="xccn"):
        integ_loop.open_ringamp(blocks["ringamp"], {"xccp": 0.06})


def test_holds_form_no_loop_and_keep_the_sides_apart():
    groups = integ_loop.Groups()
    groups.join("sp", "op")
    groups.join("sn", "on")
    groups.join("gp", "sp")
    assert groups.same("gp", "op")
    # A sense plate may join one side, but not bridge both
    assert not groups.would_join("cp", "gp", ["op", "on"])
    groups.join("cp", "gp")
    assert groups.would_join("cp", "gn", ["op", "on"]) is False
    groups.join("gn", "sn")
    assert groups.would_join("cp", "gn", ["op", "on"])


def test_integrator_without_amplifier_fails():
    with open(CASE) as handle:
        blocks = netlist.subcircuits(handle.read())
    with pytest.raises(integ_loop.LoopError, match="0 ring amplifiers"):
        integ_loop.with_open_amplifier(blocks["integ1"], "integ1_open")

