# Ring amplifier operating point

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from integ_loop import (OUTPUTS, PHASES, SETTLE, LoopError, bench, capacitors, deck_top,
                        loop_nets, open_block, read_amplifier, settle_analysis, simulate,
                        subcircuit)
from netlist import (NetlistError, command_environment, coupled_gates, devices, is_mim, is_mos,
                     spice_number)


class OperatingPointError(Exception):
    pass


def mos_on_gate(block, gate):
    return [(name, nodes, model) for name, nodes, model, _ in devices(block)
            if is_mos(nodes, model) and nodes[1] == gate]


def far_channel(nodes, net):
    drain, _, source, _ = nodes
    return source if drain == net else drain


def polarity(model):
    return "p" if "pfet" in model.lower() else "n"


def one_of(found, what):
    if len(found) != 1:
        listed = ", ".join(sorted(name for name, _, _ in found)) or "none"
        raise OperatingPointError(f"{what}: expected one device, found {listed}")
    return found[0]


def output_gate(block, nodes, kind, output):
    """The channel terminal of a second-stage device that gates an output device of its kind."""
    drain, _, source, _ = nodes
    found = [node for node in (drain, source)
             if any(polarity(model) == kind and output in (other[0], other[2])
                    for _, other, model in mos_on_gate(block, node))]
    if len(found) != 1:
        raise OperatingPointError(f"second-stage {kind}fet on {nodes[1]}: expected one channel "
                                  f"terminal that gates an output {kind}fet, found {len(found)}")
    return found[0]


def amplifier_devices(block, gates, outputs):
    """Stage 1, stage 2 and output devices of each side, found by net."""
    sides = []
    for gate, coupled, output in zip(gates, coupled_gates(block, gates), outputs):
        first = mos_on_gate(block, gate)
        second = mos_on_gate(block, coupled)
        stage1 = {kind: one_of([d for d in first if polarity(d[2]) == kind],
                               f"{kind}fet of the first stage on {gate}") for kind in "np"}
        stage2 = {kind: one_of([d for d in second if polarity(d[2]) == kind],
                               f"{kind}fet of the second stage on {coupled}") for kind in "np"}
        drains = {kind: output_gate(block, stage2[kind][1], kind, output) for kind in "np"}
        supply = far_channel(stage2["p"][1], drains["p"])
        outputs_found = {}
        for kind in "np":
            found = [d for d in mos_on_gate(block, drains[kind]) if polarity(d[2]) == kind]
            if not found:
                raise OperatingPointError(f"no output {kind}fet is gated by {drains[kind]}")
            outputs_found[kind] = found
        sides.append({"gate": gate, "coupled": coupled, "output": output, "stage1": stage1,
                      "stage2": stage2, "drains": drains, "supply": supply,
                      "outputs": outputs_found})
    return sides


def dp_capacitance(block, net):
    """Coupling capacitor into net and the wiring capacitance on it, from the netlist."""
    coupling = [(name, nodes) for name, nodes, model, _ in devices(block)
                if is_mim(nodes, model) and net in nodes]
    if len(coupling) != 1:
        raise OperatingPointError(f"{net}: expected one coupling capacitor, found "
                                  f"{len(coupling)}")
    wiring = 0.0
    for line in block["lines"]:
        words = line.split()
        if words[0][0].lower() == "c" and net in (words[1].lower(), words[2].lower()):
            wiring += spice_number(words[3])
    return coupling[0][0], wiring


def probe(name, model, parameter):
    return f"@m.xdut.{name.lower()}.m{model.lower()}[{parameter}]"


def node(net, block):
    if net in block["ports"]:
        return "0" if net == "vssa" else f"v({net})"
    return f"v(xdut.{net})"


def report_lines(lines, key, expression):
    return lines + [f"let {key} = {expression}", f'echo "{key} = $&{key}"']


def settle_figures(block, sides):
    """Gains, I2 R and the local supply at the auto-zeroed state (phase 2, reset)."""
    lines = []
    for index, side in enumerate(sides):
        for stage in ("stage1", "stage2"):
            for kind in "np":
                name, _, model = side[stage][kind]
                for parameter in ("gm", "gds"):
                    lines.append(f'print {probe(name, model, parameter)}')
        lines = report_lines(lines, f"i2r{index}",
                             f"{node(side['drains']['p'], block)} - "
                             f"{node(side['drains']['n'], block)}")
        lines = report_lines(lines, f"supply{index}", node(side["supply"], block))
        for kind in "np":
            name, _, model = side["stage2"][kind]
            lines.append(f'print {probe(name, model, "cgg")}')
    return lines


def phase_figures(block, sides):
    """Rest current and transconductance of each side's output stage."""
    lines = []
    for side in sides:
        for kind in "np":
            for name, _, model in side["outputs"][kind]:
                lines.append(f'print {probe(name, model, "id")}')
                lines.append(f'print {probe(name, model, "gm")}')
    return lines


