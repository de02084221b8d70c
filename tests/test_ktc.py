# kT/C bench tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ktc  # noqa: E402
import netlist  # noqa: E402

FLAT = os.path.join(ROOT, "tests", "cases", "integ_flat.spice")
HIERARCHICAL = os.path.join(ROOT, "tests", "cases", "integ_hier.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def flat_block(path):
    return netlist.flatten(netlist.read_subcircuits(path, ("integ1",)), "integ1")


def test_noise_hand_value():
    # 4kT/(64 x 2.1 pF) + 2kT/(64 x 1.5 pF) at 358.15 K: 1.472e-10 + 1.030e-10 V^2
    assert ktc.noise_v2(2.1e-12, 1.5e-12, 0.0) == pytest.approx(2.502e-10, rel=2e-3)
    assert ktc.below_db(2.502e-10) == pytest.approx(7.05, abs=0.01)


def test_gate_capacitance_raises_noise():
    base = ktc.noise_v2(2.1e-12, 1.5e-12, 0.0)
    loaded = ktc.noise_v2(2.1e-12, 1.5e-12, 0.15e-12)
    # The Cc term grows by exactly Cg/Cc = 10 %
    assert loaded - base == pytest.approx(0.1 * (base - ktc.noise_v2(2.1e-12, 1e30, 0.0)))


def test_terms_are_not_swapped():
    # Doubling Cs1 halves only the first term, doubling Cc halves only the second.
    assert ktc.noise_v2(4.2e-12, 1.5e-12, 0.0) == pytest.approx(0.736e-10 + 1.030e-10, rel=2e-3)
    assert ktc.noise_v2(2.1e-12, 3.0e-12, 0.0) == pytest.approx(1.472e-10 + 0.515e-10, rel=2e-3)


@pytest.mark.parametrize("path", [FLAT, HIERARCHICAL])
def test_sampled_capacitors_by_net(path):
    sampling, autozero, gate = ktc.sampled_capacitors(flat_block(path))
    unit = (MIM, 8.2, 8.2)
    # Two Cs1 units a side on the top plates; the integrating and load capacitors stay out
    assert sampling == [[unit, unit], [unit, unit]]
    assert autozero == [[(MIM, 27.3, 27.3)], [(MIM, 27.3, 27.3)]]
    assert gate == "xra_gp"


@pytest.mark.parametrize("path", [FLAT, HIERARCHICAL])
def test_first_stage_devices(path):
    block = flat_block(path)
    stage = ktc.gate_devices(block, "xra_gp")
    assert len(stage) == 2
    assert sorted(device[2] for device in stage) == ["sky130_fd_pr__nfet_01v8_lvt",
                                                     "sky130_fd_pr__pfet_01v8_lvt"]
    assert all(device[1][1] == "xra_gp" for device in stage)
    assert stage[0][3]["ad"] == "0.58"
    lines = ktc.diode_connected(stage)
    assert all(line.split()[1:3] == ["g", "g"] for line in lines)
    assert {line.split()[3] for line in lines} == {"0", "vdd"}


def test_unequal_sides_fail():
    block = flat_block(FLAT)
    block["lines"] = [line for line in block["lines"] if not line.startswith("X40 ")]
    with pytest.raises(ktc.KtcError, match="Cs1 has 2 p and 1 n units"):
        ktc.sampled_capacitors(block)


def test_garbled_capacitor_fails():
    block = flat_block(FLAT)
    block["lines"] = [line.replace("l=8.2 w=8.2", "l=8.2") if line.startswith("X4 ") else line
                      for line in block["lines"]]
    with pytest.raises(ktc.KtcError, match="X4 has no w and l"):
        ktc.sampled_capacitors(block)
    block = flat_block(FLAT)
    block["lines"] = [line.replace("w=8.2", "w=8.2q") if line.startswith("X5 ") else line
                      for line in block["lines"]]
    with pytest.raises(netlist.NetlistError, match="8.2q"):
        ktc.sampled_capacitors(block)


def test_spice_numbers():
    assert netlist.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert netlist.spice_number("27.3") == 27.3
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("3x")


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ringamp a b\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="integ1"):
        ktc.run("header.spice", str(path), str(tmp_path), 1.8)


def test_missing_netlist_fails(tmp_path):
    environ = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST=str(tmp_path / "absent"),
                   SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ktc.py")],
                            env=environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
