# SPICE netlist reading for the command benches

import os
import re


class NetlistError(Exception):
    pass


MIM = re.compile(r"cap_mim_m3_[12]$")
# Letters of the two-terminal elements that a flattened subcircuit may hold besides X lines
TWO_TERMINAL = "rcld"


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
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line[:60]}")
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
    if len(positional) < 2:
        raise NetlistError(f"cannot read the instance {line[:60]}")
    return words[0], positional[:-1], positional[-1], parameters


def join_instance(name, nodes, model, parameters):
    return " ".join([name] + nodes + [model] + parameters)


def parameter_map(parameters):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in parameters}


def is_mos(nodes, model):
    return "fet" in model.lower() and len(nodes) == 4


def is_mim(nodes, model):
    return bool(MIM.search(model.lower())) and len(nodes) == 2


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[a-zA-Z]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text}")
    try:
        return float(match.group(1)) * scale[suffix]
    except ValueError as error:
        raise NetlistError(f"cannot read the value {text}") from error


# Flattening

def flatten(blocks, name):
    """The block as one subcircuit without hierarchy, in the shape of an extracted netlist:
    an inner net of instance xra is xra_gp, and an inner device keeps its letter (Xxra_XN1p)."""
    if name not in blocks:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    top = blocks[name]
    lines = []
    _expand(blocks, top, {port: port for port in top["ports"]}, "", lines, [name])
    return {"header": top["header"], "ports": list(top["ports"]), "lines": lines}


def _expand(blocks, block, nets, prefix, lines, path):
    def net(node):
        lowered = node.lower()
        if lowered in nets:
            return nets[lowered]
        if lowered in ("0", "gnd") or not prefix:
            return node
        return prefix + node

    for line in block["lines"]:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            element, nodes, model, parameters = split_instance(line)
            child = model.lower()
            if child in blocks:
                if child in path:
                    raise NetlistError(f"subcircuit {child} instantiates itself")
                if parameters:
                    raise NetlistError(f"{element} passes parameters to {model}")
                ports = blocks[child]["ports"]
                if len(nodes) != len(ports):
                    raise NetlistError(f"{element} has {len(nodes)} nodes, {model} has "
                                       f"{len(ports)} ports")
                inner = {port: net(node) for port, node in zip(ports, nodes)}
                _expand(blocks, blocks[child], inner, prefix + element.lower() + "_", lines,
                        path + [child])
                continue
            lines.append(join_instance(_renamed(element, prefix), [net(n) for n in nodes],
                                       model, parameters))
        elif letter in TWO_TERMINAL:
            if len(words) < 4:
                raise NetlistError(f"cannot read the element {line[:60]}")
            lines.append(" ".join([_renamed(words[0], prefix), net(words[1]), net(words[2])]
                                  + words[3:]))
        elif prefix:
            raise NetlistError(f"cannot flatten the element {line[:60]}")
        else:
            lines.append(line)


def _renamed(element, prefix):
    return element[0] + prefix + element if prefix else element


def devices(block):
    """(name, nodes, model, parameters) of every X line, nodes in lower case."""
    found = []
    for line in block["lines"]:
        if line[0].lower() != "x":
            continue
        name, nodes, model, parameters = split_instance(line)
        found.append((name, [node.lower() for node in nodes], model, parameters))
    return found


def mims(block):
    """(name, first plate, second plate, model, parameters) of every MIM capacitor."""
    return [(name, nodes[0], nodes[1], model, parameters)
            for name, nodes, model, parameters in devices(block) if is_mim(nodes, model)]


# Nets of an integrator, found by how they connect

def far_plates(block, net, exclude=()):
    """Nets on the other plate of the MIMs on net, less the excluded ones."""
    found = set()
    for name, first, second, model, parameters in mims(block):
        if first == net and second not in exclude:
            found.add(second)
        elif second == net and first not in exclude:
            found.add(first)
    return found


def _one(found, what):
    if len(found) != 1:
        listed = ", ".join(sorted(found)) or "none"
        raise NetlistError(f"{what}: expected one net, found {listed}")
    return found.pop()


def summing_nodes(block, outputs):
    """For each output port, the inner net on the far plate of its integrating capacitor."""
    ports = set(block["ports"])
    for output in outputs:
        if output not in ports:
            raise NetlistError(f"{block['header'].split()[1]} has no port {output}")
    return [_one(far_plates(block, output, ports), f"summing node of {output}")
            for output in outputs]


def _require_gate(block, net, plate):
    if not any(is_mos(nodes, model) and nodes[1] == net for _, nodes, model, _ in devices(block)):
        raise NetlistError(f"no MOS gate sits on {net}, the far plate of {plate}")


def gate_nets(block, summing, outputs):
    """For each summing node, the far plate of its auto-zero capacitor, where a MOS gate sits."""
    excluded = set(block["ports"]) | set(outputs) | set(summing)
    gates = []
    for node in summing:
        gate = _one(far_plates(block, node, excluded), f"auto-zero capacitor on {node}")
        _require_gate(block, gate, node)
        gates.append(gate)
    return gates


def coupled_gates(block, gates):
    """For each first-stage gate net, the second-stage gate net: the far plate of the coupling
    capacitor on the first stage's output, where a MOS gate sits."""
    ports = set(block["ports"])
    found = []
    for gate in gates:
        outputs = {node for _, nodes, model, _ in devices(block)
                   if is_mos(nodes, model) and nodes[1] == gate
                   for node in (nodes[0], nodes[2]) if node not in ports and node != gate}
        output = _one(outputs, f"first-stage output on {gate}")
        coupled = _one(far_plates(block, output, ports | {gate}),
                       f"coupling capacitor on {output}")
        _require_gate(block, coupled, output)
        found.append(coupled)
    return found


def channel_neighbours(block, net):
    """Nets that a MOS channel joins to net, each with the gate nets that switch it."""
    found = {}
    for name, nodes, model, parameters in devices(block):
        if not is_mos(nodes, model):
            continue
        drain, gate, source, _ = nodes
        if drain == net and source != net:
            found.setdefault(source, set()).add(gate)
        elif source == net and drain != net:
            found.setdefault(drain, set()).add(gate)
    return found


def top_plates(block, summing):
    """For each summing node, the inner net that a switch joins to it: the sampling top plate."""
    excluded = set(block["ports"]) | set(summing)
    plates = []
    for node in summing:
        candidates = {far for far in channel_neighbours(block, node) if far not in excluded
                      and far_plates(block, far, excluded | {far})}
        plates.append(_one(candidates, f"switched top plate on {node}"))
    return plates


def amplifier_nets(block, gates, summing):
    """Nets reached from the gate nets through devices without crossing a port or a
    summing node: the inside of the ring amplifier."""
    boundary = set(block["ports"]) | set(summing) | {"0"}
    links = {}
    for name, nodes, model, parameters in devices(block):
        for node in nodes:
            links.setdefault(node, set()).update(nodes)
    inside = set()
    frontier = list(gates)
    while frontier:
        node = frontier.pop()
        if node in inside or node in boundary:
            continue
        inside.add(node)
        frontier.extend(links.get(node, ()))
    return inside

