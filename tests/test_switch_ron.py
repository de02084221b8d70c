# Switch on-resistance bench tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import netlist  # noqa: E402
import switch_ron  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "switch_netlist.spice")


def block():
    with open(CASE) as handle:
        return netlist.subcircuits(handle.read())["integ1"]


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
