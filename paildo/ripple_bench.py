"""Command bench `ripple`: the whole circuit at 200 uA, and the loop model fitted beside it and run on the same stimulus.

Run by signoff in the project root, with the corner in SIGNOFF_* and every file in $SIGNOFF_DIR.
The transistors' figures keep the names that `python3 -m paildo.post ripple` prints; every model
figure starts with model_. With --model-only, or PAILDO_MODEL_ONLY=1 in the environment, it fits
and runs the model alone.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from paildo import fit, measure, post

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/ldo_comparator_model.sv", "model/ldo_array_model.sv", "model/ldo_output_model.sv",
                 "model/ldo_loop_model.sv", "model/ldo_loop_run.sv",
                 "rtl/ldo_controller.sv", "sim/sg13g2_lgcp_1.v"]
TABLE_POINTS = 71   # ldo_array_model's Points
VOUT_START = 0.7015  # as the decks start the output network
WHOLE_CIRCUIT = "bench/ripple.sp"


def steady_stop_us(iload):
    """The length of bench/ripple.sp at this load: ramp, settling and the ripple window."""
    return 1e6 * (post.load_ramp(0.0, iload)[1] + post.SETTLE + post.RIPPLE_WINDOW)


class BenchError(RuntimeError):
    pass


# PARAMETERS

_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a plain SPICE number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters_of(lines):
    """{name: text} of the single-assignment .param lines; a later line wins, as in ngspice."""
    found = {}
    for line in lines:
        match = _PARAMETER.match(line.strip())
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


# DECKS

def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    osdi = kit / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


PROJECT_FOLDERS = ("design/", "bench/", "sim/")


def project_lines(path):
    """The lines of a deck or fragment with the project's own includes written out in place.

    ngspice would look for a nested relative include beside the file that holds it, not in the project.
    """
    body = []
    for line in (ROOT / path).read_text().splitlines():
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            if target.startswith(PROJECT_FOLDERS):
                body += project_lines(target)
                continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return body


def deck(template, folder, name, header, netlist, extra=()):
    """The template with the corner's header, the bench's cells and EXTRA after its title line.

    The project's own includes are written out and $ROOT points into the project, since ngspice runs
    in FOLDER. A .param default of the template that the header also sets (iload under signoff's
    --at) is dropped, so that the header's value is the only one.
    """
    lines = project_lines(template)
    replaced = parameters_of(Path(header).read_text().splitlines())
    body = [line for line in lines[1:]
            if not ((match := _PARAMETER.match(line.strip())) and match.group(1).lower() in replaced)]
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in extra]
    path = folder / name
    path.write_text("\n".join([lines[0]] + includes + body) + "\n")
    return path


def deck_parameter(path, header, name):
    """A parameter of a written deck as ngspice sees it, the header's value before the deck's."""
    lines = Path(path).read_text().splitlines() + Path(header).read_text().splitlines()
    found = parameters_of(lines)
    if name not in found:
        raise BenchError(f"{Path(path).name} sets no .param {name}")
    return spice_number(found[name])


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def start_ngspice(folder, deck_path):
    log = open(folder / (deck_path.stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(process, folder, deck_path):
    code = process.wait()
    log = (folder / (deck_path.stem + ".log")).read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice {deck_path.name} exited with {code}; see {deck_path.stem}.log")
    for line in log.splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise BenchError(f"ngspice {deck_path.name}: {line.strip()}")
    return log


# BLOCK FITS

def fit_array(folder):
    data = fit.read_sweep(folder / "array_iv.txt", ["headroom", "units", "pcell", "off"])
    if len(data["headroom"]) != TABLE_POINTS:
        raise BenchError(f"array sweep has {len(data['headroom'])} points, the model's tables {TABLE_POINTS}")
    return fit.array_tables(data["headroom"], data["units"], data["pcell"], data["off"])


def fit_comparator(log):
    names = ["trip_inn_mv", "trip_source_mv"] + [f"decision_ns_{overdrive:g}" for overdrive in fit.OVERDRIVES_MV]
    values = fit.read_echoes(log, names)
    delays = [values[f"decision_ns_{overdrive:g}"] for overdrive in fit.OVERDRIVES_MV]
    delay_1mv, tau = fit.decision_delay(fit.OVERDRIVES_MV, delays)
    return values, delay_1mv, tau


def fit_corner(folder, header, netlist):
    """Block runs at the corner and the parameter file; returns it with the model_fit_ figures."""
    array_deck = deck("bench/model_array.sp", folder, "model_array.sp", header, netlist)
    finish_ngspice(start_ngspice(folder, array_deck), folder, array_deck)
    tables = fit_array(folder)

    comparator_deck = deck("bench/model_comparator.sp", folder, "model_comparator.sp", header, netlist,
                           [ROOT / "bench/board.spice", stdcells()])
    log = finish_ngspice(start_ngspice(folder, comparator_deck), folder, comparator_deck)
    trips, delay_1mv, tau = fit_comparator(log)

    scalars = {"offset_mv": trips["trip_source_mv"], "delay_ns": delay_1mv, "tau_ns": tau,
               "step_v": tables["step_v"], "leak_a": tables["leak_a"]}
    parameters = folder / "model_parameters.txt"
    fit.write_parameters(parameters, scalars, {"unit_a": tables["unit_a"], "pcell_a": tables["pcell_a"]})
    figures = {
        "model_fit_offset_mv": trips["trip_source_mv"],
        "model_fit_trip_inn_mv": trips["trip_inn_mv"],
        "model_fit_delay_1mv_ns": delay_1mv,
        "model_fit_tau_ns": tau,
        "model_fit_unit_ua_60mv": 1e6 * fit.at_headroom(tables, "unit_a", 0.06),
        "model_fit_pcell_ratio_60mv": fit.at_headroom(tables, "pcell_a", 0.06) / fit.at_headroom(tables, "unit_a", 0.06),
    }
    return parameters, figures


# MODEL RUNS

def build_model(folder):
    binary = Path(folder).resolve() / "ldo_loop_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, waves, parameters, vdd, iload, stop_us, step_us=None, iload_step=None):
    command = ["vvp", "-n", str(binary), f"+parameters={parameters}", f"+vdd={vdd}", f"+iload={iload}",
               f"+stop_us={stop_us}", f"+waves={waves}", f"+ramp_slew={post.LOAD_SLEW}",
               f"+ramp_rise={post.LOAD_RISE * 1e9}",
               f"+vout_start={VOUT_START}"]
    if step_us is not None:
        command += [f"+step_us={step_us}", f"+iload_step={iload_step}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(waves).stem + ".log")).write_text(log)
    if result.returncode != 0 or "$finish called" not in log or "FATAL" in log.upper():
        raise BenchError(f"model run {waves} failed: {log.strip()[-400:]}")
    return folder / waves


def model_steady(binary, folder, parameters, vdd, iload, stop_us=None, name="model_steady.txt"):
    stop_us = steady_stop_us(iload) if stop_us is None else stop_us
    waves = run_model(binary, folder, name, parameters, vdd, iload, stop_us)
    return post.steady(measure.read_waves(waves, ["vout", "iload", "rail", "rst_n"]), post.RIPPLE_WINDOW)


def model_step_waves(binary, folder, parameters, vdd, low, high, name, step_at):
    """VOUT of a model load step from LOW to HIGH at STEP_AT, its mean before the step and the run's end."""
    stop = step_at + post.LOAD_END - post.LOAD_STEP
    waves = run_model(binary, folder, name, parameters, vdd, low, stop * 1e6, step_us=step_at * 1e6, iload_step=high)
    data = measure.read_waves(waves, ["vout", "iload"])
    before = measure.time_mean(data["time"], data["vout"], step_at - post.BEFORE_STEP, step_at)
    return data["time"], data["vout"], before, stop


