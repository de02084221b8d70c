# One-draw tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import die  # noqa: E402
import netlist  # noqa: E402

HIERARCHICAL = os.path.join(ROOT, "tests", "cases", "integ_hier.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def write_draws(folder, rows):
    with open(os.path.join(folder, die.DRAWS_FILE), "w") as handle:
        handle.write("".join(f"{' '.join(str(field) for field in row)}\n" for row in rows))


def draws_of_a_small_die(folder):
    write_draws(folder, [
        ("integ1", "x3", "c1", "capacitance", 1.395e-13),
        ("integ1", "xra.xn1p", "msky130_fd_pr__nfet_01v8_lvt", "delvto", -2.6e-3),
        ("integ1", "x28", "x0.rbody", "resistance", 1.32e4),
        ("integ2", "xra.xccp", "c1", "capacitance", 2.2e-13),
        ("sar", "xmp1", "c1", "capacitance", 2.24e-14),
    ])


# Device paths

def test_flat_names_are_those_of_the_flattened_netlist():
    blocks = netlist.read_subcircuits(HIERARCHICAL, ("integ1",))
    flat = netlist.flatten(blocks, "integ1")
    flattened = sorted(name.lower() for name, *_ in netlist.devices(flat))
    named = sorted(die.flat_name(device) for device, _ in die.block_devices(blocks, "integ1"))
    print(f"{len(named)} devices, for example {named[:3]}")
    assert named == flattened


def test_every_device_of_the_case_has_a_draw():
    blocks = netlist.read_subcircuits(HIERARCHICAL, ("integ1",))
    found = die.entries(blocks, "integ1")
    assert ("xra.xccp", "c1", "capacitance") in found
    assert ("xra.xn1p", "msky130_fd_pr__nfet_01v8_lvt", "delvto") in found


def test_paths_of_each_kind():
    assert die.element_path("xdut.", "x9", "c1", "capacitance") == "@c.xdut.x9.c1[capacitance]"
    assert (die.element_path("xdut.", "xra.x3", "msky130_fd_pr__pfet_01v8", "delvto")
            == "@m.xdut.xra.x3.msky130_fd_pr__pfet_01v8[delvto]")
    assert die.drawn_elements("sky130_fd_pr__res_high_po_0p35") == [
        ("x0.rhead", "resistance"), ("x0.rbody", "resistance")]


def test_device_without_a_rule_fails():
    with pytest.raises(die.DieError, match="nokit_cap"):
        die.drawn_elements("nokit_cap")


# Decks on the die

def test_deck_gets_its_alter_lines_before_its_analysis(tmp_path):
    draws_of_a_small_die(str(tmp_path))
    deck = "\n".join(["* deck", "xdut a b",
                      "+ c integ1", "xload a b integ2", ".control", "set num_threads=1",
                      "op", ".endc", ".end"])
    text = die.on_die(str(tmp_path), deck)
    lines = text.splitlines()
    alters = [index for index, line in enumerate(lines) if line.startswith("alter")]
    print("\n".join(line for line in lines if line.startswith("alter")))
    assert "alter @c.xdut.x3.c1[capacitance] = 1.3950000000e-13" in lines
    assert "alter @r.xdut.x28.x0.rbody[resistance] = 1.3200000000e+04" in lines
    assert "alter @c.xload.xra.xccp.c1[capacitance] = 2.2000000000e-13" in lines
    assert max(alters) < lines.index("op")
    assert not any("xmp1" in line for line in lines)


def test_flattened_and_copied_devices(tmp_path):
    draws_of_a_small_die(str(tmp_path))
    deck = "* deck\n.control\nset num_threads=1\nop\n.endc\n"
    text = die.on_die(str(tmp_path), deck, {"integ1": "xdut."}, flat=True)
    assert "alter @m.xdut.xxra_xn1p.msky130_fd_pr__nfet_01v8_lvt[delvto] = -2.6000000000e-03" \
        in text.splitlines()
    text = die.on_die(str(tmp_path), deck, {"integ1": "x"}, devices={"x3"}, flat=True)
    assert [line for line in text.splitlines() if line.startswith("alter")] == [
        "alter @c.xx3.c1[capacitance] = 1.3950000000e-13"]


def test_deck_without_a_block_or_a_draws_file_fails(tmp_path):
    deck = "* deck\nxdut a b integ1\n.control\nset num_threads=1\nop\n.endc\n"
    with pytest.raises(die.DieError, match="no draws of the die"):
        die.on_die(str(tmp_path), deck)
    draws_of_a_small_die(str(tmp_path))
    with pytest.raises(die.DieError, match="no block of the die"):
        die.on_die(str(tmp_path), "* deck\n.control\nset num_threads=1\n.endc\n")
    with pytest.raises(die.DieError, match="num_threads"):
        die.on_die(str(tmp_path), "* deck\nxdut a b integ1\n.control\nop\n.endc\n")


def test_garbled_draws_file_fails(tmp_path):
    write_draws(str(tmp_path), [("integ1", "x3", "c1", "capacitance", "1.4e-13q")])
    with pytest.raises(die.DieError, match="not a number"):
        die.read_draws(str(tmp_path))
    write_draws(str(tmp_path), [("nokit", "x3", "c1", "capacitance", 1.4e-13)])
    with pytest.raises(die.DieError, match="cannot read"):
        die.read_draws(str(tmp_path))


# Check

def test_check_reads_each_deck_and_fails_on_another_draw(tmp_path):
    folder = str(tmp_path)
    draws_of_a_small_die(folder)
    with open(os.path.join(folder, "first.log"), "w") as handle:
        handle.write("die_probe integ1 x3 capacitance 1.3931E-13 1.395E-13\n")
    with open(os.path.join(folder, "second.log"), "w") as handle:
        handle.write("die_probe integ1 x3 capacitance 1.3960E-13 1.3931E-13\n")
    table = die.check(folder, ["first"])
    assert table == [("first", "integ1", "x3", "capacitance", 1.3931e-13, 1.395e-13)]
    with pytest.raises(die.DieError, match="second ran integ1 x3"):
        die.check(folder, ["first", "second"])
    with pytest.raises(die.DieError, match="cannot read"):
        die.check(folder, ["absent"])
