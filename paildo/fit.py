"""Parameters of the loop model from block simulations, and the file that the model reads."""

import math
import re
from pathlib import Path

import numpy as np

from paildo.measure import MeasurementError

UNITS_ON = 16           # units enabled in the unit instance of bench/model_array.sp
UNITS = 64
OVERDRIVES_MV = (0.1, 1.0, 10.0)   # decision runs of bench/model_comparator.sp


# NGSPICE OUTPUT

_ECHO = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_echoes(text, names):
    """Values of 'name = number' lines; every name must appear once with a finite value."""
    found = {}
    for line in text.splitlines():
        match = _ECHO.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name not in names:
            continue
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{name} = {field} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {field} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def read_sweep(path, names):
    """Columns of a DC sweep written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no sweep file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0].lower() != "v-sweep":
        raise MeasurementError(f"{path} has no 'v-sweep' header line")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} holds no complete rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    return {name: data[:, header.index(name.lower())] for name in names}


# ARRAY

def array_tables(headroom, units, pcell, off):
    """Unit, proportional cell and off-unit currents against a uniform headroom grid from 0 V.

    The three columns are the currents of bench/model_array.sp: UNITS_ON units on, the cell
    alone on, and everything off (64 units and the cell).
    """
    headroom, units, pcell, off = (np.asarray(column, dtype=float) for column in (headroom, units, pcell, off))
    if not (headroom.shape == units.shape == pcell.shape == off.shape) or headroom.size < 3:
        raise MeasurementError("array sweep columns differ in length or hold fewer than 3 points")
    step = float(headroom[1] - headroom[0])
    if abs(headroom[0]) > 1e-6 or step <= 0 or np.max(np.abs(np.diff(headroom) - step)) > 1e-6:
        raise MeasurementError("array sweep headroom is not a uniform grid from 0 V")
    leak = off / (UNITS + 1)
    unit = (units - (UNITS - UNITS_ON + 1) * leak) / UNITS_ON
    cell = pcell - UNITS * leak
    if np.any(np.diff(unit) <= 0) or np.any(np.diff(cell) <= 0):
        raise MeasurementError("unit or cell current does not rise with headroom")
    return {"step_v": step, "unit_a": unit, "pcell_a": cell, "leak_a": float(np.median(leak[1:]))}


def at_headroom(tables, name, volts):
    step = tables["step_v"]
    grid = step * np.arange(len(tables[name]))
    return float(np.interp(volts, grid, tables[name]))


# COMPARATOR

def decision_delay(overdrives_mv, delays_ns):
    """Delay at 1 mV and its growth per factor e less overdrive, delay = d1 - tau ln(overdrive / 1 mV)."""
    overdrives = np.asarray(overdrives_mv, dtype=float)
    delays = np.asarray(delays_ns, dtype=float)
    if overdrives.shape != delays.shape or overdrives.size < 2:
        raise MeasurementError("decision delay needs two overdrives or more, each with a delay")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise MeasurementError("overdrives and delays must be positive")
    slope, intercept = np.polyfit(np.log(overdrives), delays, 1)
    return float(intercept), float(-slope)


# PARAMETER FILE

def write_parameters(path, scalars, tables):
    """One 'key index value' line each, as ldo_loop_model's load_parameters reads them."""
    lines = [f"{key} 0 {value:.9e}" for key, value in scalars.items()]
    for key, values in tables.items():
        lines += [f"{key} {index} {value:.9e}" for index, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")
