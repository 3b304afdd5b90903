"""SPICE subcircuits flattened into their MOSFETs."""

import re
from dataclasses import dataclass
from pathlib import Path

from .records import MeasureError

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
PASSIVE_MODEL = re.compile(r"^sky130_fd_pr__(cap|res|ind|diode|npn|pnp)_")
GROUNDS = {"0", "gnd"}

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class Mosfet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def probe(self):
        """The ngspice name of the transistor inside the kit's subcircuit."""
        return f"m.{self.name}.m{self.model}"


def logical_lines(text):
    """Netlist lines in lower case, continuations joined, comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {stripped[:40]!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def instance_nodes(tokens):
    """Nodes and model of an x line, parameters dropped."""
    fields = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(fields) < 2:
        raise MeasureError(f"instance {tokens[0]} has no nodes")
    return fields[:-1], fields[-1]


def read_subcircuits(paths):
    """Every .subckt of the given SPICE files, by name."""
    library = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text()):
            tokens = line.split()
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}: .subckt {tokens[1]} inside {current[0]}")
                ports = tuple(token for token in tokens[2:] if "=" not in token and token != "params:")
                current = (tokens[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                if current[0] in library:
                    raise MeasureError(f"{path}: subcircuit {current[0]} defined twice")
                library[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
                current = None
            elif current is not None and keyword[0] in "xm":
                current[2].append(tokens)
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current[0]} has no .ends")
    return library


def flatten(library, cell, prefix, nets):
    """Every MOSFET under an instance of cell, with its nodes named as the simulator names them."""
    if cell not in library:
        raise MeasureError(f"no subcircuit {cell}")
    subcircuit = library[cell]
    if len(nets) != len(subcircuit.ports):
        raise MeasureError(f"{prefix}: {len(nets)} nets for the {len(subcircuit.ports)} ports of {cell}")
    mapping = dict(zip(subcircuit.ports, nets))

    def net(node):
        if node in GROUNDS:
            return "0"
        return mapping.get(node, f"{prefix}.{node}")

    devices = []
    for tokens in subcircuit.instances:
        name = f"{prefix}.{tokens[0]}"
        if tokens[0][0] == "m":
            nodes, model = tokens[1:5], tokens[5]
        else:
            nodes, model = instance_nodes(tokens)

        # Descend into the project's own cells
        if model in library:
            devices += flatten(library, model, name, [net(node) for node in nodes])
        elif MOSFET_MODEL.match(model) or tokens[0][0] == "m":
            if len(nodes) != 4:
                raise MeasureError(f"{name}: {len(nodes)} nodes, a MOSFET has 4")
            devices.append(Mosfet(name, model, *[net(node) for node in nodes]))
        elif not PASSIVE_MODEL.match(model):
            raise MeasureError(f"{name}: cell {model} is neither the project's nor a kit device")
    return devices


def find_instance(paths, name):
    """Nets and cell of a top-level x line in the bench files."""
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            tokens = line.split()
            if tokens[0] == name.lower():
                return instance_nodes(tokens)
    raise MeasureError(f"no instance {name} in {', '.join(str(path) for path in paths)}")