def printed(output, expression):
    pattern = re.escape(expression.lower()) + r"\s*=\s*(\S+)"
    match = re.search(pattern, output.lower())
    if not match:
        raise OperatingPointError(f"ngspice printed no value for {expression}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise OperatingPointError(f"{expression} is not a number: {match.group(1)}") from None
    if not math.isfinite(value):
        raise OperatingPointError(f"{expression} is not finite")
    return value


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in OUTPUTS:
        print("usage: ringamp_op.py integ1|integ2", file=sys.stderr)
        return 2
    name = sys.argv[1]
    try:
        header, netlist, folder, vdd = command_environment()
        flat, outputs, summing, gates = read_amplifier(netlist, name)
        sides = amplifier_devices(flat, gates, outputs)
        print(f"ringamp_op: first-stage gates {' '.join(gates)}, second-stage gates "
              f"{' '.join(side['coupled'] for side in sides)}, local supply "
              f"{sides[0]['supply']}", file=sys.stderr)
        top = deck_top(header, netlist)
        found = capacitors(flat, gates, summing)

        # Read the auto-zeroed state and the charge it leaves on each capacitor
        control = settle_analysis(flat, found)
        control = control[:-1] + settle_figures(flat, sides) + [".endc"]
        deck = [f"* {name} ring amplifier, auto-zero"] + top \
            + [subcircuit(flat, f"{name}_flat", flat["lines"])] \
            + bench(name, SETTLE, "common", vdd, "_flat") + control + [".end"]
        _, output = simulate(folder, "op_settle", deck)
        held = {}
        for index, (capacitor, _, _) in enumerate(found):
            match = re.search(rf"^q{index} = (\S+)$", output, re.M)
            if not match:
                raise OperatingPointError(f"the settle run printed no voltage for {capacitor}")
            held[capacitor] = float(match.group(1))

        figures = {}
        for index, side in enumerate(sides):
            gain = {}
            for stage in ("stage1", "stage2"):
                gm = sum(printed(output, probe(d[0], d[2], "gm")) for d in side[stage].values())
                gds = sum(printed(output, probe(d[0], d[2], "gds")) for d in side[stage].values())
                gain[stage] = gm / gds
            coupling, wiring = dp_capacitance(flat, side["coupled"])
            gates_c = sum(abs(printed(output, probe(d[0], d[2], "cgg")))
                          for d in side["stage2"].values())
            figures[index] = {"a1": gain["stage1"], "a2": gain["stage2"],
                              "i2r_mv": 1e3 * printed(output, f"i2r{index}"),
                              "supply_v": printed(output, f"supply{index}"),
                              "coupling": coupling, "dp_other_ff": 1e15 * (wiring + gates_c)}

        # Read the settled output stage in the gap and in phase 3
        opened, _ = open_block(flat, outputs, held, f"{name}_open")
        for phase in ("gap", "phase3"):
            control = [".control", "set num_threads=1", "op"] + phase_figures(flat, sides) \
                + [".endc"]
            deck = [f"* {name} ring amplifier, {phase}", ".global loop_inject0 loop_inject1"] \
                + top + [opened] + bench(name, PHASES[phase], "common", vdd) + control \
                + [".end"]
            _, output = simulate(folder, f"op_{phase}", deck)
            for index, side in enumerate(sides):
                rest = [abs(printed(output, probe(d[0], d[2], "id")))
                        for d in side["outputs"]["n"]]
                gm = sum(printed(output, probe(d[0], d[2], "gm"))
                         for kind in "np" for d in side["outputs"][kind])
                figures[index][f"{phase}_rest_na"] = 1e9 * sum(rest)
                figures[index][f"{phase}_gm3_us"] = 1e6 * gm

        # Take the coupling capacitor's value from a run of its own
        control = [".control", "set num_threads=1", "op"]
        for index, side in enumerate(sides):
            control.append(f"print @c.xdut.{figures[index]['coupling'].lower()}.c1[capacitance]")
        deck = [f"* {name} ring amplifier, coupling"] + top \
            + [subcircuit(flat, f"{name}_flat", flat["lines"])] \
            + bench(name, SETTLE, "common", vdd, "_flat") + control + [".endc", ".end"]
        _, output = simulate(folder, "op_coupling", deck)
        for index in figures:
            value = 1e15 * printed(
                output, f"@c.xdut.{figures[index]['coupling'].lower()}.c1[capacitance]")
            figures[index]["k"] = value / (value + figures[index]["dp_other_ff"])
    except (OSError, ValueError, LoopError, NetlistError, OperatingPointError) as error:
        print(f"ringamp_op: {error}", file=sys.stderr)
        return 1

    for index, side in zip(figures, ("p", "n")):
        values = figures[index]
        product = values["a1"] * values["k"] * values["a2"] * values["phase3_gm3_us"]
        for key in ("a1", "k", "a2", "i2r_mv", "supply_v", "gap_rest_na", "phase3_rest_na",
                    "gap_gm3_us", "phase3_gm3_us"):
            print(f"{side}_{key} = {values[key]:.4g}")
        print(f"{side}_gain_product_us = {product:.4g}")
    worst = min(figures[index]["a1"] * figures[index]["k"] * figures[index]["a2"]
                * figures[index]["phase3_gm3_us"] for index in figures)
    print(f"product = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
