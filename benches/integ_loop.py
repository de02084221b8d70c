# Integrator loop gain and phase margin

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_table
from netlist import (NetlistError, amplifier_nets, command_environment, coupled_gates,
                     flatten, gate_nets, is_mos, join_instance, mims, read_subcircuits,
                     split_instance, summing_nodes)

# The loop is opened in a copy of the netlist at the ring amplifier's second-stage gates. They
# move to a new net that an ideal inductor feeds with the DC level and a 1 F capacitor with the
# AC injection. The second-stage gate floats in the amplification phases, and in a drawn block
# wiring from the output side reaches it, so a break at the first-stage gates would leave a
# loop through the output stages closed.
BREAK_HENRY = 1e9
# A 1 F injection capacitor left the AC matrix so ill-conditioned that, in the compatibility mode
# that signoff selects, the drawn block at ff_hot, 27 C returned noise. 1 uF is still a short at 1 kHz.
INJECT_FARAD = 1e-6
# The settled point keeps the charge that phase 2 left on every capacitor. An ideal inductor in
# series with a source of that voltage across each capacitor holds it at DC and is open above
# a few hertz; the sweep starts at 1 kHz.
HOLD_HENRY = 1e9

SETTLE = {"ph3": 0, "ph1": 0, "ph1e": 0, "ph2": 1, "irst": 1}
# The amplifier also drives its output alone in the non-overlap gaps around phase 1, which the
# locked row leaves out: that margin is printed apart as gap_pm_deg.
PHASES = {
    "phase3": {"ph3": 1, "ph1": 0, "ph1e": 0, "ph2": 0, "irst": 0},
    "phase1": {"ph3": 0, "ph1": 1, "ph1e": 1, "ph2": 0, "irst": 0},
    "gap": {"ph3": 0, "ph1": 0, "ph1e": 0, "ph2": 0, "irst": 0},
}
MODES = {"differential": -1, "common": 1}


class LoopError(Exception):
    pass


