# One mismatch draw for every block deck of a sample

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from netlist import NetlistError, logical_lines, read_subcircuits, split_instance  # noqa: E402

# ngspice hands out the draws of AGAUSS in the order in which it expands the devices of a
# deck, so a device takes another value in every deck that holds other devices before it.
# Each deck therefore alters its devices to the values of one die deck, which instantiates
# the blocks once.
BLOCKS = ("integ1", "integ2", "sar")
DRAWS_FILE = "die.txt"
DECK = "die"
# echo prints a probe with six digits
PROBE_TOLERANCE = 1e-5


class DieError(Exception):
    pass


def drawn_elements(model):
    """(inner element, parameter) of a kit device that carry its mismatch draw."""
    model = model.lower()
    if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        return [(f"m{model}", "delvto")]
    if re.fullmatch(r"sky130_fd_pr__cap_mim_m3_[12]", model):
        return [("c1", "capacitance")]
    if re.fullmatch(r"sky130_fd_pr__res_x?high_po", model):
        return [("rhead", "resistance"), ("rbody", "resistance")]
    if re.fullmatch(r"sky130_fd_pr__res_x?high_po_\d+p\d+", model):
        return [("x0.rhead", "resistance"), ("x0.rbody", "resistance")]
    raise DieError(f"no rule for the mismatch of {model}")


def block_devices(blocks, name, path=""):
    """(device path inside the block, model) of every kit device, in netlist order."""
    found = []
    for line in blocks[name]["lines"]:
        if line[0].lower() != "x":
            continue
        element, nodes, model, parameters = split_instance(line)
        element = element.lower()
        if model.lower() in blocks:
            found += block_devices(blocks, model.lower(), f"{path}{element}.")
        else:
            found.append((f"{path}{element}", model.lower()))
    return found


def element_path(prefix, device, inner, parameter):
    """The @-expression of one drawn quantity; prefix is the instance path, with its dot."""
    letter = inner.split(".")[-1][0]
    return f"@{letter}.{prefix}{device}.{inner}[{parameter}]"


def entries(blocks, name):
    """(device, inner element, parameter) of every drawn quantity of a block."""
    return [(device, inner, parameter) for device, model in block_devices(blocks, name)
            for inner, parameter in drawn_elements(model)]


# Die deck