def model_undershoot(binary, folder, parameters, vdd, low, high, name="model_load_step.txt", step_at=post.LOAD_STEP):
    time, vout, before, stop = model_step_waves(binary, folder, parameters, vdd, low, high, name, step_at)
    return 1e3 * measure.undershoot(time, vout, before, step_at, stop)


def model_load_step(binary, folder, parameters, vdd, low, high, name="model_load_step.txt", step_at=post.LOAD_STEP):
    """Undershoot and recovery into VREF +-20 mV, as the load-step bench measures them."""
    time, vout, before, stop = model_step_waves(binary, folder, parameters, vdd, low, high, name, step_at)
    drop = measure.undershoot(time, vout, before, step_at, stop)
    back = measure.settle_time(time, vout, post.VREF - post.BAND, post.VREF + post.BAND,
                               step_at, stop, post.RECOVERED_HOLD)
    return {"undershoot_mv": 1e3 * drop, "recovery_cycles": measure.cycles(back, post.PERIOD)}


# BENCH

def transistor_figures(folder):
    """The figures of `python3 -m paildo.post ripple` from the whole circuit's waves.txt."""
    figures, columns = post.BENCHES["ripple"]
    return figures(measure.read_waves(folder / "waves.txt", columns))


def run(folder, header, netlist, vdd, transistors=True):
    """Every figure of the bench, in print order. The whole circuit runs beside the block fits and the model."""
    spiceinit(folder)
    whole_deck = deck(WHOLE_CIRCUIT, folder, "transistors.sp", header, netlist, [stdcells()])
    iload = deck_parameter(whole_deck, header, "iload")
    whole = start_ngspice(folder, whole_deck) if transistors else None
    try:
        parameters, fit_figures = fit_corner(folder, header, netlist)
        binary = build_model(folder)
        steady = model_steady(binary, folder, parameters, vdd, iload)
        # The recovery into VREF +-20 mV is left to the records: a model fitted to a comparator
        # whose trip point a fault has moved out of the band never gets there.
        undershoot = model_undershoot(binary, folder, parameters, vdd, *post.LOAD_LEVELS)
        figures = {}
        if whole is not None:
            finish_ngspice(whole, folder, whole_deck)
            figures.update(transistor_figures(folder))
            figures["model_error_mv"] = steady["vout_error_mv"] - figures["vout_error_mv"]
        figures.update({
            "model_vout_error_mv": steady["vout_error_mv"],
            "model_ripple_pp_mv": steady["ripple_pp_mv"],
            "model_undershoot_mv": undershoot,
        })
        figures.update(fit_figures)
        return figures
    finally:
        if whole is not None and whole.poll() is None:
            whole.kill()
            whole.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paildo.ripple_bench")
    parser.add_argument("--model-only", action="store_true", help="fit and run the model, not the transistors")
    arguments = parser.parse_args(argv)
    # The record targets of the Makefile fit through signoff but skip the whole-circuit run.
    model_only = arguments.model_only or os.environ.get("PAILDO_MODEL_ONLY") == "1"
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"ripple: the SIGNOFF_* environment is incomplete: {error}", file=sys.stderr)
        return 1
    if shutil.which("iverilog") is None or shutil.which("ngspice") is None:
        print("ripple: iverilog and ngspice are both needed", file=sys.stderr)
        return 1

    try:
        figures = run(folder, header, netlist, vdd, transistors=not model_only)
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