class Groups:
    """Nets joined by ideal inductors and sources."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def same(self, first, second):
        return self.find(first) == self.find(second)

    def would_join(self, first, second, nets):
        """True if joining would put two of the given nets in one group."""
        roots = {self.find(net) for net in nets}
        return self.find(first) in roots and self.find(second) in roots


OUTPUTS = {"integ1": ("x1p", "x1n"), "integ2": ("x2p", "x2n")}


def loop_nets(block, outputs):
    """Summing nodes and first-stage gate nets of the flat integrator, p side first."""
    summing = summing_nodes(block, outputs)
    return summing, gate_nets(block, summing, outputs)


def capacitors(block, gates, summing):
    """Plate nets of every MIM capacitor inside the ring amplifier."""
    inside = amplifier_nets(block, gates, summing)
    return [(name.lower(), first, second) for name, first, second, _, _ in mims(block)
            if first in inside or second in inside]


def hold_order(found, summing, gates):
    """Indexed capacitors in the order they are held: the auto-zero capacitors, then those on
    the p-side gate, then those on the n-side gate, then the rest, each group in netlist order.
    An extracted netlist lists its devices in any order, and the held set must not follow it."""
    def rank(item):
        plates = set(item[1][1:])
        if plates & set(summing):
            return 0
        if gates[0] in plates:
            return 1
        if gates[1] in plates:
            return 2
        return 3
    return sorted(enumerate(found), key=rank)


def replica_load(index, nodes, model, parameters):
    """A copy of a moved device that loads the return net as the device did. Its channel and
    bulk terminals follow the original nets through ideal buffers, so its gate sees the same
    Miller charge, and its current goes nowhere."""
    lines = []
    copies = []
    for terminal, node in zip("dsb", [nodes[0], nodes[2], nodes[3]]):
        copy = f"load{index}_{terminal}"
        lines.append(f"eload{index}{terminal} {copy} 0 {node} 0 1")
        copies.append(copy)
    replica = [copies[0], nodes[1].lower(), copies[1], copies[2]]
    return lines + [join_instance(f"Xload{index}", replica, model, parameters)]


def open_block(block, outputs, held, name):
    """A copy of the flat integrator opened at its second-stage gates, each amplifier capacitor
    held at its phase-2 voltage, and each summing node held to its output (the integrator at
    zero)."""
    summing, gates = loop_nets(block, outputs)
    breaks = coupled_gates(block, gates)
    lines = []
    loads = []
    moved = 0
    for line in block["lines"]:
        if line[0].lower() == "x":
            element, nodes, model, parameters = split_instance(line)
            if is_mos(nodes, model) and nodes[1].lower() in breaks:
                loads += replica_load(moved, nodes, model, parameters)
                moved += 1
                nodes = list(nodes)
                nodes[1] = nodes[1].lower() + "_in"
                line = join_instance(element, nodes, model, parameters)
        lines.append(line)
    if moved < 2:
        raise LoopError("no second-stage device sits on the coupling capacitors")
    lines += loads

    for side, (node, output, gate) in enumerate(zip(summing, outputs, breaks)):
        lines += [f"lbreak{side} {gate} {gate}_in {BREAK_HENRY:g}",
                  f"cinject{side} {gate}_in loop_inject{side} {INJECT_FARAD:g}",
                  f"lintegrator{side} {node} {output} {HOLD_HENRY:g}"]

    # Hold each capacitor unless a path of holds already fixes its voltage, because a loop of
    # ideal sources is singular, and never tie the two sides' loops together.
    groups = Groups()
    for node, output, gate in zip(summing, outputs, breaks):
        groups.join(node, output)
        groups.join(gate, gate + "_in")
    for index, (cap, first, second) in hold_order(capacitors(block, gates, summing), summing,
                                                   gates):
        if cap not in held:
            raise LoopError(f"no phase-2 voltage for {cap}")
        if groups.same(first, second) or groups.would_join(first, second, outputs):
            continue
        groups.join(first, second)
        lines += [f"lhold{index} {first} hold{index} {HOLD_HENRY:g}",
                  f"vhold{index} hold{index} {second} {held[cap]:.6g}"]
    return subcircuit(block, name, lines), breaks


def subcircuit(block, name, lines):
    return "\n".join([f".subckt {name} " + " ".join(block["ports"])] + lines + [".ends"])


def level(value, vdd):
    return vdd if value else 0.0


def phase_sources(phases, vdd):
    lines = []
    for signal, value in phases.items():
        lines.append(f"v{signal} {signal} 0 {level(value, vdd)}")
        lines.append(f"v{signal}_b {signal}_b 0 {level(not value, vdd)}")
    return lines


def bench(block, phases, mode, vdd, suffix="_open"):
    """Top level around the integrator under test with its real neighbours."""
    lines = [
        "vvdda vdda 0 {}".format(vdd),
        "vvrefp vrefp_src 0 1.3", "rvrefp vrefp_src vrefp 50",
        "vvcm vcm_src 0 0.9", "rvcm vcm_src vcm 50",
        "vvrefn vrefn_src 0 0.5", "rvrefn vrefn_src vrefn 50",
        "rvinp vcm_src vinp 100", "rvinn vcm_src vinn 100",
        f"vinject0 loop_inject0 0 dc 0 ac 1",
        f"vinject1 loop_inject1 0 dc 0 ac {MODES[mode]}",
    ] + phase_sources(phases, vdd)
    phase_lines = "ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b"
    sar = ("xsar vinp vinn x1p x1n x2p x2n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b "
           "ph3 ph3_b d3 d2 d1 d0 rdy vdda 0 sar")
    if block == "integ1":
        selects = " ".join(f"sel{unit}" for unit in range(15))
        lines += [f"vsel{unit} sel{unit} 0 {level(unit < 8, vdd)}" for unit in range(15)]
        lines += [f"xdut vinp vinn vrefp vrefn vcm x1p x1n {phase_lines} {selects} vdda 0 "
                  f"integ1{suffix}",
                  f"xnext x1p x1n x2p x2n vcm {phase_lines} vdda 0 integ2", sar]
    else:
        lines += ["rx1p vcm_src x1p 100", "rx1n vcm_src x1n 100",
                  f"xdut x1p x1n x2p x2n vcm {phase_lines} vdda 0 integ2{suffix}", sar]
    return lines


def plate_probe(node, block):
    """Top-level expression for a net of the integrator under test."""
    if node not in block["ports"]:
        return f"v(xdut.{node})"
    return "0" if node == "vssa" else f"v({node})"


def settle_analysis(block, found):
    """Operating point in phase 2 with the integrator reset: each capacitor's voltage."""
    lines = [".control", "set num_threads=1", "op"]
    for index, (name, first, second) in enumerate(found):
        lines.append(f"let q{index} = {plate_probe(first, block)} - "
                     f"{plate_probe(second, block)}")
        lines.append(f'echo "q{index} = $&q{index}"')
    return lines + [".endc"]


def analysis(gates, mode):
    first, second = gates
    ret = f"v(xdut.{first})", f"v(xdut.{second})"
    inj = f"v(xdut.{first}_in)", f"v(xdut.{second}_in)"
    if mode == "differential":
        expression = f"-({ret[0]} - {ret[1]})/({inj[0]} - {inj[1]})"
    else:
        expression = f"-({ret[0]} + {ret[1]})/({inj[0]} + {inj[1]})"
    return [".control", "set num_threads=1", "op", "ac dec 20 1k 10g",
            f"let loop = {expression}", "let loop_re = real(loop)", "let loop_im = imag(loop)",
            "set wr_singlescale", "set wr_vecnames", "wrdata loop.dat loop_re loop_im",
            ".endc"]


