# First-integrator switch on-resistance over the signal range

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from netlist import NetlistError, command_environment, devices, flatten, is_mos, read_subcircuits

PROBE_VOLTS = 1e-3
SWEEP = (0.5, 1.3, 0.01)
# The top-plate switch sits on vcm and closes on ph1e; each unit's bottom-plate switch sits
# on vinp and closes on ph1.
SWITCHES = {"top": ("vcm", ("ph1e", "ph1e_b")), "bottom": ("vinp", ("ph1", "ph1_b"))}


class SwitchError(Exception):
    pass


def switch_devices(block, terminal, gates):
    """The devices of the first switch (by far net) that joins terminal under the given gates.
    A switch drawn as several fingers is every device between the same two nets."""
    groups = {}
    for name, nodes, model, parameters in devices(block):
        if not is_mos(nodes, model) or nodes[1] not in gates:
            continue
        channel = {nodes[0], nodes[2]}
        if terminal not in channel or len(channel) != 2:
            continue
        far = (channel - {terminal}).pop()
        groups.setdefault(far, []).append((name, nodes, model, parameters))
    if not groups:
        raise SwitchError(f"no switch on {terminal} closes on {'/'.join(gates)}")
    far = sorted(groups)[0]
    found = groups[far]
    if {device[1][1] for device in found} != set(gates):
        raise SwitchError(f"the switch from {terminal} to {far} is not a transmission gate")
    return far, found


def deck(header, switch, terminal, vdd):
    """DC sweep of one closed switch with 1 mV across it."""
    rails = {"vdda": "vdd", "vssa": "0"}
    lines = ["* switch on-resistance", f".include {header}", f"vsupply vdd 0 {vdd}",
             "va a 0 0.9", f"eb b_src 0 a 0 1", f"vb b b_src {PROBE_VOLTS}"]
    for name, nodes, model, parameters in switch:
        drain, gate, source, bulk = nodes
        on = "vdd" if not gate.endswith("_b") else "0"
        mapped = ["a" if node == terminal else "b" if node not in rails else rails[node]
                  for node in (drain, source)]
        lines.append(" ".join([f"x{name}", mapped[0], on, mapped[1], rails.get(bulk, bulk), model]
                              + parameters))
    start, stop, step = SWEEP
    lines += [".control", "set num_threads=1", f"dc va {start} {stop} {step}",
              f"let ron = {PROBE_VOLTS}/abs(i(vb))", "meas dc ron_max max ron",
              'echo "ron_max = $&ron_max"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header, netlist, folder, vdd = command_environment()
    except NetlistError as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1

    try:
        block = flatten(read_subcircuits(netlist, ("integ1",)), "integ1")
        for label, (terminal, gates) in SWITCHES.items():
            far, switch = switch_devices(block, terminal, gates)
            path = os.path.join(folder, f"{label}.sp")
            with open(path, "w") as handle:
                handle.write(deck(header, switch, terminal, vdd))
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                    text=True)
            with open(os.path.join(folder, f"{label}.log"), "w") as handle:
                handle.write(result.stdout + result.stderr)
            found = re.search(r"^ron_max = (\S+)$", result.stdout, re.MULTILINE)
            if result.returncode != 0 or not found:
                raise SwitchError(f"ngspice failed on the {label} switch, see {label}.log")
            print(f"switch_ron: {label} switch {terminal} to {far}, {len(switch)} devices",
                  file=sys.stderr)
            print(f"{label}_ron_ohm = {float(found.group(1)):.1f}")
    except (NetlistError, SwitchError) as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
