import math
from pathlib import Path

import numpy as np
from scipy import integrate


class MeasurementError(RuntimeError):
    """A waveform is missing, garbled or does not allow the measurement."""


# READING

def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no 'time' header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasurementError(f"{path} has no column {name}; it has {', '.join(header)}")
        columns[name] = data[:, header.index(key)]
    return columns


# WINDOWS

def _window(time, value, start, stop):
    """Samples in [start, stop] with the waveform interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value differ in shape")
    if not stop > start:
        raise MeasurementError(f"empty window {start} to {stop}")
    # ngspice may end a run a rounding error short of its stop time
    tolerance = 1e-12
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return window_time, window_value


def time_mean(time, value, start, stop):
    """Average over [start, stop], weighted by time (ngspice steps are uneven)."""
    window_time, window_value = _window(time, value, start, stop)
    return integrate.trapezoid(window_value, window_time) / (stop - start)


def peak_to_peak(time, value, start, stop):
    _, window_value = _window(time, value, start, stop)
    return float(window_value.max() - window_value.min())


def largest_deviation(time, value, reference, start, stop):
    """Largest distance from reference in either direction."""
    _, window_value = _window(time, value, start, stop)
    return float(np.max(np.abs(window_value - reference)))


def undershoot(time, value, reference, start, stop):
    """How far the waveform falls below reference; negative if it never does."""
    _, window_value = _window(time, value, start, stop)
    return float(reference - window_value.min())


# SETTLING

def settle_time(time, value, low, high, start, stop, hold):
    """Time after start at which the waveform enters [low, high] for good.

    The waveform must have stayed inside for at least hold before stop, else it has not settled.
    """
    window_time, window_value = _window(time, value, start, stop)
    outside = (window_value < low) | (window_value > high)
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(window_time) - 1:
        raise MeasurementError("the waveform is outside the band at the end of the run")
    # interpolate the band crossing between the last sample outside and the next one
    edge = low if window_value[last] < low else high
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = window_value[last], window_value[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    if stop - entry < hold:
        raise MeasurementError(f"in band only for {stop - entry:g} s before the end, less than {hold:g} s")
    return float(entry - start)


def step_time(time, value, before, after, near, window):
    """Time at which a stimulus crosses halfway from before to after, searched within window of near.

    The levels on either side must be those expected, so a step of the wrong size or sign fails too.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = after - before
    if span == 0:
        raise MeasurementError("a step needs two different levels")
    tolerance = 0.02 * abs(span)
    if not time[0] < near < time[-1]:
        raise MeasurementError(f"no stimulus recorded around {near:g} s")
    start, stop = max(near - window, time[0]), min(near + window, time[-1])
    level_before = float(np.interp(start, time, value))
    level_after = float(np.interp(stop, time, value))
    if abs(level_before - before) > tolerance or abs(level_after - after) > tolerance:
        raise MeasurementError(
            f"stimulus goes from {level_before:g} to {level_after:g} around {near:g} s, "
            f"expected {before:g} to {after:g}")
    # normalise so that the step always rises from 0 to 1
    share = (value - before) / span
    inside = np.flatnonzero((time >= start) & (time <= stop))
    crossing = inside[np.flatnonzero(share[inside] >= 0.5)]
    if not crossing.size or crossing[0] == 0:
        raise MeasurementError(f"the stimulus does not cross halfway within {window:g} s of {near:g} s")
    k = int(crossing[0])
    t0, t1, s0, s1 = time[k - 1], time[k], share[k - 1], share[k]
    return float(t0 + (0.5 - s0) * (t1 - t0) / (s1 - s0)) if s1 != s0 else float(t1)


def cycles(duration, period):
    """Whole clock cycles needed to cover a duration."""
    if period <= 0:
        raise MeasurementError("the clock period must be positive")
    return int(math.ceil(duration / period - 1e-9))


# SUPPLY CURRENT

def quiescent_current(time, input_current, load_current, vout, capacitance, start, stop):
    """Input current not delivered to the load, over [start, stop].

    The charge that went into the output capacitance over the window is taken off, so a window
    that ends a little higher than it began does not count as supply current.
    """
    delivered = time_mean(time, load_current, start, stop)
    drawn = time_mean(time, input_current, start, stop)
    stored = capacitance * (np.interp(stop, time, vout) - np.interp(start, time, vout)) / (stop - start)
    return float(drawn - delivered - stored)


# DECISIONS

def decisions(time, clock, decision, threshold, start, stop):
    """The decision as the register takes it, just before each falling clock edge in [start, stop]."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    decision = np.asarray(decision, dtype=float)
    high = clock > threshold
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    falls = falls[(time[falls] >= start) & (time[falls] <= stop)]
    if len(falls) < 2:
        raise MeasurementError(f"fewer than two falling clock edges between {start:g} and {stop:g} s")
    return decision[falls] > threshold


def longest_run(values):
    """Length of the longest run of equal values in a row."""
    values = np.asarray(values)
    if not values.size:
        raise MeasurementError("no decisions to count")
    changes = np.flatnonzero(values[1:] != values[:-1])
    bounds = np.concatenate(([0], changes + 1, [values.size]))
    return int(np.diff(bounds).max())
