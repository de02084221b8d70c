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

FLAT = os.path.join(ROOT, "tests", "cases", "integ_flat.spice")
HIERARCHICAL = os.path.join(ROOT, "tests", "cases", "integ_hier.spice")
WIRED = os.path.join(ROOT, "tests", "cases", "integ_wired.spice")
OUTPUTS = ("x1p", "x1n")
FREQUENCY = np.logspace(1, 10, 901)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def flat_block(path):
    return netlist.flatten(netlist.read_subcircuits(path, ("integ1",)), "integ1")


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


def test_worst_crossing_in_either_order():
    assert integ_loop.worst_crossing([(1e6, 60.0), (5e7, 38.0)]) == (38.0, 5e7)
    assert integ_loop.worst_crossing([(5e7, 38.0), (1e6, 60.0)]) == (38.0, 5e7)


def test_flatten_joins_the_hierarchy_with_underscores():
    block = flat_block(HIERARCHICAL)
    lines = block["lines"]
    assert "Xxra_XN1p xra_ap xra_gp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 " \
           "ad=0.58 as=0.58 pd=4.58 ps=4.58" in lines
    # Ports of the instance take the parent's nets
    assert any(line.startswith("Xxra_XN3p x1p xra_bp vssa vssa ") for line in lines)
    assert "CxraCWgp" not in " ".join(lines)
    assert "Cxra_CWgp xra_gp vssa 3f" in lines
    assert block["ports"][5:7] == ["x1p", "x1n"]


def test_flatten_refuses_what_it_cannot_expand():
    parent = ".subckt top a b\nxone a b child w=2\n.ends\n.subckt child p q\nr1 p q 1k\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="parameters"):
        netlist.flatten(netlist.subcircuits(parent), "top")
    short = ".subckt top a b\nxone a child\n.ends\n.subckt child p q\nr1 p q 1k\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="1 nodes"):
        netlist.flatten(netlist.subcircuits(short), "top")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.flatten(netlist.subcircuits(short), "absent")


