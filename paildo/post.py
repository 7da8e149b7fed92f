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

# LOAD RAMP
# The steady and step decks bring the load up from zero at release (board_load), with a slope that
# rises over 1.5 us to at most 60 uA/us and falls back. The slowest unit adds 86 uA/us at one unit
# a clock (8.6 uA at slow), so the loop follows the ramp within a few tenths of a mV. A linear ramp,
# or a step from an empty register, left the loop ringing for up to 12 us at 100 uA, slow, where
# the array's conductance damps it least. SETTLE is the time the loop then needs, with margin.
LOAD_SLEW = 60.0         # A/s, 60 uA/us
LOAD_RISE = 1.5e-6
SETTLE = 1.5e-6

# WINDOWS
# Each must agree with the transient of its deck. A steady window runs from the end of the ramp
# plus SETTLE to the end of the run.
STEADY_WINDOW = 2e-6     # 20 clocks for the mean at 40 and 400 uA, within 0.05 mV of 50 clocks
QUIESCENT_WINDOW = 5e-6  # 50 clocks
RIPPLE_WINDOW = 5e-6     # 50 clocks, a dozen periods of an orbit with runs of two
SUPPLY_STEP = 9e-6
SUPPLY_END = 12e-6       # 30 clocks after the step, where the largest deviation of 6 us fell at every corner
LOAD_STEP = 7.5e-6
LOAD_END = 18.5e-6
STARTUP_END = 15e-6     # settling (4.96 to 8.30 us at the corners and crossings) and the hold
SETTLED_HOLD = 5e-6     # 50 clocks in band; the ring after the first crossing is over within 2 us
RECOVERED_HOLD = 3e-6
BEFORE_STEP = 2e-6       # mean before a step, 20 clocks

# STIMULUS
# Every deck writes its stimulus beside VOUT, and each edge must sit where the windows expect it.
EDGE_TOLERANCE = 1e-9
STIMULUS_WINDOW = 2e-6
LOAD_LEVELS = (100e-6, 300e-6)
SUPPLY_LOAD = 200e-6
SUPPLY_DROP = 0.05

# START
# Every deck starts from its operating point, so VOUT holds its first sample until the loop acts.
# Under uic a discharged plate pulled it to 0.2 V at the first step.
START_SPAN = 10e-9
START_DRIFT = 1e-3
START_SAMPLES = 3        # the decks' 5 ns step limit leaves at least three in START_SPAN


def check_edge(name, time, value, before, after, expected):
    edge = measure.step_time(time, value, before, after, expected, STIMULUS_WINDOW)
    if abs(edge - expected) > EDGE_TOLERANCE:
        raise measure.MeasurementError(
            f"{name} steps at {edge:.9g} s, expected {expected:g} s within {EDGE_TOLERANCE:g} s")
    return edge


def check_start(waves):
    """VOUT stays within START_DRIFT of its first sample over the first START_SPAN of the run."""
    time, vout = waves["time"], waves["vout"]
    if time[0] > EDGE_TOLERANCE:
        raise measure.MeasurementError(f"the waves start at {time[0]:g} s, not at zero")
    if time[-1] < START_SPAN:
        raise measure.MeasurementError(f"the run ends at {time[-1]:g} s, within its first {1e9 * START_SPAN:g} ns")
    first = time <= START_SPAN
    if np.count_nonzero(first) < START_SAMPLES:
        raise measure.MeasurementError(
            f"the first {1e9 * START_SPAN:g} ns of the run hold {np.count_nonzero(first)} of the {START_SAMPLES} "
            f"samples that the start check needs")
    drift = vout[first] - vout[0]
    worst = int(np.argmax(np.abs(drift)))
    if abs(drift[worst]) > START_DRIFT:
        raise measure.MeasurementError(
            f"VOUT moves {1e3 * drift[worst]:+.3g} mV from its start at {vout[0]:.5g} V by {1e9 * time[worst]:.3g} ns, "
            f"more than {1e3 * START_DRIFT:g} mV within {1e9 * START_SPAN:g} ns; the run did not start "
            f"from a consistent state")


