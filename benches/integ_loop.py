# Integrator loop gain and phase margin

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_table
from netlist import NetlistError, is_mos, join_instance, read_subcircuits, split_instance

# The loop is opened at the ring amplifier's first-stage gates, which are only reachable inside
# the netlist, so this bench rewrites a copy of it: the gates move to a new net that an ideal
# inductor feeds with the DC level and a 1 F capacitor feeds with the AC injection.
BREAK_HENRY = 1e9
INJECT_FARAD = 1.0
# Floating nodes get their phase-2 values through resistors this large (corner below 1 Hz).
HOLD_OHM = 1e12

PHASES = {
    "phase3": {"ph3": 1, "ph1": 0, "ph1e": 0, "ph2": 0, "irst": 0},
    "phase1": {"ph3": 0, "ph1": 1, "ph1e": 1, "ph2": 0, "irst": 0},
}
MODES = {"differential": -1, "common": 1}


class LoopError(Exception):
    pass


def open_ringamp(block):
    """A copy of the ring amplifier with its loop opened at the first-stage gates."""
    ports = block["ports"]
    summing = ports[:2]
    outputs = ports[2:4]
    gates = {}
    for line in block["lines"]:
        name, nodes, model, parameters = split_instance(line)
        if name.lower().startswith("xcc") and "mim" in model:
            lowered = [node.lower() for node in nodes]
            for port in summing:
                if port in lowered:
                    gates[port] = [node for node in lowered if node != port][0]
    if sorted(gates) != sorted(summing):
        raise LoopError("the ring amplifier has no auto-zero capacitor on each summing node")

    lines = []
    moved = 0
    phase2 = {"ph2", "ph2_b"}
    for index, line in enumerate(block["lines"]):
        name, nodes, model, parameters = split_instance(line)
        lowered = [node.lower() for node in nodes]
        if is_mos(nodes, model):
            if lowered[1] in gates.values():
                lowered[1] += "_in"
                moved += 1
            if lowered[1] in phase2:
                lines.append(f"rhold{index} {lowered[0]} {lowered[2]} {HOLD_OHM:g}")
            line = join_instance(name, lowered, model, parameters)
        lines.append(line)
    if moved < 2:
        raise LoopError("no first-stage device gates the auto-zero capacitors")

    for side, (port, output) in enumerate(zip(summing, outputs)):
        gate = gates[port]
        lines += [f"lbreak{side} {gate} {gate}_in {BREAK_HENRY:g}",
                  f"cinject{side} {gate}_in loop_inject{side} {INJECT_FARAD:g}",
                  f"rholdcc{side} {port} {gate} {HOLD_OHM:g}",
                  f"rholdci{side} {port} {output} {HOLD_OHM:g}"]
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


def bench(block, phases, mode, vdd):
    """Top level around the opened integrator with its real neighbours."""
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
                  "integ1_open",
                  f"xnext x1p x1n x2p x2n vcm {phase_lines} vdda 0 integ2", sar]
    else:
        lines += ["rx1p vcm_src x1p 100", "rx1n vcm_src x1n 100",
                  f"xdut x1p x1n x2p x2n vcm {phase_lines} vdda 0 integ2_open", sar]
    return lines


def analysis(gates, mode):
    first, second = gates
    ret = f"v(xdut.xra.{first})", f"v(xdut.xra.{second})"
    inj = f"v(xdut.xra.{first}_in)", f"v(xdut.xra.{second}_in)"
    if mode == "differential":
        expression = f"-({ret[0]} - {ret[1]})/({inj[0]} - {inj[1]})"
    else:
        expression = f"-({ret[0]} + {ret[1]})/({inj[0]} + {inj[1]})"
    return [".control", "set num_threads=1", "op", "ac dec 20 10 10g",
            f"let loop = {expression}", "let loop_re = real(loop)", "let loop_im = imag(loop)",
            "set wr_singlescale", "set wr_vecnames", "wrdata loop.dat loop_re loop_im",
            ".endc"]


def margins(frequency, loop):
    """Phase margin at every 0 dB crossing, and the lowest of them."""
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


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("integ1", "integ2"):
        print("usage: integ_loop.py integ1|integ2", file=sys.stderr)
        return 2
    block = sys.argv[1]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"integ_loop: environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        blocks = read_subcircuits(netlist, (block, "ringamp", "integ2", "sar"))

        # Open the amplifier of the block under test
        opened, gate_map = open_ringamp(blocks["ringamp"])
        gates = [gate_map[port] for port in blocks["ringamp"]["ports"][:2]]
        integrator = with_open_amplifier(blocks[block], f"{block}_open")

        figures = {}
        worst = None
        for phase_name, phases in PHASES.items():
            for mode in MODES:
                label = f"{phase_name}_{mode}"
                run_folder = os.path.join(folder, label)
                os.makedirs(run_folder, exist_ok=True)
                deck = [f"* {block} loop, {label}", ".global loop_inject0 loop_inject1",
                        f".include {header}", f".include {netlist}",
                        opened, integrator] + bench(block, phases, mode, vdd) \
                    + analysis(gates, mode) + [".end"]
                path = os.path.join(run_folder, "loop.sp")
                with open(path, "w") as handle:
                    handle.write("\n".join(deck) + "\n")
                print(f"integ_loop: {label}", file=sys.stderr)
                result = subprocess.run(["ngspice", "-b", path], cwd=run_folder,
                                        capture_output=True, text=True)
                with open(os.path.join(run_folder, "loop.log"), "w") as handle:
                    handle.write(result.stdout + result.stderr)
                if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
                    raise LoopError(f"ngspice failed on {label}, see {label}/loop.log")
                table = read_table(os.path.join(run_folder, "loop.dat"))
                loop = table["loop_re"] + 1j * table["loop_im"]
                results, dc_db = margins(table["frequency"], loop)
                lowest = min(margin for _, margin in results)
                crossover = [at for at, margin in results if margin == lowest][0]
                figures[f"{label}_pm_deg"] = lowest
                figures[f"{label}_ugf_mhz"] = crossover / 1e6
                figures[f"{label}_dc_db"] = dc_db
                worst = lowest if worst is None else min(worst, lowest)
    except (OSError, LoopError, MeasureError, NetlistError) as error:
        print(f"integ_loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"pm_deg = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
