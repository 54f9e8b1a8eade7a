"""Baycif netlist reader"""

import dataclasses
import os
import re

import measure

MOS = re.compile(r"sky130_fd_pr__[np]fet\w*")


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class FlatDevice:
    path: str
    model: str
    nodes: list
    block: str


def is_mos(model):
    return bool(MOS.fullmatch(model))


def _lines(path, parents=()):
    """Whole lines of a file and the project files it includes, lower case, without comments."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: missing")
    with open(path) as handle:
        raw = handle.read().split("\n")
    joined = []
    for line in raw:
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise measure.MeasureError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    control = False
    for line in joined:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif match := re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I):
            name = os.path.expandvars(match.group(1))
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            # skip the kit and include loops
            if "/libs.tech/" in name or name in (*parents, path):
                continue
            yield from _lines(name, (*parents, path))
        else:
            yield line.lower()


def read(paths):
    """Subcircuits of one or more files, by lower-case name. The first definition of a name wins, as in ngspice."""
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    found = {}
    for path in paths:
        current = None
        for line in _lines(str(path)):
            words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word != "params:"]
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise measure.MeasureError(f"{path}: .subckt without a name")
                if current is not None:
                    raise measure.MeasureError(f"{path}: .subckt {words[1]} inside .subckt {current.name}")
                current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            elif words[0] == ".ends":
                if current is None:
                    raise measure.MeasureError(f"{path}: .ends outside a subcircuit")
                found.setdefault(current.name, current)
                current = None
            elif words[0].startswith("."):
                continue
            elif current is not None:
                plain = [word for word in words if "=" not in word]
                if plain[0][0] == "x":
                    if len(plain) < 3:
                        raise measure.MeasureError(f"{path}: '{line}' has no nodes")
                    current.elements.append(Element(plain[0], plain[1:-1], plain[-1]))
                else:
                    current.elements.append(Element(plain[0], plain[1:3], ""))
        if current is not None:
            raise measure.MeasureError(f"{path}: .subckt {current.name} has no .ends")
    return found


def subcircuit(subcircuits, name, where="netlist"):
    try:
        return subcircuits[name.lower()]
    except KeyError:
        raise measure.MeasureError(f"{where}: no .subckt {name}") from None


def flatten(subcircuits, name):
    """MOS devices under a cell, named by path, on nets named as in a flat extraction (x1/n is x1_n).

    block is the subcircuit that holds each device directly.
    """
    devices = []

    def walk(part, path, prefix, nets):
        for element in part.elements:
            if not element.model:
                continue
            mapped = [nets[node] if node in nets else node if node == "0" or not prefix else f"{prefix}_{node}"
                      for node in element.nodes]
            full = f"{path}.{element.name}" if path else element.name
            if is_mos(element.model):
                devices.append(FlatDevice(full, element.model, mapped, part.name))
            elif element.model in subcircuits:
                child = subcircuits[element.model]
                if len(child.ports) != len(element.nodes):
                    raise measure.MeasureError(f"{full}: {len(element.nodes)} nodes on "
                                               f"{element.model}, which has {len(child.ports)} ports")
                inner = f"{prefix}_{element.name}" if prefix else element.name
                walk(child, full, inner, dict(zip(child.ports, mapped)))

    top = subcircuit(subcircuits, name)
    walk(top, "", "", {port: port for port in top.ports})
    return devices
