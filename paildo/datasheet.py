"""Writes doc/datasheet.md and its plots from the folders of one sign-off run.

Run as `python3 -m paildo.datasheet --run build/signoff/ldo --array-run build/signoff/ldo_array
--comparator-run build/signoff/ldo_comparator --schematic build/sim/comparator_schematic` (make
datasheet). Every figure is read from those runs; nothing is simulated here.
"""
import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from paildo import fit, measure, post
from paildo.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
CORNERS = ("tt", "slow", "fast")
ARRAY_VOUT_V = 0.70   # VOUT of bench/array_iv.sp
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
# The ripple bench prints the transistors' figures and the model's beside them.
MODEL_FIGURES = ("model_error_mv", "model_vout_error_mv", "vout_error_mv", "model_ripple_pp_mv",
                 "ripple_pp_mv", "model_undershoot_mv")
QUIESCENT_FIGURES = ("iq_analog_ua", "iq_controller_ua", "iq_ua")
COMPARATOR_FIGURES = ("offset_mv", "kick_mv", "decision_ns")
# The path bench's three kinds of path at slow; path.slack_ns is the least of them.
PATH_FIGURES = ("flop_slack_ns", "half_slack_ns", "hold_slack_ns")

# Where each row's figure comes from, in the project's terms.
SOURCE = {
    "function_typical": "transistors, extracted array, comparator and bank",
    "function": "transistors, extracted array, comparator and bank",
    "startup": "transistors, extracted array, comparator and bank",
    "regulation": "transistors, extracted array, comparator and bank",
    "offset": "extracted comparator, 30 mismatch samples",
    "ripple": "transistors, extracted array, comparator and bank",
    "supply_step": "transistors, extracted array, comparator and bank",
    "load_undershoot": "transistors, extracted array, comparator and bank",
    "load_recovery": "transistors, extracted array, comparator and bank",
    "quiescent": "transistors, extracted array, comparator and bank with merged fingers that keep their "
                 "fringe (within 0.01 uA of Magic's per-finger netlist), and OpenSTA on the routed controller",
    "model_agreement": "model against transistors, extracted array, comparator and bank",
    "controller_bench": "RTL in the model's loop (Icarus)",
    "controller_reset": "RTL and synthesised netlist (Icarus)",
    "flow_setup_slack": "routed controller (OpenROAD)",
    "flow_hold_slack": "routed controller (OpenROAD)",
    "flow_violations": "routed controller (OpenROAD)",
    "path_slack": "kit cell netlists with routed wire loads (ngspice)",
}

PORTS = [
    ("VIN", "supply", "0.76 to 1.0 V", "input rail; also supplies the comparator, drivers and controller"),
    ("VSS", "ground", "0 V", "one ground, tied to the substrate"),
    ("VOUT", "output", "0.70 V", "regulated output; the off-chip 10 nF and the load connect here"),
    ("VREF", "input", "0.70 V", "reference, filtered on chip by 20 pF"),
    ("CLK", "input", "VIN", "10 MHz, 50% duty"),
    ("RST_N", "input", "VIN", "static asynchronous reset, active low; every unit is off while it is low"),
]


class DatasheetError(RuntimeError):
    """A run folder lacks what the datasheet needs."""


# READING

def read_values(run):
    """Rows of spec/values.csv as {row: [(where, value, unit)]}."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}; give the folder of a finished signoff run")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
                entry = (record["row"], record["where"], record["unit"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            if not math.isfinite(value) or None in entry or not entry[0] or not entry[1]:
                raise DatasheetError(f"{path}: unreadable record {record}")
            row, where, unit = entry
            values.setdefault(row, []).append((where, value, unit))
    return values


def read_figures(log, names):
    """The named figures of one run's log, each printed once as `name = number`.

    Every `name = value` line of the log must hold a finite number, so a garbled line fails even
    where the datasheet does not use its figure.
    """
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    figures = {}
    for name, text in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: '{name} = {text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: '{name} = {text}' is not finite")
        if name in names:
            if name in figures:
                raise DatasheetError(f"{path} prints {name} twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} does not print {', '.join(missing)}")
    return figures


def ripple_folder(run, corner):
    """The ripple bench's folder at CORNER, which holds its waves, its block fits and command.log."""
    return Path(run) / "spec" / "ripple" / corner