def test_flatten_two_levels():
    text = (".subckt top a\nxmid a mid\n.ends\n.subckt mid p\nxleaf p leaf\n.ends\n"
            ".subckt leaf q\nxn q inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    block = netlist.flatten(netlist.subcircuits(text), "top")
    assert block["lines"] == ["xxmid_xleaf_xn a xmid_xleaf_inner xmid_xleaf_vss xmid_xleaf_vss "
                              "sky130_fd_pr__nfet_01v8 w=1 l=0.15"]


def test_extracted_and_schematic_give_the_same_nets():
    found = []
    for path in (FLAT, HIERARCHICAL):
        block = flat_block(path)
        summing, gates = integ_loop.loop_nets(block, OUTPUTS)
        plates = sorted(tuple(sorted(pair[1:])) for pair in
                        integ_loop.capacitors(block, gates, summing))
        found.append((summing, gates, netlist.top_plates(block, summing), plates))
    assert found[0] == found[1]
    summing, gates, tops, plates = found[0]
    assert summing == ["sp", "sn"]
    assert gates == ["xra_gp", "xra_gn"]
    assert tops == ["tp", "tn"]
    # Both auto-zero, both coupling and four sense capacitors, and no integrator capacitor
    assert len(plates) == 8
    assert ("sp", "xra_gp") in plates and ("sn", "xra_gn") in plates
    assert not any("x1p" in pair or "x1n" in pair for pair in plates)


def opened_lines(path):
    block = flat_block(path)
    summing, gates = integ_loop.loop_nets(block, OUTPUTS)
    held = {name: 0.01 * (index + 1) for index, (name, *_)
            in enumerate(integ_loop.capacitors(block, gates, summing))}
    text, opened = integ_loop.open_block(block, OUTPUTS, held, "integ1_open")
    return text.splitlines(), opened


def mos_lines(lines):
    """(name, drain, gate, source, bulk) of every MOS line."""
    found = []
    for line in lines:
        if line.startswith(("X", "x")):
            name, nodes, model, _ = netlist.split_instance(line)
            if netlist.is_mos(nodes, model):
                found.append((name, *nodes))
    return found


def test_open_block_moves_only_the_second_stage_gates():
    lines, opened = opened_lines(FLAT)
    assert lines[0].split()[:2] == [".subckt", "integ1_open"]
    assert opened == ["xra_dp", "xra_dn"]
    moved = [name for name, drain, gate, source, bulk in mos_lines(lines) if gate.endswith("_in")]
    assert moved == ["X18", "X25"]
    # The first stage and the auto-zero switch stay on the gate net
    assert any(line.startswith("X14 xra_ap xra_gp vssa vssa ") for line in lines)
    assert any(line.startswith("X16 xra_gp ph2 xra_ap ") for line in lines)
    assert "lbreak0 xra_dp xra_dp_in 1e+09" in lines
    assert "lbreak1 xra_dn xra_dn_in 1e+09" in lines
    assert "lintegrator0 sp x1p 1e+09" in lines
    assert "lintegrator1 sn x1n 1e+09" in lines


def test_second_stage_gates_in_every_netlist():
    for path in (FLAT, HIERARCHICAL, WIRED):
        block = flat_block(path)
        summing, gates = integ_loop.loop_nets(block, OUTPUTS)
        assert netlist.coupled_gates(block, gates) == ["xra_dp", "xra_dn"]


def test_wired_block_opens_past_its_wiring():
    # Wire capacitors from gp, sp, x1p and the sense plate reach the floating second-stage
    # gate, so a break at gp would leave the output stages in a loop of their own.
    lines, opened = opened_lines(WIRED)
    assert opened == ["xra_dp", "xra_dn"]
    devices = mos_lines(lines)
    moved = [name for name, drain, gate, source, bulk in devices if gate.endswith("_in")]
    assert moved == ["X18", "X25", "X50", "X51"]
    assert any(line.startswith("X14 xra_ap gp vssa vssa ") for line in lines)
    for wire in ("Cw9 gp xra_dp", "Cw10 xra_cp xra_dp", "Cw11 x1p xra_dp", "Cw12 sp xra_dp"):
        assert any(line.startswith(wire + " ") for line in lines)


def test_return_net_drives_only_replica_loads():
    lines, opened = opened_lines(WIRED)
    copies = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("eload"):
            assert words[2:] == ["0", words[3], "0", "1"]
            copies[words[1]] = words[3]
    loads = [device for device in mos_lines(lines) if device[2] in opened]
    assert [device[0] for device in loads] == ["Xload0", "Xload1", "Xload2", "Xload3"]
    for name, drain, gate, source, bulk in loads:
        assert {drain, source, bulk} <= set(copies)
    # The rail-as-drain finger keeps its own terminal order and size in its replica
    replica = next(line for line in lines if line.startswith("Xload2 "))
    name, nodes, model, parameters = netlist.split_instance(replica)
    assert [copies[node] if node in copies else node for node in nodes] == \
        ["vdda", "xra_dp", "xra_bpp", "vdda"]
    assert model == "sky130_fd_pr__pfet_01v8_lvt" and "w=0.84" in parameters


def test_missing_coupling_capacitor_fails():
    block = flat_block(WIRED)
    block["lines"] = [line for line in block["lines"] if not line.startswith("X26 ")]
    summing, gates = integ_loop.loop_nets(block, OUTPUTS)
    with pytest.raises(netlist.NetlistError, match="coupling capacitor on xra_an"):
        netlist.coupled_gates(block, gates)


def test_second_stage_gate_without_device_fails():
    block = flat_block(WIRED)
    block["lines"] = [line for line in block["lines"] if not line.startswith(("X25 ", "X51 "))]
    summing, gates = integ_loop.loop_nets(block, OUTPUTS)
    with pytest.raises(netlist.NetlistError, match="no MOS gate sits on xra_dn"):
        netlist.coupled_gates(block, gates)


def held_pairs(text):
    """(plate, plate, volts) of every hold in an opened block."""
    first = {}
    pairs = []
    for line in text.splitlines():
        words = line.split()
        if words[0].startswith("lhold"):
            first[words[2]] = words[1]
        elif words[0].startswith("vhold"):
            pairs.append((*sorted((first[words[1]], words[2])), words[3]))
    return sorted(pairs)


def test_holds_do_not_follow_the_netlist_order():
    # Each side's auto-zero capacitor is held, and both sense plates go to the p-side gate
    expected = sorted([("sp", "xra_gp", "0.5"), ("sn", "xra_gn", "-0.25"),
                       ("xra_cp", "xra_gp", "0.5"), ("xra_cn", "xra_gp", "0.5"),
                       ("xra_ap", "xra_dp", "-0.25"), ("xra_an", "xra_dn", "-0.25")])
    # The plates of each pair are sorted, and each value is that of its own capacitor
    for path in (FLAT, HIERARCHICAL):
        block = flat_block(path)
        summing, gates = integ_loop.loop_nets(block, OUTPUTS)
        held = {name: 0.5 if "xra_gp" in (first, second) else -0.25
                for name, first, second in integ_loop.capacitors(block, gates, summing)}
        text, _ = integ_loop.open_block(block, OUTPUTS, held, "integ1_open")
        assert held_pairs(text) == expected


def test_missing_phase2_voltage_fails():
    block = flat_block(FLAT)
    with pytest.raises(integ_loop.LoopError, match="no phase-2 voltage"):
        integ_loop.open_block(block, OUTPUTS, {}, "integ1_open")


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


def test_integrator_without_auto_zero_capacitor_fails():
    block = flat_block(FLAT)
    block["lines"] = [line for line in block["lines"] if not line.startswith("X30 ")]
    with pytest.raises(netlist.NetlistError, match="auto-zero capacitor on sn"):
        integ_loop.loop_nets(block, OUTPUTS)


def test_integrator_with_two_summing_nodes_fails():
    block = flat_block(FLAT)
    block["lines"].append("X99 x1p stray sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    with pytest.raises(netlist.NetlistError, match="summing node of x1p.*sp, stray"):
        integ_loop.loop_nets(block, OUTPUTS)


def test_gate_without_device_fails():
    block = flat_block(FLAT)
    block["lines"] = [line for line in block["lines"] if not line.startswith(("X27 ", "X28 "))]
    with pytest.raises(netlist.NetlistError, match="no MOS gate sits on xra_gn"):
        integ_loop.loop_nets(block, OUTPUTS)


class Finished:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_failed_operating_point_fails(tmp_path, monkeypatch):
    # ngspice prints the failed operating point on stderr, exits 0 and still runs the sweep
    stderr = "Error: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(integ_loop.subprocess, "run",
                        lambda *a, **k: Finished(0, "No. of Data Rows : 141\n", stderr))
    with pytest.raises(integ_loop.LoopError, match="ngspice failed on phase3_common"):
        integ_loop.simulate(str(tmp_path), "phase3_common", ["* deck", ".end"])
