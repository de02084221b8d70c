# First-integrator kT/C noise at 85 C

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from netlist import (NetlistError, auto_zero_gates, command_environment, is_mos,
                     parameter_map, read_subcircuits, spice_number, split_instance)

BOLTZMANN = 1.380649e-23
KELVIN_85C = 358.15
OSR = 64
# -6 dBFS carries 0.08 V^2, and 78 dB SNDR leaves this much for all noise
ALLOWED_V2 = 0.08 / 10 ** (78 / 10)
MIM = "sky130_fd_pr__cap_mim_m3_1"
PROBE_HZ = 1e6


class KtcError(Exception):
    pass


def instance(line):
    name, nodes, model, parameters = split_instance(line)
    return (name.lower(), [node.lower() for node in nodes], model.lower(),
            parameter_map(parameters))


def noise_v2(sampling_farad, autozero_farad, gate_farad, kelvin=KELVIN_85C, osr=OSR):
    """In-band noise of Cs1 sampled against VCM plus the noise frozen on Cc in phase 2."""
    kt = BOLTZMANN * kelvin
    sampling = 4 * kt / (osr * sampling_farad)
    autozero = 2 * kt * (1 + gate_farad / autozero_farad) / (osr * autozero_farad)
    return sampling + autozero


def below_db(noise):
    return 10 * math.log10(ALLOWED_V2 / noise)


def mim_sizes(block, prefix):
    """(w, l) of the MIM instances whose names start with prefix, per side letter p or n."""
    sides = {"p": [], "n": []}
    for line in block["lines"]:
        if not line.lower().startswith(prefix):
            continue
        name, nodes, model, parameters = instance(line)
        if model != MIM:
            continue
        side = name[len(prefix)]
        if side not in sides:
            raise KtcError(f"{name} names no side")
        sides[side].append((spice_number(parameters["w"]), spice_number(parameters["l"])))
    return sides


def gate_devices(block, node):
    """MOS instance lines whose gate is node."""
    devices = []
    for line in block["lines"]:
        name, nodes, model, parameters = instance(line)
        if is_mos(nodes, model) and nodes[1] == node:
            devices.append((name, nodes, model, parameters))
    return devices


def deck(header, sizes, gate_lines, vdd):
    """Measure each MIM size and the diode-connected first stage's gate node."""
    lines = ["* kT/C capacitances", f".include {header}"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vm{index} m{index} 0 dc 0 ac 1")
        lines.append(f"xm{index} m{index} 0 {MIM} w={width} l={length}")
    lines.append("vsupply vdd 0 {}".format(vdd))
    lines.append("vgate g 0 dc {} ac 1".format(vdd / 2))
    lines.extend(gate_lines)
    lines += [".control", "set num_threads=1", "op",
              f"ac lin 1 {PROBE_HZ} {PROBE_HZ}"]
    for index in range(len(sizes)):
        lines.append(f"let c{index} = -imag(i(vm{index}))/(2*pi*{PROBE_HZ})")
        lines.append(f'echo "mim{index} = $&c{index}"')
    lines += [f"let cg = -imag(i(vgate))/(2*pi*{PROBE_HZ})", 'echo "gate = $&cg"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_connected(devices, node):
    """Stage-1 devices with drain tied to gate, at the trip point that vgate sets."""
    lines = []
    for name, nodes, model, parameters in devices:
        drain, gate, source, bulk = nodes
        rail = {"vdda": "vdd", "vssa": "0"}
        source = rail.get(source, source)
        bulk = rail.get(bulk, bulk)
        if source not in ("vdd", "0") or bulk not in ("vdd", "0"):
            raise KtcError(f"{name} does not sit on a rail")
        settings = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"x{name} g g {source} {bulk} {model} {settings}")
    return lines


def run(header, netlist_path, folder, vdd):
    blocks = read_subcircuits(netlist_path, ("integ1", "ringamp"))

    # Find the sampling, auto-zero and gate capacitances
    sampling = mim_sizes(blocks["integ1"], "xcs")
    autozero = mim_sizes(blocks["ringamp"], "xcc")
    for label, sides in (("Cs1", sampling), ("Cc", autozero)):
        if not sides["p"] or len(sides["p"]) != len(sides["n"]):
            raise KtcError(f"{label} has {len(sides['p'])} p and {len(sides['n'])} n units")
    summing_port = blocks["ringamp"]["ports"][0]
    gate_node = auto_zero_gates(blocks["ringamp"])[summing_port]
    stage = gate_devices(blocks["ringamp"], gate_node)
    if not stage:
        raise KtcError(f"no device has its gate on {gate_node}")

    # Simulate them at the corner
    sizes = sorted(set(sampling["p"] + autozero["p"]))
    path = os.path.join(folder, "ktc.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, sizes, diode_connected(stage, gate_node), vdd))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ktc.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KtcError(f"ngspice exited with {result.returncode}, see ktc.log")
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    try:
        farads = {size: float(values[f"mim{index}"]) for index, size in enumerate(sizes)}
        gate = float(values["gate"])
    except (KeyError, ValueError) as error:
        raise KtcError("ngspice did not print every capacitance, see ktc.log") from error
    if min(farads.values()) <= 0 or gate <= 0:
        raise KtcError("a capacitance is not positive")

    cs1 = sum(farads[size] for size in sampling["p"])
    cc = sum(farads[size] for size in autozero["p"])
    return cs1, cc, gate


def main():
    try:
        header, netlist, folder, vdd = command_environment()
    except NetlistError as error:
        print(f"ktc: {error}", file=sys.stderr)
        return 1
    try:
        cs1, cc, gate = run(header, netlist, folder, vdd)
    except (KtcError, NetlistError) as error:
        print(f"ktc: {error}", file=sys.stderr)
        return 1

    noise = noise_v2(cs1, cc, gate)
    print(f"cs1_pf = {cs1 * 1e12:.4f}")
    print(f"cc_pf = {cc * 1e12:.4f}")
    print(f"cg_ff = {gate * 1e15:.3f}")
    print(f"noise_v2 = {noise:.4e}")
    print(f"below_db = {below_db(noise):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
