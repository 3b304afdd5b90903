"""SPICE subcircuits flattened into their MOSFETs."""

import re
from dataclasses import dataclass

from .records import MeasureError

KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


@dataclass(frozen=True)
class Mosfet:
    """One kit MOSFET with its full instance path and its terminal nets."""

    path: str
    model: str
    cell: str
    name: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def probe(self):
        """The ngspice name of the transistor inside the kit's subcircuit."""
        return f"m.{self.path}.m{self.model}"

    @property
    def is_pmos(self):
        return "__pfet" in self.model


def logical_lines(text):
    """Lines with comments dropped and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw.strip()[:60]!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def instance_nodes(fields):
    """Nodes and subcircuit name of an x line, parameters dropped."""
    words = [field for field in fields[1:] if "=" not in field]
    if len(words) < 2:
        raise MeasureError(f"instance {fields[0]} has no subcircuit")
    return words[:-1], words[-1]


def parse_subcircuits(text):
    """Every .subckt of the text as name -> (ports, [(instance, nodes, subcircuit)])."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {fields[1]} opens inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif keyword.startswith(".ends"):
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes, name = instance_nodes(fields)
            subcircuits[current][1].append((keyword, nodes, name))
    if current is not None:
        raise MeasureError(f".subckt {current} is never closed")
    return subcircuits


def flatten(subcircuits, cell, path, nets):
    """MOSFETs below one instance of cell, whose ports connect to nets."""
    if cell not in subcircuits:
        raise MeasureError(f"no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{path}: {cell} has {len(ports)} ports, {len(nets)} given")
    mapping = dict(zip(ports, nets))

    def net(local):
        if local in mapping:
            return mapping[local]
        if local in ("0", "gnd"):
            return "0"
        return f"{path}.{local}"

    devices = []
    for instance, nodes, child in instances:
        inner = f"{path}.{instance}"
        if KIT_MOSFET.match(child):
            if len(nodes) != 4:
                raise MeasureError(f"{inner}: a MOSFET needs four nodes, not {len(nodes)}")
            drain, gate, source, body = (net(node) for node in nodes)
            devices.append(Mosfet(inner, child, cell, instance, drain, gate, source, body))
        elif child in subcircuits:
            devices += flatten(subcircuits, child, inner, [net(node) for node in nodes])
        elif not child.startswith("sky130_fd_"):
            raise MeasureError(f"{inner}: no subcircuit {child}")
    return devices
