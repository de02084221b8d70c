# SPICE netlist reading for the command benches

import os
import re


class NetlistError(Exception):
    pass


def command_environment():
    """Header, netlist, run folder and supply that sign-off gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise NetlistError(f"environment incomplete: {error}") from error


def logical_lines(text):
    """Element lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each subcircuit name to its header, ports and element lines."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            blocks[current] = {"header": line,
                               "ports": [w.lower() for w in words[2:] if "=" not in w],
                               "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            blocks[current]["lines"].append(line)
    return blocks


def read_subcircuits(path, needed):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    blocks = subcircuits(text)
    for name in needed:
        if name not in blocks:
            raise NetlistError(f"the netlist has no subcircuit {name}")
    return blocks


def split_instance(line):
    """Name, nodes, model and parameter words of an X line, case kept."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    return words[0], positional[:-1], positional[-1], parameters


def auto_zero_gates(block):
    """Map each summing-node port to the net on the far plate of its auto-zero capacitor."""
    summing = block["ports"][:2]
    gates = {}
    for line in block["lines"]:
        name, nodes, model, parameters = split_instance(line)
        if name.lower().startswith("xcc") and "mim" in model:
            lowered = [node.lower() for node in nodes]
            for port in summing:
                if port in lowered:
                    gates[port] = [node for node in lowered if node != port][0]
    if sorted(gates) != sorted(summing):
        raise NetlistError("the ring amplifier has no auto-zero capacitor on each summing node")
    return gates


def join_instance(name, nodes, model, parameters):
    return " ".join([name] + nodes + [model] + parameters)


def parameter_map(parameters):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in parameters}


def is_mos(nodes, model):
    return "fet" in model.lower() and len(nodes) == 4


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[a-zA-Z]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text}")
    return float(match.group(1)) * scale[suffix]