def corner_of(where):
    word = where.split(",")[0].split()[0]
    if word not in CORNERS:
        raise DatasheetError(f"unknown corner in '{where}'")
    return word


def margin(value, row):
    """Distance to the nearer limit, positive when met.

    A 3-sigma row bounds both tails, so it is judged by the size of mean minus and plus 3 sigma.
    """
    if row.get("statistic") == "3sigma":
        value = abs(value)
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    return min(distances)


def worst_by_corner(entries, row):
    """For each corner, the value with the least margin."""
    worst = {}
    for where, value, _unit in entries:
        corner = corner_of(where)
        if corner not in worst or margin(value, row) < margin(worst[corner], row):
            worst[corner] = value
    return worst


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def run_label(run):
    """The commit and date of the checkout that holds the run."""
    run = Path(run).resolve()
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if commit.returncode != 0:
        raise DatasheetError(f"{run} is not inside a git checkout, so its commit is unknown")
    dirty = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit.stdout.strip()}{' with local changes' if dirty else ''}, {date:%Y-%m-%d %H:%M} UTC"


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_waves(run, bench, folders, window, path, title):
    """VOUT against time at the three corners."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        folder = Path(run) / "spec" / bench / folders[corner]
        waves = measure.read_waves(folder / "waves.txt", ["vout"])
        time, vout = waves["time"], waves["vout"]
        keep = (time >= window[0]) & (time <= window[1])
        axes.plot(time[keep] * 1e6, vout[keep], linewidth=0.8, label=corner)
    axes.axhspan(0.68, 0.72, color="0.9", zorder=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    _save(pyplot, figure, path)


def plot_ripple(run, path):
    pyplot = _pyplot()
    waves = measure.read_waves(ripple_folder(run, "tt") / "waves.txt", ["vout"])
    time, vout = waves["time"], waves["vout"]
    keep = time >= time[-1] - 2e-6
    figure, axes = pyplot.subplots(figsize=(6.4, 3.0), dpi=100)
    axes.plot(time[keep] * 1e6, (vout[keep] - 0.70) * 1e3, linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT - VREF (mV)")
    axes.set_title("steady state at 200 uA, tt", fontsize=10)
    _save(pyplot, figure, path)


def corner_folder(run, bench, corner, per_corner):
    """A sign-off run holds every corner; `make comparator-schematic` writes one folder a bench and corner."""
    return Path(run) / f"{bench}_{corner}" if per_corner else Path(run)


def sample_figures(run, names, per_corner=False):
    """The named figures of every mismatch sample of the offset bench, as {corner: {name: [values]}}."""
    samples = {}
    for corner in CORNERS:
        folder = corner_folder(run, "offset", corner, per_corner)
        logs = sorted((folder / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise DatasheetError(f"no offset samples at {corner} in {folder}")
        figures = [read_figures(log, names) for log in logs]
        samples[corner] = {name: [entry[name] for entry in figures] for name in names}
    return samples


def offset_samples(run):
    """Offsets of every mismatch sample, by corner."""
    return {corner: figures["offset_mv"] for corner, figures in sample_figures(run, ["offset_mv"]).items()}


def comparator_samples(run, per_corner=False):
    """Offset, kick and decision time of every mismatch sample of the offset bench, by corner."""
    return sample_figures(run, COMPARATOR_FIGURES, per_corner)


def comparator_rows(samples, kicks, view):
    """One row a corner: offset mean, sigma and mean -+ 3 sigma over the samples, the kick bench's
    kick at nominal devices, and the samples' kick and decision time from least to most."""
    rows = []
    for corner in CORNERS:
        offsets = np.array(samples[corner]["offset_mv"])
        mean = float(np.mean(offsets))
        sigma = float(np.std(offsets, ddof=1)) if len(offsets) > 1 else float("nan")
        kick = samples[corner]["kick_mv"]
        decision = samples[corner]["decision_ns"]
        rows.append([corner, view, str(len(offsets)), f"{mean:.2f}", f"{sigma:.2f}",
                     f"{mean - 3 * sigma:.2f} / {mean + 3 * sigma:+.2f}", f"{kicks[corner]:.2f}",
                     f"{min(kick):.2f} to {max(kick):.2f}", f"{min(decision):.1f} to {max(decision):.1f}"])
    return rows