def check_release(waves):
    """Reset rises from 0 to the supply rail at RELEASE."""
    rail = float(waves["rail"][0])
    return check_edge("reset", waves["time"], waves["rst_n"], 0.0, rail, RELEASE)


def load_ramp(time, level):
    """The load that board_load draws at TIME on its way to LEVEL, and the time at which it gets there."""
    slope = min(LOAD_SLEW, level / LOAD_RISE)
    span = level / slope + LOAD_RISE
    after = np.clip(np.asarray(time, dtype=float) - RELEASE, 0.0, span)
    rising = 0.5 * slope * after ** 2 / LOAD_RISE
    steady = slope * (after - LOAD_RISE / 2)
    falling = level - 0.5 * slope * (span - after) ** 2 / LOAD_RISE
    load = np.where(after < LOAD_RISE, rising, np.where(after < span - LOAD_RISE, steady, falling))
    return load, RELEASE + span


def check_ramp(time, load, final):
    """The load follows board_load's ramp to FINAL from reset release; returns the ramp's end."""
    if final <= 0:
        raise measure.MeasurementError(f"the load ends at {final:g} A, not above zero")
    _, end = load_ramp(0.0, final)
    if not (time[0] < RELEASE and end < time[-1]):
        raise measure.MeasurementError(f"the load ramp to {final:g} A does not fit in the run")
    points = np.linspace(RELEASE - 0.2e-6, end, 41)
    expected, _ = load_ramp(points, final)
    error = np.abs(np.interp(points, time, load) - expected)
    if error.max() > 0.02 * final:
        worst = int(np.argmax(error))
        raise measure.MeasurementError(
            f"the load is {np.interp(points[worst], time, load):g} A at {points[worst]:g} s, expected "
            f"{expected[worst]:g} A on the ramp to {final:g} A from reset release")
    return end


def steady_window(waves, length):
    """From the end of the load ramp plus SETTLE to the end of the run, at least LENGTH long."""
    check_release(waves)
    time = waves["time"]
    start = check_ramp(time, waves["iload"], float(waves["iload"][-1])) + SETTLE
    stop = float(time[-1])
    if stop - start < length - EDGE_TOLERANCE:
        raise measure.MeasurementError(
            f"the steady window {start:g} to {stop:g} s is shorter than {length:g} s")
    return start, stop


def check_settled(waves, level, step):
    """Release and load ramp as in every deck, with the loop settled before the mean ahead of STEP."""
    check_release(waves)
    settled = check_ramp(waves["time"], waves["iload"], level) + SETTLE
    if step - BEFORE_STEP < settled:
        raise measure.MeasurementError(f"the step at {step:g} s comes before the loop settles at {settled:g} s")


def window(bench, waves):
    """Start and stop of the span that BENCH measures, after the checks of release and load ramp."""
    if bench == "ripple":
        return steady_window(waves, RIPPLE_WINDOW)
    if bench == "steady":
        return steady_window(waves, STEADY_WINDOW)
    if bench == "quiescent":
        return steady_window(waves, QUIESCENT_WINDOW)
    if bench == "supply_step":
        check_settled(waves, SUPPLY_LOAD, SUPPLY_STEP)
        start, stop = SUPPLY_STEP - BEFORE_STEP, SUPPLY_END
    elif bench == "load_step":
        check_settled(waves, LOAD_LEVELS[0], LOAD_STEP)
        start, stop = LOAD_STEP - BEFORE_STEP, LOAD_END
    elif bench == "startup":
        check_release(waves)
        start, stop = RELEASE, STARTUP_END
    else:
        raise measure.MeasurementError(f"no measured window for the bench {bench}")
    if waves["time"][-1] < stop - EDGE_TOLERANCE:
        raise measure.MeasurementError(f"the run ends at {waves['time'][-1]:g} s, before its window ends at {stop:g} s")
    return start, stop


