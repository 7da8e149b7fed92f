"""Command bench `model`: fits the loop model from block simulations and runs it against the transistors.

Run by signoff in the project root, with the corner in SIGNOFF_* and every file in $SIGNOFF_DIR.
With --model-only, or PAILDO_MODEL_ONLY=1 in the environment, it fits and runs the model alone.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from paildo import fit, measure, post

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/ldo_comparator_model.sv", "model/ldo_array_model.sv", "model/ldo_output_model.sv",
                 "model/ldo_loop_model.sv", "model/ldo_loop_run.sv",
                 "rtl/ldo_controller.sv", "sim/sg13g2_lgcp_1.v"]
TABLE_POINTS = 71   # ldo_array_model's Points
STEADY_LOAD = 200e-6
VOUT_START = 0.7015  # as the decks start the output network


def steady_stop_us(iload):
    """The length of bench/ripple.sp at this load: ramp, settling and the ripple window."""
    return 1e6 * (post.load_ramp(0.0, iload)[1] + post.SETTLE + post.RIPPLE_WINDOW)


class BenchError(RuntimeError):
    pass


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

    The project's own includes are written out and $ROOT points into the project, since ngspice runs in FOLDER.
    """
    lines = project_lines(template)
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in extra]
    path = folder / name
    path.write_text("\n".join([lines[0]] + includes + lines[1:]) + "\n")
    return path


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


def model_load_step(binary, folder, parameters, vdd, low, high, name="model_load_step.txt", step_at=post.LOAD_STEP):
    stop = step_at + post.LOAD_END - post.LOAD_STEP
    waves = run_model(binary, folder, name, parameters, vdd, low, stop * 1e6, step_us=step_at * 1e6, iload_step=high)
    data = measure.read_waves(waves, ["vout", "iload"])
    before = measure.time_mean(data["time"], data["vout"], step_at - post.BEFORE_STEP, step_at)
    drop = measure.undershoot(data["time"], data["vout"], before, step_at, stop)
    back = measure.settle_time(data["time"], data["vout"], post.VREF - post.BAND, post.VREF + post.BAND,
                               step_at, stop, post.RECOVERED_HOLD)
    return {"undershoot_mv": 1e3 * drop, "recovery_cycles": measure.cycles(back, post.PERIOD)}


# FIT

def fit_corner(folder, header, netlist, transistors=False):
    """Block runs and fit at the corner; with TRANSISTORS the whole circuit starts first, beside them."""
    spiceinit(folder)
    whole = None
    if transistors:
        steady_deck = deck("bench/ripple.sp", folder, "transistors_steady.sp", header, netlist, [stdcells()])
        whole = (start_ngspice(folder, steady_deck), steady_deck)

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
        "fit_offset_mv": trips["trip_source_mv"],
        "fit_trip_inn_mv": trips["trip_inn_mv"],
        "fit_delay_1mv_ns": delay_1mv,
        "fit_tau_ns": tau,
        "fit_unit_ua_60mv": 1e6 * fit.at_headroom(tables, "unit_a", 0.06),
        "fit_pcell_ratio_60mv": fit.at_headroom(tables, "pcell_a", 0.06) / fit.at_headroom(tables, "unit_a", 0.06),
    }
    return parameters, figures, whole


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paildo.model_bench")
    parser.add_argument("--model-only", action="store_true", help="fit and run the model, not the transistors")
    arguments = parser.parse_args(argv)
    # The record targets of the Makefile fit through signoff but skip the whole-circuit run.
    model_only = arguments.model_only or os.environ.get("PAILDO_MODEL_ONLY") == "1"
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the SIGNOFF_* environment is incomplete: {error}", file=sys.stderr)
        return 1
    if shutil.which("iverilog") is None or shutil.which("ngspice") is None:
        print("model: iverilog and ngspice are both needed", file=sys.stderr)
        return 1

    try:
        parameters, figures, whole = fit_corner(folder, header, netlist, transistors=not model_only)
        binary = build_model(folder)
        steady = model_steady(binary, folder, parameters, vdd, STEADY_LOAD)
        step = model_load_step(binary, folder, parameters, vdd, *post.LOAD_LEVELS)
        figures.update({"model_vout_error_mv": steady["vout_error_mv"], "ripple_pp_mv": steady["ripple_pp_mv"]})
        figures.update(step)
        if whole is not None:
            finish_ngspice(whole[0], folder, whole[1])
            transistors = post.ripple(measure.read_waves(folder / "waves.txt",
                                                         ["vout", "iload", "rail", "rst_n", "clk", "above"]))
            figures["transistor_vout_error_mv"] = transistors["vout_error_mv"]
            figures["transistor_ripple_pp_mv"] = transistors["ripple_pp_mv"]
            figures["error_mv"] = steady["vout_error_mv"] - transistors["vout_error_mv"]
    except (BenchError, measure.MeasurementError, OSError) as error:
        if "whole" in locals() and whole is not None and whole[0].poll() is None:
            whole[0].kill()
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