def die_deck(header, netlist, blocks):
    lines = ["* One draw of the die", f".include {header}", f".include {netlist}", ""]
    for index, name in enumerate(BLOCKS):
        ports = " ".join(["0"] * len(blocks[name]["ports"]))
        lines.append(f"xdie{index} {ports} {name}")
    lines += ["", ".control", "set num_threads=1"]
    for index, name in enumerate(BLOCKS):
        for device, inner, parameter in entries(blocks, name):
            lines.append(f"print {element_path(f'xdie{index}.', device, inner, parameter)}")
    lines += ["* The deck runs no analysis, and batch mode would call that an error", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def draw(folder, header, netlist):
    """Run the die deck, write the draws file and return the seconds of one core."""
    blocks = read_subcircuits(netlist, BLOCKS)
    path = os.path.join(folder, f"{DECK}.sp")
    with open(path, "w") as handle:
        handle.write(die_deck(header, netlist, blocks))
    started = os.times()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    finished = os.times()
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{DECK}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise DieError(f"ngspice failed on {DECK}, see {DECK}.log")
    printed = dict(re.findall(r"^(@\S+) = (\S+)$", result.stdout, re.M))

    rows = []
    for index, name in enumerate(BLOCKS):
        for device, inner, parameter in entries(blocks, name):
            key = element_path(f"xdie{index}.", device, inner, parameter)
            if key not in printed:
                raise DieError(f"the die deck printed no {key}")
            value = float(printed[key])
            if not math.isfinite(value) or (parameter != "delvto" and value <= 0):
                raise DieError(f"{key} is {value}")
            rows.append(f"{name} {device} {inner} {parameter} {value:.10e}")
    with open(os.path.join(folder, DRAWS_FILE), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return (finished.children_user - started.children_user
            + finished.children_system - started.children_system)


def read_draws(folder):
    """{block: [(device, inner, parameter, value)]} of the sample's die."""
    path = os.path.join(folder, DRAWS_FILE)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DieError(f"no draws of the die in {folder}: {error.strerror}") from error
    draws = {name: [] for name in BLOCKS}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5 or fields[0] not in draws:
            raise DieError(f"{path}:{number}: cannot read '{line[:60]}'")
        try:
            value = float(fields[4])
        except ValueError as error:
            raise DieError(f"{path}:{number}: {fields[4]} is not a number") from error
        draws[fields[0]].append((fields[1], fields[2], fields[3], value))
    return draws


# Decks on the die

def instances_in(deck):
    """{block: instance path} of the blocks of the die placed at the deck's top level."""
    found = {}
    for line in logical_lines(deck):
        if not line[:1].lower() == "x":
            continue
        try:
            element, nodes, model, parameters = split_instance(line)
        except NetlistError:
            continue
        if model.lower() in BLOCKS:
            if model.lower() in found:
                raise DieError(f"the deck places {model} twice")
            found[model.lower()] = element.lower() + "."
    return found


def flat_name(device):
    """The name that the flattening of the netlist reader gives a device path: xra.xn1
    becomes xxra_xn1."""
    parts = device.split(".")
    if len(parts) == 1:
        return device
    return parts[-1][0] + "_".join(parts[:-1]) + "_" + parts[-1]


def capacitances(folder, block):
    """{device: farad} of every MIM of a block of the die, by its flattened name."""
    return {flat_name(device): value for device, inner, parameter, value
            in read_draws(folder)[block] if parameter == "capacitance"}


def probes(rows):
    """The first capacitor and the first transistor of a block, for the check."""
    chosen = []
    for parameter in ("capacitance", "delvto"):
        chosen += [row for row in rows if row[2] == parameter][:1]
    return chosen


def die_lines(draws, instances, devices=None, flat=False):
    """Control lines that set every drawn quantity of the given blocks to the die's value.
    instances maps a block to the path of its instance in the deck (with its dot). With
    devices, only those device paths of the block are in the deck; with flat, the deck holds
    the block flattened."""
    lines = []
    for name, prefix in instances.items():
        rows = [(flat_name(device) if flat else device, inner, parameter, value)
                for device, inner, parameter, value in draws[name]]
        rows = [row for row in rows if devices is None or row[0] in devices]
        if not rows:
            raise DieError(f"no drawn device of {name} is in the deck")
        checked = probes(rows)
        for number, (device, inner, parameter, value) in enumerate(checked):
            lines.append(f"let die_own{name}{number} = "
                         f"{element_path(prefix, device, inner, parameter)}")
        lines += [f"alter {element_path(prefix, device, inner, parameter)} = {value:.10e}"
                  for device, inner, parameter, value in rows]
        for number, (device, inner, parameter, value) in enumerate(checked):
            lines += [f"let die_set{name}{number} = "
                      f"{element_path(prefix, device, inner, parameter)}",
                      f'echo "die_probe {name} {device} {parameter} '
                      f'$&die_own{name}{number} $&die_set{name}{number}"']
    return lines


def on_die(folder, deck, instances=None, devices=None, flat=False):
    """The deck with the sample's die: its alter lines follow the first control line that
    sets the thread count, before any analysis."""
    draws = read_draws(folder)
    instances = instances if instances is not None else instances_in(deck)
    if not instances:
        raise DieError("the deck places no block of the die")
    lines = deck.split("\n")
    marks = [index for index, line in enumerate(lines) if line.strip() == "set num_threads=1"]
    if not marks:
        raise DieError("the deck has no 'set num_threads=1' to follow")
    lines[marks[0] + 1:marks[0] + 1] = die_lines(draws, instances, devices, flat)
    return "\n".join(lines)


# Check

PROBE = re.compile(r"^die_probe (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)


def check(folder, decks):
    """For each deck, the probe devices' own draw and the value it ran with, beside the
    die's. Every deck must run with the die's value."""
    draws = read_draws(folder)
    table = []
    for deck in decks:
        path = os.path.join(folder, f"{deck}.log")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise DieError(f"cannot read {path}: {error.strerror}") from error
        found = PROBE.findall(text)
        if not found:
            raise DieError(f"{deck} printed no probe of the die")
        for name, device, parameter, own, used in found:
            value = [row[3] for row in draws.get(name, ())
                     if device in (row[0], flat_name(row[0])) and row[2] == parameter]
            if len(value) != 1:
                raise DieError(f"{deck} probed {name} {device}, which the die does not hold")
            try:
                own, used = float(own), float(used)
            except ValueError as error:
                raise DieError(f"{deck} printed a probe that is not a number") from error
            if abs(used - value[0]) > PROBE_TOLERANCE * abs(value[0]) + 1e-18:
                raise DieError(f"{deck} ran {name} {device} {parameter} at {used:.6e}, "
                               f"the die holds {value[0]:.6e}")
            table.append((deck, name, device, parameter, own, used))
    return table
