"""Running the Verilator model."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import mixing, post, spectra, timing
from .records import MeasureError, read_wrdata
from .sample_delay import SAMPLE_DELAY_S

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "channel_model.sv", ROOT / "model" / "currentmixsplit_model.sv"]
TOP = "currentmixsplit_model"
FULL_SCALE_PEAK_V = post.FULL_SCALE_PEAK_V
FRONTEND_HZ = 59.375e6
FRONTEND_STOP_S = 372e-9

# Tone pairs on a 2.5 MHz grid: 80 samples per channel (400 ns) hold 10 and 190 MHz
# exactly, and 50, 100 and 150 MHz are left out because a tone or its third harmonic falls
# on its own image there.
TONE_STEP_HZ = 2.5e6
TONE_COUNT = 80
TONE_BINS = [k for k in range(4, 77) if k not in (20, 40, 60)]
TONE_STOP_S = post.RECORD_START_S + 2 * post.PERIOD_S + TONE_COUNT * post.PERIOD_S


def build(folder):
    """Verilate the model into folder and return the executable."""
    folder = Path(folder)
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on the PATH")
    for source in SOURCES:
        if not source.is_file():
            raise MeasureError(f"{source}: no such model source")
    work = folder / "model_build"
    command = ["verilator", "--binary", "--timing", "-O2", "--top-module", TOP, "-Mdir", str(work), "-o", "model"]
    result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    executable = work / "model"
    if result.returncode != 0 or not executable.is_file():
        raise MeasureError(f"verilator failed, see {folder / 'model_build.log'}")
    return executable


def write_parameters(path, parameters):
    """Write the model's parameter file, one name and value a line."""
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.15e}")
    Path(path).write_text("\n".join(lines) + "\n")


NORMAL = 0
THROUGH = (1, 2)


def tone_parameters(tones, mode=NORMAL):
    """Parameters for input tones given as (frequency, peak, phase) triples, and the mode."""
    result = {"tone_count": len(tones), "mode": mode}
    for index, (frequency, peak, phase) in enumerate(tones):
        result.update({f"tone{index}_hz": frequency, f"tone{index}_peak_v": peak, f"tone{index}_phase_rad": phase})
    return result


def run(executable, parameters, tones, stop_s, folder, name, mode=NORMAL):
    """Run the model once; returns the path of its record, a wrdata-style table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / f"{name}.parameters"
    record = folder / name
    record.unlink(missing_ok=True)
    write_parameters(parameter_path, {**parameters, **tone_parameters(tones, mode), "stop_s": stop_s})
    result = subprocess.run([str(executable), f"+parameters={parameter_path}", f"+record={record}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not record.is_file():
        message = (result.stdout + result.stderr).strip().splitlines()
        raise MeasureError(f"model run {name} failed: {message[-1] if message else 'no output'}")
    return record


def sine_source(frequency, peak):
    """A tone of the benches' sources: peak sin(2 pi f t), differential."""
    return (frequency, peak, 0.0)


def frontend_image(executable, parameters, folder):
    """Image and gain of the model at 59.375 MHz, measured by the frontend bench's own code."""
    folder = Path(folder)
    run(executable, parameters, [sine_source(FRONTEND_HZ, FULL_SCALE_PEAK_V)], FRONTEND_STOP_S, folder, "frontend.dat")
    return post.frontend(folder)


def channel_records(record, count):
    """Each channel's samples a fixed delay after its own commutation, as post.interleaved takes them."""
    time, vectors, lo_q, lo_qb = read_clocked(record)
    instants0 = timing.sampling_instants(time, lo_q, lo_qb, SAMPLE_DELAY_S, count, post.RECORD_START_S, post.PERIOD_S)
    instants1 = timing.sampling_instants(time, lo_qb, lo_q, SAMPLE_DELAY_S, count, instants0[0] - SAMPLE_DELAY_S,
                                         post.PERIOD_S)
    post.check_half_period(instants0, instants1)
    return [timing.sample_at(time, post.differential(vectors, channel), instants)
            for channel, instants in ((0, instants0), (1, instants1))]


def read_clocked(record):
    time, vectors = read_wrdata(record, post.LO_NAMES + post.OUTPUT_NAMES, min_rows=1000)
    return time, vectors, vectors[post.LO_NAMES[0]], vectors[post.LO_NAMES[1]]


def tone_runs(executable, parameters, folder, bins=TONE_BINS, peak=FULL_SCALE_PEAK_V):
    """Channel records for one tone at each bin of the 2.5 MHz grid; maps bin to (channel0, channel1)."""
    result = {}
    for frequency_bin in bins:
        frequency = frequency_bin * TONE_STEP_HZ
        record = run(executable, parameters, [sine_source(frequency, peak)], TONE_STOP_S, folder,
                     f"tone_{frequency_bin:02d}.dat")
        result[frequency_bin] = channel_records(record, TONE_COUNT)
    return result


def tone_records(runs):
    """Direct and alias phasors of every tone pair, in the calibration's record form."""
    from calibration import fir

    pairs = sorted(k for k in runs if k < TONE_COUNT // 2 and TONE_COUNT - k in runs)
    if not pairs:
        raise MeasureError("no tone pair among the model runs")
    direct = np.array([[spectra.phasor(runs[k][channel], k) for k in pairs] for channel in (0, 1)])
    alias = np.array([[spectra.phasor(runs[TONE_COUNT - k][channel], k) for k in pairs] for channel in (0, 1)])
    return fir.ToneRecords(np.array(pairs) * TONE_STEP_HZ, direct, alias)


def merged_images(runs, coefficients=None):
    """Image of every tone run in the merged record, channel 1 through the FIR when given."""
    from calibration import fir

    images = {}
    for frequency_bin, (channel0, channel1) in sorted(runs.items()):
        merged = fir.apply_fir(channel0, channel1, coefficients)
        images[frequency_bin * TONE_STEP_HZ] = mixing.image_dbc(merged, frequency_bin)
    return images


def calibrate(runs):
    """Fit the FIR to the model's tone pairs; returns the taps and the images before and after."""
    from calibration import fir

    try:
        records = tone_records(runs)
        coefficients = fir.fit_fir(records.frequencies, fir.alias_target(records))
    except fir.CalibrationError as error:
        raise MeasureError(f"calibration failed: {error}") from None
    return records, coefficients, merged_images(runs), merged_images(runs, coefficients)
