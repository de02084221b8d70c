# kT/C bench tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ktc  # noqa: E402
import netlist  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "ktc_netlist.spice")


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


def test_parse_case():
    with open(CASE) as handle:
        blocks = netlist.subcircuits(handle.read())
    sampling = ktc.mim_sizes(blocks["integ1"], "xcs")
    assert sampling == {"p": [(8.2, 8.2), (8.2, 8.2)], "n": [(8.2, 8.2), (8.2, 8.2)]}
    assert ktc.mim_sizes(blocks["ringamp"], "xcc")["p"] == [(27.3, 27.3)]
    assert netlist.auto_zero_gates(blocks["ringamp"]) == {"sp": "gp", "sn": "gn"}
    gates = ktc.gate_devices(blocks["ringamp"], "gp")
    assert sorted(device[0] for device in gates) == ["xn1p", "xp1p"]
    assert gates[1][3]["ad"] == "0.58"


def test_spice_numbers():
    assert netlist.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert netlist.spice_number("27.3") == 27.3
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("3x")


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt integ1 a b\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="ringamp"):
        ktc.run("header.spice", str(path), str(tmp_path), 1.8)


def test_missing_netlist_fails(tmp_path):
    environ = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST=str(tmp_path / "absent"),
                   SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ktc.py")],
                            env=environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
