# Switch on-resistance bench tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import netlist  # noqa: E402
import switch_ron  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "switch_netlist.spice")
FLAT = os.path.join(ROOT, "tests", "cases", "integ_flat.spice")


def block(path=CASE):
    return netlist.flatten(netlist.read_subcircuits(path, ("integ1",)), "integ1")


def test_top_plate_gate():
    far, devices = switch_ron.switch_devices(block(), "vcm", ("ph1e", "ph1e_b"))
    assert far == "tp"
    assert [device[0] for device in devices] == ["XNTp", "XPTp"]


def test_first_unit_either_orientation():
    far, devices = switch_ron.switch_devices(block(), "vinp", ("ph1", "ph1_b"))
    assert far == "bp0"
    assert [device[0] for device in devices] == ["XNBp0", "XPBp0"]


def test_lone_device_is_not_a_gate():
    with pytest.raises(switch_ron.SwitchError, match="transmission gate"):
        switch_ron.switch_devices(block(), "vinn", ("ph1", "ph1_b"))


def test_absent_switch_fails():
    with pytest.raises(switch_ron.SwitchError, match="no switch"):
        switch_ron.switch_devices(block(), "vrefp", ("ph3", "ph3_b"))


def test_deck_closes_each_device():
    far, devices = switch_ron.switch_devices(block(), "vcm", ("ph1e", "ph1e_b"))
    text = switch_ron.deck("header.spice", devices, "vcm", 1.62)
    assert "xXNTp b vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15" in text
    assert "xXPTp b 0 a vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35" in text


def test_extracted_shape_by_terminal_nets():
    # tn sorts ahead of tp; the pfet's channel is written vcm first
    far, devices = switch_ron.switch_devices(block(FLAT), "vcm", ("ph1e", "ph1e_b"))
    assert far == "tn"
    assert [device[0] for device in devices] == ["X37", "X38"]
    far, devices = switch_ron.switch_devices(block(FLAT), "vinp", ("ph1", "ph1_b"))
    assert far == "bp0"
    assert [device[0] for device in devices] == ["X6", "X7"]
    text = switch_ron.deck("header.spice", devices, "vinp", 1.62)
    assert "xX7 a 0 b vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48" in text


def test_fingers_join_one_switch():
    fingered = block(FLAT)
    fingered["lines"].append("X50 bp0 ph1 vinp vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15")
    far, devices = switch_ron.switch_devices(fingered, "vinp", ("ph1", "ph1_b"))
    assert [device[0] for device in devices] == ["X6", "X7", "X50"]
    # Both fingers sit between a and b in the deck
    text = switch_ron.deck("header.spice", devices, "vinp", 1.62)
    assert "xX50 b vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15" in text
