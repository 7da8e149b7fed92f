"""Controller power in OpenSTA from the activity of a transient, replayed on the routed netlist in Icarus."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FINAL = ROOT / "build/flow/final"
TESTBENCH = ROOT / "bench/controller_power_tb.sv"
SCRIPT = ROOT / "flow/power.tcl"
SCOPE = "controller_power_tb/dut"
SIGNALS = ("clk", "rst_n", "above")  # in the order of the testbench's signal numbers
TIME_LIMIT = 600  # seconds for each tool
START_TOLERANCE = 1e-9


class PowerError(RuntimeError):
    pass


def kit_file(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise PowerError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell", *parts)
    if not path.is_file():
        raise PowerError(f"no kit file {path}")
    return path


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no file {path}; run make flow")
    return path


def run(command, work, name):
    if shutil.which(command[0]) is None:
        raise PowerError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{name} ran past {TIME_LIMIT} s") from None
    Path(work, f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{name} failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


# EVENTS

def edges(time, level, threshold):
    """Initial logic level and the times of its changes, crossings interpolated."""
    high = np.asarray(level) > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])
    times = []
    for index in changes:
        span = level[index + 1] - level[index]
        fraction = (threshold - level[index]) / span
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return bool(high[0]), np.array(times), [bool(high[index + 1]) for index in changes]


def activity_events(time, signals, threshold):
    """Lines of `ns signal level`, sorted by time, with every signal's level at time zero."""
    # A run from uic writes its first point a step past zero; its levels are taken as those at zero.
    if time[0] > START_TOLERANCE:
        raise PowerError(f"the waves start at {time[0]:g} s, not at zero")
    events = []
    for number, name in enumerate(SIGNALS):
        start, times, levels = edges(time, signals[name], threshold)
        events.append((0.0, number, int(start)))
        events += [(1e9 * at, number, int(level)) for at, level in zip(times, levels)]
    return sorted(events)


def write_events(path, events):
    Path(path).write_text("".join(f"{at:.4f} {number} {level}\n" for at, number, level in events))


# REPORTS

def total_power(text):
    """Total power in W from report_power."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise PowerError("report_power has no Total line")
    try:
        return float(match.group(4))
    except ValueError:
        raise PowerError(f"report_power total {match.group(4)!r} is not a number") from None


def unannotated_clock_pins(annotation, clock_pins):
    """Clock pins that report_activity_annotation lists as unannotated."""
    if not re.search(r"^vcd\s+[0-9]+", annotation, re.MULTILINE):
        raise PowerError("the annotation report has no vcd count")
    if not clock_pins:
        raise PowerError("the netlist has no clock pins")
    listed = set()
    if "Unannotated pins:" in annotation:
        listed = {line.strip() for line in annotation.split("Unannotated pins:", 1)[1].splitlines() if line.strip()}
    return sorted(set(clock_pins) & listed)


def vcd_warnings(log):
    """OpenSTA's warnings on the VCD, such as a clock period that differs from the SDC's.

    OpenSTA takes the clock's period from its transitions over the VCD's span, so a VCD that does
    not cover the power window with clock activity shows here (Warning 1452, 'clock clk vcd period
    200.000 differs from SDC clock period 100.000', when the clock stops halfway).
    """
    return re.findall(r"^Warning \d+: .*vcd.*$", log, re.MULTILINE | re.IGNORECASE)


def annotated_count(annotation):
    match = re.search(r"^vcd\s+([0-9]+)", annotation, re.MULTILINE)
    return int(match.group(1))


# FLOW

def controller_power(time, signals, threshold, start, stop, work, final=FINAL):
    """Power in W of the routed controller over [start, stop] of the given waves."""
    # iverilog and vvp run inside the work folder, so their paths must not be relative to the caller's.
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    final = Path(final)
    netlist = need(final / "ldo_controller.v")
    spef = need(final / "ldo_controller.spef")
    sdc = need(final / "ldo_controller.sdc")

    events = [event for event in activity_events(time, signals, threshold) if event[0] <= 1e9 * stop]
    clocks = sum(1 for at, number, level in events if number == 0 and level and 1e9 * start <= at)
    if clocks == 0:
        raise PowerError("no clock edge in the power window")
    write_events(work / "activity.txt", events)

    image = work / "replay.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(netlist),
         str(kit_file("verilog/sg13g2_stdcell.v")), str(kit_file("verilog/sg13g2_udp.v"))], work, "iverilog")
    replay = run(["vvp", "-n", str(image), "+activity=activity.txt", "+vcd=activity.vcd",
                  f"+start_ns={1e9 * start:.4f}", f"+stop_ns={1e9 * stop:.4f}"], work, "vvp")
    if "replayed_ns" not in replay:
        raise PowerError("the replay did not reach its stop time")

    environment = dict(os.environ, PAILDO_LIBERTY=str(kit_file("lib/sg13g2_stdcell_typ_1p20V_25C.lib")),
                       PAILDO_NETLIST=str(netlist), PAILDO_SDC=str(sdc), PAILDO_SPEF=str(spef),
                       PAILDO_VCD="activity.vcd", PAILDO_SCOPE=SCOPE)
    if shutil.which("sta") is None:
        raise PowerError("sta is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    (work / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise PowerError(f"sta failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    warnings = vcd_warnings(result.stdout + result.stderr)
    if warnings:
        raise PowerError(f"the VCD does not cover the power window: {warnings[0]}")

    for report in ("annotation.rpt", "power.rpt", "clock_pins.txt"):
        need(work / report)
    clock_pins = (work / "clock_pins.txt").read_text().split()
    missing = unannotated_clock_pins((work / "annotation.rpt").read_text(), clock_pins)
    if missing:
        raise PowerError(f"the VCD leaves {len(missing)} clock pins unannotated, such as {missing[0]}")
    return total_power((work / "power.rpt").read_text())