def steady_figures(waves, start, stop):
    time, vout = waves["time"], waves["vout"]
    mean = measure.time_mean(time, vout, start, stop)
    return {
        "vout_error_mv": 1e3 * (mean - VREF),
        "ripple_pp_mv": 1e3 * measure.peak_to_peak(time, vout, start, stop),
    }


def steady(waves, length=STEADY_WINDOW):
    check_start(waves)
    return steady_figures(waves, *steady_window(waves, length))


def ripple(waves):
    check_start(waves)
    start, stop = window("ripple", waves)
    figures = steady_figures(waves, start, stop)
    rail = float(waves["rail"][0])
    decisions = measure.decisions(waves["time"], waves["clk"], waves["above"], rail / 2, start, stop)
    figures["longest_equal_run"] = measure.longest_run(decisions)
    return figures


def quiescent(waves):
    check_start(waves)
    start, stop = window("quiescent", waves)
    time = waves["time"]
    analog = measure.quiescent_current(
        time, waves["isupply"], waves["iload"], waves["vout"], OUTPUT_CAPACITANCE, start, stop)

    # The typical Liberty is at 1.2 V, and its power is charged to the rail at the run's supply.
    rail = float(waves["rail"][0])
    signals = {name: waves[name] for name in power.SIGNALS}
    work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "power"
    try:
        controller = power.controller_power(time, signals, rail / 2, start, stop, work) / rail
    except power.PowerError as error:
        raise measure.MeasurementError(f"controller power: {error}") from None
    return {
        "iq_ua": 1e6 * (analog + controller),
        "iq_analog_ua": 1e6 * analog,
        "iq_controller_ua": 1e6 * controller,
    }


def supply_step(waves):
    check_start(waves)
    start, stop = window("supply_step", waves)
    time, vout = waves["time"], waves["vout"]
    before_step = float(np.interp(SUPPLY_STEP - STIMULUS_WINDOW, time, waves["rail"]))
    check_edge("supply", time, waves["rail"], before_step, before_step - SUPPLY_DROP, SUPPLY_STEP)
    before = measure.time_mean(time, vout, start, SUPPLY_STEP)
    deviation = measure.largest_deviation(time, vout, before, SUPPLY_STEP, stop)
    return {"deviation_mv": 1e3 * deviation}


def load_step(waves):
    check_start(waves)
    start, stop = window("load_step", waves)
    time, vout = waves["time"], waves["vout"]
    check_edge("load", time, waves["iload"], *LOAD_LEVELS, LOAD_STEP)
    before = measure.time_mean(time, vout, start, LOAD_STEP)
    drop = measure.undershoot(time, vout, before, LOAD_STEP, stop)
    back = measure.settle_time(time, vout, VREF - BAND, VREF + BAND, LOAD_STEP, stop, RECOVERED_HOLD)
    return {"undershoot_mv": 1e3 * drop, "recovery_cycles": measure.cycles(back, PERIOD)}


def startup(waves):
    check_start(waves)
    start, stop = window("startup", waves)
    time, vout = waves["time"], waves["vout"]
    # A run that starts inside the band would report settling it never did.
    at_release = float(np.interp(start, time, vout))
    if at_release >= VREF - BAND:
        raise measure.MeasurementError(
            f"VOUT is {at_release:.4g} V at reset release, not below the band; the output was not discharged")
    try:
        settle = measure.settle_time(time, vout, VREF - BAND, VREF + BAND, start, stop, SETTLED_HOLD)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"not settled in a run that ends at {1e6 * time[-1]:.4g} us: {error}") from None
    return {"settle_us": 1e6 * settle}


BENCHES = {
    "steady": (steady, ["vout", "iload", "rail", "rst_n"]),
    "ripple": (ripple, ["vout", "iload", "rail", "rst_n", "clk", "above"]),
    "quiescent": (quiescent, ["vout", "isupply", "iload", "rail", "rst_n", "clk", "above"]),
    "supply_step": (supply_step, ["vout", "iload", "rail", "rst_n"]),
    "load_step": (load_step, ["vout", "iload", "rail", "rst_n"]),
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