def kick_nominal(run, per_corner=False):
    """The kick bench's kick_mv at each corner (nominal devices)."""
    return {corner: read_figures(corner_folder(run, "kick", corner, per_corner) / "spec" / "kick" / corner
                                 / "run.log", ["kick_mv"])["kick_mv"]
            for corner in CORNERS}


def path_slacks(run):
    """The path bench's flop-to-flop setup, half-period and least hold slack at slow."""
    return read_figures(Path(run) / "spec" / "path" / "slow" / "command.log", PATH_FIGURES)


def plot_offsets(samples, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.0), dpi=100)
    bins = np.arange(-9, 9.5, 0.5)
    for corner in CORNERS:
        axes.hist(samples[corner], bins=bins, histtype="step", label=f"{corner} ({len(samples[corner])})")
    axes.axvline(-8, color="0.5", linestyle=":")
    axes.axvline(8, color="0.5", linestyle=":")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    _save(pyplot, figure, path)


def unit_curves(run):
    """Unit and proportional-cell current against headroom from the array sweep of the ripple bench's fit."""
    curves = {}
    for corner in CORNERS:
        path = ripple_folder(run, corner) / "array_iv.txt"
        sweep = fit.read_sweep(path, ["headroom", "units", "pcell", "off"])
        tables = fit.array_tables(sweep["headroom"], sweep["units"], sweep["pcell"], sweep["off"])
        curves[corner] = {"headroom_v": sweep["headroom"], "unit_a": tables["unit_a"], "pcell_a": tables["pcell_a"]}
    return curves


def plot_unit(curves, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        data = curves[corner]
        line, = axes.plot(data["headroom_v"] * 1e3, data["unit_a"] * 1e6, label=f"unit, {corner}")
        axes.plot(data["headroom_v"] * 1e3, data["pcell_a"] * 1e6, linestyle="--", color=line.get_color(),
                  label=f"proportional cell, {corner}")
    axes.set_xlabel("headroom VIN - VOUT (mV)")
    axes.set_ylabel("current (uA)")
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


# DOCUMENT

def full_on_text(entries, corners):
    """The array's full-on current at each corner, with the headroom that bench/array_iv.sp sets."""
    if not entries:
        raise DatasheetError("the array run has no full_on_current values")
    supply = {corner["name"]: corner["vdd"] for corner in corners}
    parts = []
    for where, value, _unit in entries:
        corner = corner_of(where)
        headroom_mv = 1000 * (supply[corner] - ARRAY_VOUT_V)
        parts.append(f"{value:.0f} uA at {corner} ({headroom_mv:.0f} mV of headroom)")
    return ("With every unit and the proportional cell on, VOUT held at 0.70 V and VIN at the corner's "
            "supply behind 0.5 ohm, it delivers " + ", ".join(parts) + " on the extracted netlist.")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value):
    return "" if value is None else f"{value:.4g}"


def current_budget(quiescent):
    """Rows of the current budget from the quiescent bench's figures."""
    return [
        ["analog (comparator, drivers, leakage; ngspice)", number(quiescent["iq_analog_ua"]) + " uA", "3 uA"],
        ["controller (OpenSTA power at the kit's 1.2 V typical Liberty, divided by 0.80 V, about 2.25 times "
         "the switching power at 0.80 V)", number(quiescent["iq_controller_ua"]) + " uA", "10 uA"],
        ["total", number(quiescent["iq_ua"]) + " uA", "20 uA (specification)"],
    ]


def block_area(block_run, cell):
    """A drawn block's area from its own sign-off run's report."""
    report = Path(block_run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}")
    try:
        return float(json.loads(report.read_text())["figures"][f"{cell}.area_um2"])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{report} holds no {cell}.area_um2") from None


