# Ring amplifier operating-point bench tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import netlist  # noqa: E402
import ringamp_op  # noqa: E402

CELLS = ["ringamp", "integ1"]


def schematic(drop=None):
    text = "\n".join(open(os.path.join(ROOT, "cells", f"{cell}.spice")).read() for cell in CELLS)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop + " "))
    block = netlist.flatten(netlist.subcircuits(text), "integ1")
    summing, gates = ringamp_op.loop_nets(block, ("x1p", "x1n"))
    return block, gates


def test_stages_found_by_net():
    block, gates = schematic()
    sides = ringamp_op.amplifier_devices(block, gates, ("x1p", "x1n"))
    p_side = sides[0]
    assert p_side["coupled"] == "xra_dp"
    assert p_side["drains"] == {"n": "xra_bnp", "p": "xra_bpp"}
    assert p_side["supply"] == "vdda"
    assert {device[0] for device in p_side["outputs"]["n"]} == {"Xxra_XN3p", "Xxra_XN3Lp"}


def test_coupling_capacitor_on_dp():
    block, _ = schematic()
    name, wiring = ringamp_op.dp_capacitance(block, "xra_dp")
    assert name == "Xxra_XCDp"
    assert wiring == 0


def test_missing_second_stage_fails():
    block, gates = schematic(drop="XP2p")
    with pytest.raises(ringamp_op.OperatingPointError, match="second stage"):
        ringamp_op.amplifier_devices(block, gates, ("x1p", "x1n"))


def test_unreadable_value_fails():
    with pytest.raises(ringamp_op.OperatingPointError, match="not finite"):
        ringamp_op.printed("@m.xdut.x1[gm] = nan\n", "@m.xdut.x1[gm]")
    with pytest.raises(ringamp_op.OperatingPointError, match="not a number"):
        ringamp_op.printed("@m.xdut.x1[gm] = 1.2e\n", "@m.xdut.x1[gm]")
    assert ringamp_op.printed("@m.xdut.x1[gm] = 2.5e-06\n", "@m.xdut.x1[gm]") == 2.5e-06
