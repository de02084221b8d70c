# First-integrator kT/C noise at 85 C

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import die  # noqa: E402
from netlist import (NetlistError, command_environment, devices, flatten,  # noqa: E402
                     gate_nets, is_mos, mims, parameter_map, read_subcircuits, spice_number,
                     summing_nodes, top_plates)

BOLTZMANN = 1.380649e-23
KELVIN_85C = 358.15
OSR = 64
# -6 dBFS carries 0.08 V^2, and 78 dB SNDR leaves this much for all noise
ALLOWED_V2 = 0.08 / 10 ** (78 / 10)
OUTPUTS = ("x1p", "x1n")
PROBE_HZ = 1e6


class KtcError(Exception):
    pass


def noise_v2(sampling_farad, autozero_farad, gate_farad, kelvin=KELVIN_85C, osr=OSR):
    """In-band noise of Cs1 sampled against VCM plus the noise frozen on Cc in phase 2."""
    kt = BOLTZMANN * kelvin
    sampling = 4 * kt / (osr * sampling_farad)
    autozero = 2 * kt * (1 + gate_farad / autozero_farad) / (osr * autozero_farad)
    return sampling + autozero


def below_db(noise):
    return 10 * math.log10(ALLOWED_V2 / noise)


def sizes_between(block, plate, far=None, named=False):
    """(model, w, l) of every MIM with one plate on plate, and the other on far if far is
    given; with named, (name, model, w, l)."""
    sizes = []
    for name, first, second, model, parameters in mims(block):
        if plate not in (first, second):
            continue
        other = second if first == plate else first
        if far is not None and other != far:
            continue
        values = parameter_map(parameters)
        if "w" not in values or "l" not in values:
            raise KtcError(f"{name} has no w and l")
        if any(key in values for key in ("m", "mult")):
            raise KtcError(f"{name} has a multiplier, which this bench does not read")
        size = (model.lower(), spice_number(values["w"]), spice_number(values["l"]))
        sizes.append((name.lower(), *size) if named else size)
    return sizes


def sampled_capacitors(block, named=False):
    """Cs1 (the MIMs on each top plate) and Cc (the MIMs from each summing node to its
    first-stage gate), p side first, with the p-side gate net; named as sizes_between."""
    summing = summing_nodes(block, OUTPUTS)
    gates = gate_nets(block, summing, OUTPUTS)
    plates = top_plates(block, summing)
    sampling = [sizes_between(block, plate, named=named) for plate in plates]
    autozero = [sizes_between(block, node, gate, named=named)
                for node, gate in zip(summing, gates)]
    for label, sides in (("Cs1", sampling), ("Cc", autozero)):
        if not sides[0] or len(sides[0]) != len(sides[1]):
            raise KtcError(f"{label} has {len(sides[0])} p and {len(sides[1])} n units")
    return sampling, autozero, gates[0]


def gate_devices(block, node):
    """MOS instances whose gate is node, nodes in lower case."""
    return [(name.lower(), nodes, model, parameter_map(parameters))
            for name, nodes, model, parameters in devices(block)
            if is_mos(nodes, model) and nodes[1] == node]


def deck(header, capacitors, gate_lines, vdd):
    """Measure a copy of each p-side Cs1 and Cc capacitor, named x and its name in the
    block, and the diode-connected first stage's gate node."""
    lines = ["* kT/C capacitances", f".include {header}"]
    for index, (name, model, width, length) in enumerate(capacitors):
        lines.append(f"vm{index} m{index} 0 dc 0 ac 1")
        lines.append(f"x{name} m{index} 0 {model} w={width} l={length}")
    lines.append("vsupply vdd 0 {}".format(vdd))
    lines.append("vgate g 0 dc {} ac 1".format(vdd / 2))
    lines.extend(gate_lines)
    lines += [".control", "set num_threads=1", "op",
              f"ac lin 1 {PROBE_HZ} {PROBE_HZ}"]
    for index in range(len(capacitors)):
        lines.append(f"let c{index} = -imag(i(vm{index}))/(2*pi*{PROBE_HZ})")
        lines.append(f'echo "mim{index} = $&c{index}"')
    lines += [f"let cg = -imag(i(vgate))/(2*pi*{PROBE_HZ})", 'echo "gate = $&cg"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_connected(stage):
    """Stage-1 devices with drain tied to gate, at the trip point that vgate sets."""
    lines = []
    rail = {"vdda": "vdd", "vssa": "0"}
    for name, nodes, model, parameters in stage:
        drain, gate, source, bulk = nodes
        # An extracted netlist may name the rail as the drain
        if drain in rail and source not in rail:
            drain, source = source, drain
        source = rail.get(source, source)
        bulk = rail.get(bulk, bulk)
        if source not in ("vdd", "0") or bulk not in ("vdd", "0"):
            raise KtcError(f"{name} does not sit on a rail")
        settings = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"x{name} g g {source} {bulk} {model} {settings}")
    return lines


def run(header, netlist_path, folder, vdd, same_die=False):
    """Cs1, Cc and the gate capacitance of the p side. With same_die, the copies take the
    draws of the sample's die, which the model bench has drawn in folder."""
    block = flatten(read_subcircuits(netlist_path, ("integ1",)), "integ1")

    # Find the sampling, auto-zero and gate capacitances
    sampling, autozero, gate_node = sampled_capacitors(block, named=True)
    stage = gate_devices(block, gate_node)
    print(f"ktc: {len(sampling[0])} Cs1 and {len(autozero[0])} Cc units a side, "
          f"{len(stage)} devices on {gate_node}", file=sys.stderr)

    # Simulate them at the corner
    capacitors = sampling[0] + autozero[0]
    text = deck(header, capacitors, diode_connected(stage), vdd)
    if same_die:
        copied = {name for name, *_ in capacitors} | {name for name, *_ in stage}
        try:
            text = die.on_die(folder, text, {"integ1": "x"}, devices=copied, flat=True)
        except die.DieError as error:
            raise KtcError(str(error)) from error
    path = os.path.join(folder, "ktc.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ktc.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KtcError(f"ngspice exited with {result.returncode}, see ktc.log")
    if re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE):
        raise KtcError("ngspice reported an error, see ktc.log")
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    try:
        farads = [float(values[f"mim{index}"]) for index in range(len(capacitors))]
        gate = float(values["gate"])
    except (KeyError, ValueError) as error:
        raise KtcError("ngspice did not print every capacitance, see ktc.log") from error
    if min(farads) <= 0 or gate <= 0:
        raise KtcError("a capacitance is not positive")

    cs1 = sum(farads[:len(sampling[0])])
    cc = sum(farads[len(sampling[0]):])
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