def bank_figures(decap_run):
    """The bank's capacitance at fast and its damping resistance at each corner, from its own run."""
    values = read_values(decap_run)
    capacitance = [value for where, value, _ in values.get("bank_capacitance", []) if corner_of(where) == "fast"]
    damping = {corner_of(where): value for where, value, _ in values.get("bank_damping", [])}
    if len(capacitance) != 1 or sorted(damping) != sorted(CORNERS):
        raise DatasheetError(f"{decap_run} lacks the bank's capacitance at fast or its damping at every corner")
    return capacitance[0], damping


def limit_cycle_rows(run):
    """Ripple and the longest run of equal decisions at 200 uA, a row a corner, from the ripple bench."""
    rows = []
    for corner in CORNERS:
        figures = read_figures(ripple_folder(run, corner) / "command.log", ["ripple_pp_mv", "longest_equal_run"])
        rows.append([corner, f"{figures['ripple_pp_mv']:.2f} mV", f"{figures['longest_equal_run']:.0f}"])
    return rows


def build(run, array_run, comparator_run, decap_run, schematic, out, plots):
    run, array_run, comparator_run, decap_run = Path(run), Path(array_run), Path(comparator_run), Path(decap_run)
    schematic, out, plots = Path(schematic), Path(out), Path(plots)
    limits = tomllib.loads(LIMITS.read_text())
    rows = limits["spec"]
    values = read_values(run)
    label = run_label(run)
    array_area = block_area(array_run, "ldo_array")
    array_values = read_values(array_run)
    comparator_area = block_area(comparator_run, "ldo_comparator")
    decap_area = block_area(decap_run, "ldo_decap")
    bank_capacitance, bank_damping = bank_figures(decap_run)
    limit_cycle = limit_cycle_rows(run)
    decision = [value for _, value, _ in read_values(comparator_run).get("decision_time", [])]
    if len(decision) != 1:
        raise DatasheetError(f"{comparator_run} holds {len(decision)} decision_time values, expected one at slow")

    # RESULTS
    result_rows = []
    unmet = []
    for row in rows:
        entries = values.get(row["name"], [])
        worst = worst_by_corner(entries, row) if entries else {}
        margins = [margin(value, row) for value in worst.values()]
        least = min(margins) if margins else None
        status = "not measured" if least is None else ("met" if least >= 0 else "missed")
        if row.get("stretch") and status == "missed":
            status = "missed (stretch)"
        if status != "met":
            unmet.append(row["name"])
        result_rows.append([row["about"], limit_text(row)] + [number(worst.get(corner)) for corner in CORNERS]
                           + [number(least), status, SOURCE.get(row["name"], "")])

    # MODEL AND CURRENT
    model = {corner: read_figures(ripple_folder(run, corner) / "command.log", MODEL_FIGURES) for corner in CORNERS}
    quiescent_logs = sorted((run / "spec" / "quiescent").glob("tt*/post.log"))
    if len(quiescent_logs) != 1:
        raise DatasheetError(f"{len(quiescent_logs)} quiescent logs at tt in {run}, expected one")
    quiescent = read_figures(quiescent_logs[0], QUIESCENT_FIGURES)
    comparator = comparator_rows(comparator_samples(run), kick_nominal(run), "extracted")
    comparator += comparator_rows(comparator_samples(schematic, per_corner=True),
                                  kick_nominal(schematic, per_corner=True), "schematic")
    comparator.sort(key=lambda row: CORNERS.index(row[0]))
    slacks = path_slacks(run)

    # PLOTS
    plots.mkdir(parents=True, exist_ok=True)
    made = []
    attempts = [
        ("load_step.png", f"load step 100 to 300 uA at {post.LOAD_STEP * 1e6:g} us",
         lambda path: plot_waves(run, "load_step", {c: c for c in CORNERS},
                                 (post.LOAD_STEP - post.BEFORE_STEP, post.LOAD_END), path,
                                 "load step 100 to 300 uA")),
        ("startup.png", "start-up from reset release at 40 uA",
         lambda path: plot_waves(run, "startup", {c: f"{c}_iload_40u" for c in CORNERS}, (0, post.STARTUP_END), path,
                                 "start-up at 40 uA")),
        ("ripple.png", "steady-state ripple at 200 uA, typical", lambda path: plot_ripple(run, path)),
        ("offset.png", "comparator offset of the mismatch samples",
         lambda path: plot_offsets(offset_samples(run), path)),
        ("unit_iv.png", "unit and proportional-cell current against headroom, extracted array",
         lambda path: plot_unit(unit_curves(run), path)),
    ]
    missing = []
    for name, caption, draw in attempts:
        try:
            draw(plots / name)
            made.append((name, caption))
        except (DatasheetError, MeasurementError) as error:
            missing.append(f"{name}: {error}")

    relative = Path("plots") if plots.resolve().parent == out.resolve().parent else plots

    # TEXT
    text = [
        "# Paildo datasheet",
        "",
        "Paildo is a digital low-dropout regulator hard macro on IHP SG13G2. It holds VOUT at VREF "
        "(0.70 V) within 20 mV for a near-threshold logic load of 40 to 400 uA, from a 0.76 to 1.0 V "
        "rail at 0 to 70 C. A clocked StrongARM comparator decides once a clock whether VOUT is above "
        "VREF, a bidirectional shift register turns one of 64 unit pMOS switches on or off at each "
        "falling clock edge, and a proportional cell follows the latched decision to damp the loop.",
        "",
        f"Every figure here comes from one sign-off run (`signoff run` of signoff/ldo.toml, "
        f"signoff/ldo_array.toml, signoff/ldo_comparator.toml and signoff/ldo_decap.toml, {label}), "
        "written out by `make datasheet`, except the comparator's schematic rows, which come from `make "
        "comparator-schematic`. In every bench the switch array, the comparator and the decoupling bank "
        "are their extracted layouts (capacitance only), with the fingers of each transistor of the "
        "array and the comparator merged into one device that keeps their fringe capacitance; the "
        "controller is the RTL in d_cosim.",
        "",
        "## Ports",
        "",
        table(["port", "direction", "level", "description"], PORTS),
        "",
        "## Operating conditions",
        "",
        table(["corner", "process", "VIN", "temperature", "passives"],
              [[c["name"], c["process"], f"{c['vdd']:.2f} V", f"{c['temp']} C", c.get("res", "typical")]
               for c in limits["corner"]]),
        "",
        "VREF is 0.70 V behind 10 kOhm and the clock is 10 MHz. The output needs an off-chip 10 nF; the "
        "benches model it with 50 mOhm of ESR and 2 nH of part and lead inductance.",
        "",
        "## Results",
        "",
        "Each corner's entry is the value closest to the limit at that corner; the margin is the least "
        "distance to the limit over the corners.",
        "",
        table(["row", "limit", "tt", "slow", "fast", "margin", "status", "from"], result_rows),
        "",
    ]
    if unmet:
        text += [f"Rows not met in this run: {', '.join(unmet)}. They are listed in signoff/pending.", ""]

    text += ["## Model agreement", ""]
    model_rows = []
    for corner in CORNERS:
        figures = model[corner]
        model_rows.append([corner] + [number(figures[key]) for key in MODEL_FIGURES])
    text += [
        "The real-number model is fitted at each corner from block simulations of that corner (unit and "
        "proportional-cell current on the extracted array, the extracted comparator's offset and decision "
        "delay) and run beside the transistors at 200 uA on the same load ramp (ripple bench). Means are "
        "VOUT minus VREF.",
        "",
        table(["corner", "model minus transistors (mV)", "model mean (mV)", "transistor mean (mV)",
               "model ripple (mV)", "transistor ripple (mV)", "model undershoot, 100 to 300 uA (mV)"],
              model_rows),
        "",
        "## Comparator",
        "",
        "Offset bench over the locked mismatch samples, on the extracted comparator (the sign-off run) "
        "and on its schematic (`make comparator-schematic`, the same samples): the offset is the input "
        "against INN at which the decision changes; the kick is INN's mean less its lowest value through "
        "the 10 kOhm reference source; the decision time is the slower of two decisions 10 uV either "
        "side of the sample's own trip point. The kick at nominal devices is the kick bench's, with "
        "INP held 2 mV either side of VREF. Sigma is the samples' standard deviation.",
        "",
        table(["corner", "view", "samples", "offset mean (mV)", "sigma (mV)", "mean -+ 3 sigma (mV)",
               "kick, nominal (mV)", "kick, samples (mV)", "decision, samples (ns)"], comparator),
        "",
        f"At nominal devices the extracted comparator decides in {decision[0]:.2f} ns at slow, 10 uV "
        "beyond its first edge's trip point (decision_time row of signoff/ldo_comparator.toml, at "
        "most 35 ns).",
        "",
        f"The path row's figure is the least of three slacks at 0.76 V, slow, 0 C (path bench): the "
        f"worst flop-to-flop setup path {slacks['flop_slack_ns']:.2f} ns, the half-period path from "
        f"the comparator's decision to the register {slacks['half_slack_ns']:.2f} ns, and the tightest "
        f"hold path between clock branches {slacks['hold_slack_ns']:.2f} ns.",
        "",
        "## Limit cycle",
        "",
        f"The ripple bench reads the limit cycle at 200 uA over {post.RIPPLE_WINDOW / post.PERIOD:.0f} clocks "
        f"from {1e6 * post.SETTLE:g} us after the load ramp. The project holds its longest run of equal decisions to two at these corners (its "
        "limit_cycle row), so that a rule that acts on longer runs stays idle in steady state; the "
        "crossings, with their misses, are in doc/crossings.md.",
        "",
        table(["corner", "ripple, peak to peak", "longest run of equal decisions"], limit_cycle),
        "",
        "## Current budget",
        "",
        table(["part", "current at 0.80 V, 40 uA, tt", "budget"], current_budget(quiescent)),
        "",
        "## Layout",
        "",
        f"The switch array is {array_area:.0f} um2 (`signoff run signoff/ldo_array.toml`). "
        + full_on_text(array_values.get("full_on_current", []), limits["corner"]),
        "",
        "![switch array](ldo_array.png)",
        "",
        f"The comparator is {comparator_area:.0f} um2 (`signoff run signoff/ldo_comparator.toml`), "
        "most of it the four plates of the 20 pF VREF filter.",
        "",
        "![comparator](ldo_comparator.png)",
        "",
        f"The decoupling bank is {decap_area:.0f} um2 (`signoff run signoff/ldo_decap.toml`): "
        f"{bank_capacitance:.2f} pF at fast, the kit's lowest MIM setting (at least 27 pF), behind "
        + ", ".join(f"{bank_damping[corner]:.2f}" for corner in CORNERS)
        + " ohm at " + ", ".join(CORNERS) + " (5 to 12 ohm).",
        "",
        "![decoupling bank](ldo_decap.png)",
        "",
        f"The analog blocks take {array_area + comparator_area + decap_area:.0f} um2 in all, before "
        "the controller and the top-level wiring are placed.",
        "",
        "## Plots",
        "",
    ]
    for name, caption in made:
        text += [f"![{caption}]({relative / name})", "", f"{caption[0].upper()}{caption[1:]} (same run).", ""]
    if missing:
        text += ["Plots not drawn, because the run lacks their data:", ""]
        text += [f"- {item}" for item in missing] + [""]

    out.write_text("\n".join(text))
    return unmet, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ldo")
    parser.add_argument("--array-run", default="build/signoff/ldo_array")
    parser.add_argument("--comparator-run", default="build/signoff/ldo_comparator")
    parser.add_argument("--decap-run", default="build/signoff/ldo_decap")
    parser.add_argument("--schematic", default="build/sim/comparator_schematic")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args(argv)
    try:
        unmet, missing = build(arguments.run, arguments.array_run, arguments.comparator_run, arguments.decap_run,
                               arguments.schematic, arguments.out, arguments.plots)
    except (DatasheetError, MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}; rows not met: {len(unmet)}; plots missing: {len(missing)}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
