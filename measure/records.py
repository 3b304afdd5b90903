"""Simulator records."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A record that cannot give a figure."""


def read_wrdata(path, names, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (first column) and a dict of the named vectors. A vector
    whose name appears twice in a row is complex (AC data).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty record")

    # Parse the header
    header = lines[0].split()
    if len(header) < 2:
        raise MeasureError(f"{path}: no header")
    try:
        float(header[0])
        raise MeasureError(f"{path}: header is numeric, wr_vecnames was not set")
    except ValueError:
        pass

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: record holds nan or inf")

    # Check the scale
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale {header[0]} does not increase")

    # Gather the vectors
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    for name in names:
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
    return scale, vectors


def print_figures(figures):
    """Print figures as the benches' name = value lines; a list prints one line a value."""
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if value is None or not np.isfinite(value):
                raise MeasureError(f"figure {name} has no value")
            print(f"{name} = {value:.6g}")


def read_raw(path, min_rows=2):
    """Read a real ngspice binary raw file. Returns the scale and a dict of every vector by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")

    # Parse the header
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: garbled variable line {line.strip()[:60]!r}")
            names.append(parts[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex raw files are not read here")
    if count != len(names) or count < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    # Read the values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
    if points < min_rows:
        raise MeasureError(f"{path}: {points} points, at least {min_rows} needed")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: record holds nan or inf")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale {names[0]} does not increase")
    return scale, {name: table[:, column] for column, name in enumerate(names) if column > 0}