def margins(frequency, loop):
    """Phase margin at every 0 dB crossing, and the loop gain in dB at the first frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain is {20 * math.log10(magnitude[0]):.1f} dB at "
                        f"{frequency[0]:g} Hz, never above 0 dB")
    if abs(phase[0]) > 90:
        raise LoopError(f"loop phase is {phase[0]:.0f} degrees at {frequency[0]:g} Hz, "
                        "so the feedback is not negative there")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise LoopError("loop gain never falls through 0 dB in the sweep")
    results = []
    for index in crossings:
        # Interpolate in log frequency and dB
        m0, m1 = 20 * np.log10(magnitude[index]), 20 * np.log10(magnitude[index + 1])
        share = m0 / (m0 - m1)
        at = 10 ** (np.log10(frequency[index]) + share * (np.log10(frequency[index + 1])
                                                        - np.log10(frequency[index])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((at, 180 + angle))
    return results, 20 * math.log10(magnitude[0])


def worst_crossing(results):
    """Lowest phase margin over the 0 dB crossings, and its frequency."""
    at, margin = min(results, key=lambda result: result[1])
    return margin, at


def deck_top(header, netlist):
    """The includes that open every loop and operating-point deck."""
    # Hold every node through 1 Pohm: nodes that only capacitors and off switches reach
    # (integ2's jt outside phase 1) otherwise leave the operating point marginal at ss, -40 C.
    return [f".include {header}", ".option rshunt=1e15", f".include {netlist}"]


def read_amplifier(netlist, block):
    """The flattened block with its outputs, summing nodes and first-stage gates."""
    flat = flatten(read_subcircuits(netlist, (block, "integ2", "sar")), block)
    outputs = OUTPUTS[block]
    summing, gates = loop_nets(flat, outputs)
    return flat, outputs, summing, gates


def simulate(folder, label, deck):
    """Run one deck in its own folder; an ngspice error is a failed run."""
    run_folder = os.path.join(folder, label)
    os.makedirs(run_folder, exist_ok=True)
    path = os.path.join(run_folder, "loop.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    print(f"integ_loop: {label}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", path], cwd=run_folder, capture_output=True,
                            text=True)
    with open(os.path.join(run_folder, "loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # ngspice reports a failed operating point on stderr and still runs the AC sweep
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise LoopError(f"ngspice failed on {label}, see {label}/loop.log")
    return run_folder, result.stdout


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("integ1", "integ2"):
        print("usage: integ_loop.py integ1|integ2", file=sys.stderr)
        return 2
    block = sys.argv[1]
    try:
        header, netlist, folder, vdd = command_environment()
    except NetlistError as error:
        print(f"integ_loop: {error}", file=sys.stderr)
        return 1

    try:
        flat, outputs, summing, gates = read_amplifier(netlist, block)
        found = capacitors(flat, gates, summing)
        print(f"integ_loop: summing nodes {' '.join(summing)}, gates {' '.join(gates)}, "
              f"{len(found)} amplifier capacitors", file=sys.stderr)
        top = deck_top(header, netlist)

        # Find the charge that phase 2 leaves on each capacitor
        deck = [f"* {block} loop, settle"] + top \
            + [subcircuit(flat, f"{block}_flat", flat["lines"])] \
            + bench(block, SETTLE, "common", vdd, "_flat") \
            + settle_analysis(flat, found) + [".end"]
        _, output = simulate(folder, "settle", deck)
        values = dict(re.findall(r"^q(\d+) = (\S+)$", output, re.MULTILINE))
        held = {}
        for index, (name, first, second) in enumerate(found):
            if str(index) not in values:
                raise LoopError(f"the settle run printed no voltage for {name}")
            held[name] = float(values[str(index)])

        # Open the loop of the block under test
        opened, breaks = open_block(flat, outputs, held, f"{block}_open")
        print(f"integ_loop: loop opened at {' '.join(breaks)}", file=sys.stderr)

        figures = {}
        worst = {}
        for phase_name, phases in PHASES.items():
            for mode in MODES:
                label = f"{phase_name}_{mode}"
                deck = [f"* {block} loop, {label}", ".global loop_inject0 loop_inject1"] + top \
                    + [opened] + bench(block, phases, mode, vdd) \
                    + analysis(breaks, mode) + [".end"]
                run_folder, _ = simulate(folder, label, deck)
                table = read_table(os.path.join(run_folder, "loop.dat"))
                loop = table["loop_re"] + 1j * table["loop_im"]
                results, dc_db = margins(table["frequency"], loop)
                lowest, crossover = worst_crossing(results)
                figures[f"{label}_pm_deg"] = lowest
                figures[f"{label}_ugf_mhz"] = crossover / 1e6
                figures[f"{label}_gain_db"] = dc_db
                key = "gap" if phase_name == "gap" else "row"
                worst[key] = min(worst.get(key, lowest), lowest)
    except (OSError, ValueError, LoopError, MeasureError, NetlistError) as error:
        print(f"integ_loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"pm_deg = {worst['row']:.3f}")
    print(f"gap_pm_deg = {worst['gap']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
