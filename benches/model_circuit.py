"""Baycif ladder with probed copies"""

import re

import measure

FILTER = "baycif"
LOOPS = "baycif_loops"

# copies in each cell: output ports and weight, with the gates on xp and xn
COPY_PORTS = {
    "copy": {"": (("outp", "outn"), 1.0)},
    "halfcopy": {"": (("outp", "outn"), 0.5)},
    "integrator1": {"loss": (("lp", "ln"), 1.0), "half": (("hp", "hn"), 0.5)},
}


def joined_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise measure.MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Port lists and body lines of every subcircuit in a netlist, by lower-case name."""
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise measure.MeasureError(f"'{line}': nested or unnamed .subckt")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise measure.MeasureError(".ends outside a subcircuit")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise measure.MeasureError(f".subckt {current[0]} has no .ends")
    return found


def node_positions(words):
    """Indices of an element line's nodes: an instance's words up to its cell, two for R, C, V, I."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if words[0][0].lower() == "x":
        return plain[1:-1]
    return plain[1:3]


def net_names(filter_cell, loops_ports):
    """Names at the top of the model deck for the ports of the loops, as the filter closes them."""
    ports, body = filter_cell
    calls = [line.split() for line in body if line.split()[-1].lower() == LOOPS]
    if len(calls) != 1:
        raise measure.MeasureError(f"{len(calls)} instances of {LOOPS} in {FILTER}, one expected")
    nets = [word.lower() for word in calls[0][1:-1]]
    if len(nets) != len(loops_ports):
        raise measure.MeasureError(f"{FILTER} gives {len(nets)} nodes to {LOOPS}, which has {len(loops_ports)} ports")

    # a net of the filter's own ports keeps its name, and a net closed inside takes its first port's
    names = {}
    first = {}
    for port, net in zip(loops_ports, nets):
        if net in ports:
            names[port] = "0" if net == "vss" else net
        else:
            names[port] = first.setdefault(net, port)
    return names


def node_of(net):
    """Ladder node of an integrating or output net."""
    table = {"inp": (1, 1), "inn": (1, -1), "a2p": (2, 1), "a2n": (2, -1), "a3p": (3, 1), "a3n": (3, -1),
             "outp": ("out", 1), "outn": ("out", -1)}
    if net not in table:
        raise measure.MeasureError(f"net {net} is no integrating node or output")
    return table[net]


def copy_entry(name, gates, outputs, weight):
    """Source, destination and signed coefficient of a copy from its gate and output nets."""
    source, gate_sign = node_of(gates[0])
    if node_of(gates[1]) != (source, -gate_sign) or source == "out":
        raise measure.MeasureError(f"{name}: gates on {gates[0]} and {gates[1]} are no integrating pair")
    node, out_sign = node_of(outputs[0])
    if node_of(outputs[1]) != (node, -out_sign):
        raise measure.MeasureError(f"{name}: outputs on {outputs[0]} and {outputs[1]} are no pair")
    # a copy sinks current on the side of its higher gate, so a straight copy is a minus sign
    return source, node, -weight * gate_sign * out_sign


def write(text, cells):
    """The filter's ladder at the top level of a deck, every copy's output through a probe pair.

    text is spice/baycif.spice and cells maps a cell name to its port list. Returns the netlist
    and the copies: name to (source, node, coefficient, and the probes into the node's positive
    and negative nets, each carrying the copy's current into its net).
    """
    found = subcircuits(text)
    if FILTER not in found or LOOPS not in found:
        raise measure.MeasureError(f"no .subckt {FILTER} or {LOOPS}")
    loops_ports, body = found[LOOPS]
    names = net_names(found[FILTER], loops_ports)

    lines = ["* Baycif ladder with probed copies, written by benches/model_circuit.py from spice/baycif.spice"]
    copies = {}
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            raise measure.MeasureError(f"{LOOPS}: '{line}' is no element")
        for index in node_positions(words):
            net = words[index].lower()
            words[index] = names.get(net, net)
        cell = words[-1].lower() if words[0][0].lower() == "x" else ""
        nodes = node_positions(words)
        instance = words[0].lower()

        # probe each copy on its own output nets
        for role, (outputs, weight) in COPY_PORTS.get(cell, {}).items():
            ports = cells.get(cell)
            if ports is None or len(ports) != len(nodes):
                raise measure.MeasureError(f"{instance}: ports of {cell} unknown or of another count")
            name = f"{instance}_{role}" if role else instance
            gates = [words[nodes[ports.index(port)]].lower() for port in ("xp", "xn")]
            positions = [nodes[ports.index(port)] for port in outputs]
            nets = [words[index].lower() for index in positions]
            source, node, coefficient = copy_entry(name, gates, nets, weight)
            probes = {}
            for index, net in zip(positions, nets):
                probe = f"vk_{name}_{net}"
                words[index] = f"k_{name}_{net}"
                lines.append(f"{probe} k_{name}_{net} {net} dc 0")
                probes[node_of(net)[1]] = probe
            copies[name] = (source, node, coefficient, probes[1], probes[-1])
        lines.append(" ".join(words))
    if not copies:
        raise measure.MeasureError(f"{LOOPS} has no copies")
    return "\n".join(lines) + "\n", copies
