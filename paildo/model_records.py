"""Long records of the loop model, fitted at one corner by the ripple bench: load sweep, spectrum, load steps.

`python3 -m paildo.model_records RECORD FIT_FOLDER` runs in FIT_FOLDER, which holds the bench's
model_parameters.txt and header.spice, and prints a Markdown table.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from paildo import measure, post, ripple_bench

SWEEP_LOADS_UA = (40, 100, 200, 300, 400)
STEPS_UA = ((100, 150), (100, 200), (100, 300), (100, 400), (40, 400))
SPECTRUM_US = 400.0       # from the start of the steady window
SPECTRUM_LOAD_UA = (40, 200, 400)
TONES = 3


# SPECTRUM

def tones(time, value, start, stop, count=TONES):
    """Strongest spectral lines of VALUE over [start, stop] on a uniform grid: (frequency Hz, amplitude V).

    A Hann window is used, and the amplitude is that of a sine that would give the same peak.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 64:
        raise measure.MeasurementError("spectrum window holds fewer than 64 samples")
    samples = value[inside]
    steps = np.diff(time[inside])
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise measure.MeasurementError("spectrum needs a uniform time grid")
    window = np.hanning(samples.size)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(samples.size, step)
    peaks = [index for index in range(1, spectrum.size - 1)
             if spectrum[index] >= spectrum[index - 1] and spectrum[index] > spectrum[index + 1]]
    peaks.sort(key=lambda index: spectrum[index], reverse=True)
    return [(float(frequency[index]), float(spectrum[index])) for index in peaks[:count]]


# RECORDS

def corner_vdd(folder):
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise measure.MeasurementError(f"{folder / 'header.spice'} sets no vdd")
    return float(match.group(1))


def load_sweep(binary, folder, parameters, vdd):
    rows = ["| Load (uA) | Mean error (mV) | Ripple (mV pp) |", "|---|---|---|"]
    for load in SWEEP_LOADS_UA:
        figures = ripple_bench.model_steady(binary, folder, parameters, vdd, load * 1e-6, name=f"sweep_{load}u.txt")
        rows.append(f"| {load} | {figures['vout_error_mv']:.3f} | {figures['ripple_pp_mv']:.3f} |")
    return rows


def spectrum(binary, folder, parameters, vdd):
    rows = ["| Load (uA) | Line 1 (MHz, mV) | Line 2 (MHz, mV) | Line 3 (MHz, mV) |", "|---|---|---|---|"]
    for load in SPECTRUM_LOAD_UA:
        start = post.load_ramp(0.0, load * 1e-6)[1] + post.SETTLE
        stop = start + SPECTRUM_US * 1e-6
        waves = ripple_bench.run_model(binary, folder, f"spectrum_{load}u.txt", parameters, vdd, load * 1e-6,
                                       stop * 1e6)
        data = measure.read_waves(waves, ["vout"])
        lines = tones(data["time"], data["vout"], start, stop)
        cells = [f"{frequency / 1e6:.4f}, {1e3 * amplitude:.3f}" for frequency, amplitude in lines]
        rows.append(f"| {load} | " + " | ".join(cells) + " |")
    return rows


def load_steps(binary, folder, parameters, vdd):
    rows = ["| Step (uA) | Undershoot (mV) | Recovery (cycles) |", "|---|---|---|"]
    for low, high in STEPS_UA:
        figures = ripple_bench.model_load_step(binary, folder, parameters, vdd, low * 1e-6, high * 1e-6,
                                               name=f"step_{low}u_{high}u.txt")
        rows.append(f"| {low} to {high} | {figures['undershoot_mv']:.3f} | {figures['recovery_cycles']:g} |")
    return rows


RECORDS = {"load-sweep": load_sweep, "spectrum": spectrum, "load-steps": load_steps}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paildo.model_records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("folder", type=Path, help="run folder of the ripple bench at one corner")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    parameters = folder / "model_parameters.txt"
    try:
        if not parameters.is_file():
            raise measure.MeasurementError(f"no fit in {folder}")
        vdd = corner_vdd(folder)
        binary = ripple_bench.build_model(folder)
        rows = RECORDS[arguments.record](binary, folder, parameters, vdd)
    except (ripple_bench.BenchError, measure.MeasurementError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
