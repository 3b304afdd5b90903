"""Terminal voltages of every MOSFET."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import find_instance, flatten, read_subcircuits
from .records import MeasureError

PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    pair: tuple
    time: float
    nets: tuple


def record_nets(devices):
    """Nets that the record must hold."""
    return sorted({getattr(device, terminal) for device in devices
                   for terminal in ("drain", "gate", "source", "body")} - {"0"})


def check_record(devices, vectors):
    """Fail on any net of a device that the record lacks, naming them all."""
    missing = [net for net in record_nets(devices) if f"v({net})" not in vectors]
    if missing:
        shown = ", ".join(missing[:20]) + (f" and {len(missing) - 20} more" if len(missing) > 20 else "")
        raise MeasureError(f"{len(missing)} device nets missing from the record: {shown}")


def worst_terminal_voltage(devices, time, vectors, start=0.0):
    """Largest |VGS|, |VGD| or |VDS| over the devices from start on."""
    if not devices:
        raise MeasureError("no MOSFET to judge")
    check_record(devices, vectors)
    time = np.asarray(time, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"record ends before {start:g} s")

    def voltage(net):
        if net == "0":
            return np.zeros(np.count_nonzero(window))
        return np.asarray(vectors[f"v({net})"], dtype=float)[window]

    worst = None
    for device in devices:
        for first, second in PAIRS:
            nets = (getattr(device, first), getattr(device, second))
            difference = np.abs(voltage(nets[0]) - voltage(nets[1]))
            if not np.all(np.isfinite(difference)):
                raise MeasureError(f"{device.name}: record holds nan or inf")
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                worst = Worst(float(difference[index]), device.name, (first, second), float(time[window][index]), nets)
    return worst


def device_peaks(devices, time, vectors, start=0.0):
    """Largest |VGS|, |VGD| and |VDS| of each device, in the order given."""
    check_record(devices, vectors)
    window = np.asarray(time, dtype=float) >= start
    peaks = []
    for device in devices:
        levels = {}
        for terminal in ("drain", "gate", "source", "body"):
            net = getattr(device, terminal)
            levels[terminal] = 0.0 if net == "0" else np.asarray(vectors[f"v({net})"], dtype=float)[window]
        row = [float(np.max(np.abs(levels[first] - levels[second]))) for first, second in PAIRS]
        peaks.append((device.name, row))
    return peaks


def front_end_devices(root):
    """Every MOSFET of the bench fixture's front end, flattened from the project's netlists."""
    root = Path(root)
    library = read_subcircuits(sorted((root / "spice").glob("*.spice")))
    nets, cell = find_instance([root / "benches" / "include" / "fixture.spice"], "xdut")
    return cell, flatten(library, cell, "xdut", nets)


def save_lines(devices, per_line=8):
    """ngspice save commands for every net that the devices touch."""
    nets = [f"v({net})" for net in record_nets(devices)]
    return [f"save {' '.join(nets[index:index + per_line])}" for index in range(0, len(nets), per_line)]


def main():
    cell, devices = front_end_devices(Path(__file__).resolve().parent.parent)
    print(f"* Nets of the {len(devices)} MOSFETs in {cell}, written by python3 -m measure.stress")
    for line in save_lines(devices):
        print(line)


if __name__ == "__main__":
    main()
