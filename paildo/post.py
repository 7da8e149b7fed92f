"""Figures of the regulator benches, from the waveforms that each deck writes.

Run as `python3 -m paildo.post BENCH` in the project root after the deck. The run folder is
$SIGNOFF_DIR (the current folder if unset) and the deck writes waves.txt there.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from paildo import measure, power

VREF = 0.70            # board reference, V
BAND = 0.020           # regulation band about VREF, V
PERIOD = 100e-9        # 10 MHz clock
RELEASE = 0.5e-6       # reset release in every whole-circuit deck
OUTPUT_CAPACITANCE = 10e-9 + 30e-12   # off-chip part and on-chip bank

# WINDOWS
# Each must agree with the transient of its deck.
STEADY = (20e-6, 30e-6)
SUPPLY_STEP = 25e-6
SUPPLY_END = 35e-6
LOAD_STEP = 20e-6
LOAD_END = 40e-6
STARTUP_END = 70e-6
SETTLED_HOLD = 10e-6
RECOVERED_HOLD = 5e-6

# STIMULUS
# Every deck writes its stimulus beside VOUT, and each edge must sit where the windows expect it.
EDGE_TOLERANCE = 1e-9
STIMULUS_WINDOW = 2e-6
LOAD_LEVELS = (100e-6, 300e-6)
SUPPLY_DROP = 0.05


def check_edge(name, time, value, before, after, expected):
    edge = measure.step_time(time, value, before, after, expected, STIMULUS_WINDOW)
    if abs(edge - expected) > EDGE_TOLERANCE:
        raise measure.MeasurementError(
            f"{name} steps at {edge:.9g} s, expected {expected:g} s within {EDGE_TOLERANCE:g} s")
    return edge


def check_release(waves):
    """Reset rises from 0 to the supply rail at RELEASE."""
    rail = float(waves["rail"][0])
    return check_edge("reset", waves["time"], waves["rst_n"], 0.0, rail, RELEASE)


def steady(waves):
    check_release(waves)
    time, vout = waves["time"], waves["vout"]
    mean = measure.time_mean(time, vout, *STEADY)
    return {
        "vout_error_mv": 1e3 * (mean - VREF),
        "ripple_pp_mv": 1e3 * measure.peak_to_peak(time, vout, *STEADY),
    }


def quiescent(waves):
    check_release(waves)
    time = waves["time"]
    analog = measure.quiescent_current(
        time, waves["isupply"], waves["iload"], waves["vout"], OUTPUT_CAPACITANCE, *STEADY)

    # The typical Liberty is at 1.2 V, and its power is charged to the rail at the run's supply.
    rail = float(waves["rail"][0])
    signals = {name: waves[name] for name in power.SIGNALS}
    work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "power"
    try:
        controller = power.controller_power(time, signals, rail / 2, *STEADY, work) / rail
    except power.PowerError as error:
        raise measure.MeasurementError(f"controller power: {error}") from None
    return {
        "iq_ua": 1e6 * (analog + controller),
        "iq_analog_ua": 1e6 * analog,
        "iq_controller_ua": 1e6 * controller,
    }


def supply_step(waves):
    time, vout = waves["time"], waves["vout"]
    before_step = float(np.interp(SUPPLY_STEP - STIMULUS_WINDOW, time, waves["rail"]))
    check_edge("supply", time, waves["rail"], before_step, before_step - SUPPLY_DROP, SUPPLY_STEP)
    before = measure.time_mean(time, vout, SUPPLY_STEP - 5e-6, SUPPLY_STEP)
    deviation = measure.largest_deviation(time, vout, before, SUPPLY_STEP, SUPPLY_END)
    return {"deviation_mv": 1e3 * deviation}


def load_step(waves):
    time, vout = waves["time"], waves["vout"]
    check_edge("load", time, waves["iload"], *LOAD_LEVELS, LOAD_STEP)
    before = measure.time_mean(time, vout, LOAD_STEP - 5e-6, LOAD_STEP)
    drop = measure.undershoot(time, vout, before, LOAD_STEP, LOAD_END)
    back = measure.settle_time(time, vout, VREF - BAND, VREF + BAND, LOAD_STEP, LOAD_END, RECOVERED_HOLD)
    return {"undershoot_mv": 1e3 * drop, "recovery_cycles": measure.cycles(back, PERIOD)}


def startup(waves):
    check_release(waves)
    time, vout = waves["time"], waves["vout"]
    # A run that starts inside the band would report settling it never did.
    at_release = float(np.interp(RELEASE, time, vout))
    if at_release >= VREF - BAND:
        raise measure.MeasurementError(
            f"VOUT is {at_release:.4g} V at reset release, not below the band; the output was not discharged")
    settle = measure.settle_time(time, vout, VREF - BAND, VREF + BAND, RELEASE, STARTUP_END, SETTLED_HOLD)
    return {"settle_us": 1e6 * settle}


BENCHES = {
    "steady": (steady, ["vout", "rail", "rst_n"]),
    "quiescent": (quiescent, ["vout", "isupply", "iload", "rail", "rst_n", "clk", "above"]),
    "supply_step": (supply_step, ["vout", "rail"]),
    "load_step": (load_step, ["vout", "iload"]),
    "startup": (startup, ["vout", "rail", "rst_n"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paildo.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--waves", help="waveform file (default: waves.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    figures, columns = BENCHES[arguments.bench]
    path = Path(arguments.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt")
    try:
        values = figures(measure.read_waves(path, columns))
    except measure.MeasurementError as error:
        print(f"{arguments.bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
