import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("bench", ["load_step", "supply_step", "offset", "unit_iv"])
def test_bench_without_load_refuses_iload(bench):
    run = dry_run("sim", f"BENCH={bench}", "ILOAD=300u")
    assert run.returncode != 0
    assert f"BENCH={bench} takes no ILOAD" in run.stderr
    assert "ripple regulation quiescent startup" in run.stderr


def test_mc_refuses_iload():
    run = dry_run("mc", "ILOAD=300u")
    assert run.returncode != 0
    assert "BENCH=offset takes no ILOAD" in run.stderr


@pytest.mark.parametrize("bench", ["ripple", "regulation", "quiescent", "startup"])
def test_bench_with_load_passes_iload(bench):
    run = dry_run("sim", f"BENCH={bench}", "ILOAD=300u")
    assert run.returncode == 0, run.stderr
    assert f"signoff sim signoff/ldo.toml {bench} --corner tt" in run.stdout
    assert "--at iload=300u" in run.stdout


def test_unknown_bench_refused():
    run = dry_run("sim", "BENCH=transient")
    assert run.returncode != 0
    assert "BENCH=transient is not accepted" in run.stderr


@pytest.mark.parametrize("bench, flow", [("ripple", False), ("offset", False), ("quiescent", True), ("path", True)])
def test_sim_builds_only_what_the_bench_needs(bench, flow):
    run = dry_run("-B", "sim", f"BENCH={bench}")
    assert run.returncode == 0, run.stderr
    assert ("flow/run.sh" in run.stdout) == flow
    assert ("sim/build_cosim.sh" in run.stdout) == (bench in ("ripple", "quiescent"))


@pytest.mark.parametrize("bench, plotted", [("ripple", True), ("load_step", True), ("offset", False)])
def test_sim_plots_the_waveform_benches(bench, plotted):
    run = dry_run("sim", f"BENCH={bench}", "CORNER=slow")
    assert run.returncode == 0, run.stderr
    assert f"--out build/sim/{bench}_slow" in run.stdout
    assert (f"paildo.waveplot build/sim/{bench}_slow build/sim/{bench}_slow/vout.png" in run.stdout) == plotted


@pytest.mark.parametrize("argument, accepted", [
    ("VIN=0.69", False), ("VIN=0.70", True), ("VIN=1.32", True), ("VIN=1.33", False), ("VIN=-1", False),
    ("TEMP=-41", False), ("TEMP=-40", True), ("TEMP=125", True), ("TEMP=126", False),
    ("ILOAD=0.9u", False), ("ILOAD=1u", True), ("ILOAD=1m", True), ("ILOAD=1001u", False), ("ILOAD=5", False),
    ("ILOAD=500n", False),
])
def test_arguments_out_of_range_refused(argument, accepted):
    run = dry_run("sim", argument)
    assert (run.returncode == 0) == accepted, run.stderr
    if accepted:
        assert "signoff sim signoff/ldo.toml ripple" in run.stdout
    else:
        assert f"{argument} is out of range" in run.stderr
        assert "signoff sim" not in run.stdout


def test_mc_refuses_temperature_out_of_range():
    run = dry_run("mc", "TEMP=150")
    assert run.returncode != 0
    assert "TEMP=150 is out of range; give -40 to 125 degrees Celsius" in run.stderr


def test_model_targets_run_the_ripple_bench():
    run = dry_run("model-load-sweep", "CORNER=slow")
    assert run.returncode == 0, run.stderr
    assert "PAILDO_MODEL_ONLY=1 signoff sim signoff/ldo.toml ripple --corner slow" in run.stdout
    assert "paildo.model_records load-sweep build/model/slow/fit/spec/ripple/slow" in run.stdout
    run = dry_run("model-compare")
    assert run.returncode == 0, run.stderr
    assert "paildo.model_compare build/model/tt/compare/spec/ripple/tt/command.log" in run.stdout


def test_model_bench_is_gone():
    run = dry_run("sim", "BENCH=model")
    assert run.returncode != 0
    assert "BENCH=model is not accepted" in run.stderr
