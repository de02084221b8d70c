# Integrator loop gain and phase margin

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_table
from netlist import (NetlistError, auto_zero_gates, command_environment, is_mos,
                     join_instance, read_subcircuits, split_instance)

# The loop is opened at the ring amplifier's first-stage gates, which are only reachable inside
# the netlist, so this bench rewrites a copy of it: the gates move to a new net that an ideal
# inductor feeds with the DC level and a 1 F capacitor feeds with the AC injection.
BREAK_HENRY = 1e9
INJECT_FARAD = 1.0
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


def capacitors(block):
    """Plate nets of every MIM capacitor of the block."""
    found = []
    for line in block["lines"]:
        name, nodes, model, parameters = split_instance(line)
        if "mim" in model.lower():
            found.append((name.lower(), nodes[0].lower(), nodes[1].lower()))
    return found


def open_ringamp(block, held):
    """A copy of the ring amplifier opened at its first-stage gates, each capacitor held at
    its phase-2 voltage, and each summing node held to its output (the integrator at zero)."""
    gates = auto_zero_gates(block)
    lines = []
    moved = 0
    for line in block["lines"]:
        name, nodes, model, parameters = split_instance(line)
        if is_mos(nodes, model) and nodes[1].lower() in gates.values():
            nodes = list(nodes)
            nodes[1] = nodes[1].lower() + "_in"
            moved += 1
            line = join_instance(name, nodes, model, parameters)
        lines.append(line)
    if moved < 2:
        raise LoopError("no first-stage device gates the auto-zero capacitors")

    ports = block["ports"]
    pairs = list(zip(ports[:2], ports[2:4]))
    for side, (port, output) in enumerate(pairs):
        gate = gates[port]
        lines += [f"lbreak{side} {gate} {gate}_in {BREAK_HENRY:g}",
                  f"cinject{side} {gate}_in loop_inject{side} {INJECT_FARAD:g}",
                  f"lintegrator{side} {port} {output} {HOLD_HENRY:g}"]

    # Hold each capacitor unless a path of holds already fixes its voltage, because a loop of
    # ideal sources is singular, and never tie the two sides' loops together.
    groups = Groups()
    for port, output in pairs:
        groups.join(port, output)
        groups.join(gates[port], gates[port] + "_in")
    outputs = [output for _, output in pairs]
    for index, (name, first, second) in enumerate(capacitors(block)):
        if name not in held:
            raise LoopError(f"no phase-2 voltage for {name}")
        if groups.same(first, second) or groups.would_join(first, second, outputs):
            continue
        groups.join(first, second)
        lines += [f"lhold{index} {first} hold{index} {HOLD_HENRY:g}",
                  f"vhold{index} hold{index} {second} {held[name]:.6g}"]
    header = block["header"].split()
    header[1] = "ringamp_open"
    return "\n".join([" ".join(header)] + lines + [".ends"]), gates


def with_open_amplifier(block, name):
    """A copy of an integrator whose ring amplifier is the opened one."""
    header = block["header"].split()
    header[1] = name
    lines = [" ".join(header)]
    found = 0
    for line in block["lines"]:
        if line.split()[-1].lower() == "ringamp":
            line = " ".join(line.split()[:-1] + ["ringamp_open"])
            found += 1
        lines.append(line)
    if found != 1:
        raise LoopError(f"{block['header'].split()[1]} holds {found} ring amplifiers, not one")
    return "\n".join(lines + [".ends"])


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


def plate_probe(node, amplifier, integrator):
    """Top-level expression for a net of the ring amplifier inside the integrator."""
    ports = amplifier["ports"]
    if node not in ports:
        return f"v(xdut.xra.{node})"
    parent = integrator["amplifier_nodes"][ports.index(node)]
    if parent not in integrator["ports"]:
        return f"v(xdut.{parent})"
    return "0" if parent == "vssa" else f"v({parent})"


def amplifier_nodes(integrator):
    for line in integrator["lines"]:
        name, nodes, model, parameters = split_instance(line)
        if model.lower() == "ringamp":
            if name.lower() != "xra":
                raise LoopError(f"the ring amplifier instance is {name}, not XRA")
            return [node.lower() for node in nodes]
    raise LoopError("the integrator holds no ring amplifier")


def settle_analysis(amplifier, integrator):
    """Operating point in phase 2 with the integrator reset: each capacitor's voltage."""
    lines = [".control", "set num_threads=1", "op"]
    for index, (name, first, second) in enumerate(capacitors(amplifier)):
        lines.append(f"let q{index} = {plate_probe(first, amplifier, integrator)} - "
                     f"{plate_probe(second, amplifier, integrator)}")
        lines.append(f'echo "q{index} = $&q{index}"')
    return lines + [".endc"]


def analysis(gates, mode):
    first, second = gates
    ret = f"v(xdut.xra.{first})", f"v(xdut.xra.{second})"
    inj = f"v(xdut.xra.{first}_in)", f"v(xdut.xra.{second}_in)"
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
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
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
        blocks = read_subcircuits(netlist, (block, "ringamp", "integ2", "sar"))
        amplifier = blocks["ringamp"]
        integrator = dict(blocks[block], amplifier_nodes=amplifier_nodes(blocks[block]))
        top = [f".include {header}", f".include {netlist}"]

        # Find the charge that phase 2 leaves on each capacitor
        deck = [f"* {block} loop, settle"] + top + bench(block, SETTLE, "common", vdd, "") \
            + settle_analysis(amplifier, integrator) + [".end"]
        _, output = simulate(folder, "settle", deck)
        values = dict(re.findall(r"^q(\d+) = (\S+)$", output, re.MULTILINE))
        held = {}
        for index, (name, first, second) in enumerate(capacitors(amplifier)):
            if str(index) not in values:
                raise LoopError(f"the settle run printed no voltage for {name}")
            held[name] = float(values[str(index)])

        # Open the amplifier of the block under test
        opened, gate_map = open_ringamp(amplifier, held)
        gates = [gate_map[port] for port in amplifier["ports"][:2]]
        copy = with_open_amplifier(blocks[block], f"{block}_open")

        figures = {}
        worst = {}
        for phase_name, phases in PHASES.items():
            for mode in MODES:
                label = f"{phase_name}_{mode}"
                deck = [f"* {block} loop, {label}", ".global loop_inject0 loop_inject1"] + top \
                    + [opened, copy] + bench(block, phases, mode, vdd) \
                    + analysis(gates, mode) + [".end"]
                run_folder, _ = simulate(folder, label, deck)
                table = read_table(os.path.join(run_folder, "loop.dat"))
                loop = table["loop_re"] + 1j * table["loop_im"]
                results, dc_db = margins(table["frequency"], loop)
                lowest = min(margin for _, margin in results)
                crossover = [at for at, margin in results if margin == lowest][0]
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
