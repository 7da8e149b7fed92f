"""The controller bench: the self-checking loop testbench and the reset test, both in Icarus.

Run as `python3 -m paildo.controller_bench` from the project root (signoff's command bench
`controller`). Prints failures and reset_unknown_bits, and exits non-zero when either cannot run.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from paildo import reset_test

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "bench" / "controller_tb.sv"
MODEL = [ROOT / "model" / name for name in (
    "ldo_comparator_model.sv", "ldo_array_model.sv", "ldo_output_model.sv", "ldo_loop_model.sv")]
RTL = [ROOT / "rtl" / "ldo_controller.sv", ROOT / "sim" / "sg13g2_lgcp_1.v"]
CHECK_LINE = re.compile(r"^check (\w+) ran (\d+) failed (\d+)$", re.M)
FAILURES_LINE = re.compile(r"^failures = (\d+)$", re.M)
TIMEOUT = 600  # seconds for one simulation; the loop bench takes about 35


class BenchError(RuntimeError):
    """The bench could not be built or run, or printed no verdict."""


def require(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on PATH")


def parse(output):
    """Failures from the testbench's summary; every check must have reported and run."""
    checks = CHECK_LINE.findall(output)
    verdict = FAILURES_LINE.findall(output)
    if not checks or len(verdict) != 1:
        raise BenchError("the testbench printed no complete summary")
    failures = int(verdict[0])
    counted = sum(int(failed) + (int(ran) == 0) for _name, ran, failed in checks)
    if counted != failures:
        raise BenchError(f"the summary counts {failures} failures but its checks add up to {counted}")
    return failures


def loop_failures(folder, defines=()):
    require("iverilog")
    require("vvp")
    for source in [TESTBENCH, *MODEL, *RTL]:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = Path(folder) / "controller_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)]
                           + [f"-D{name}" for name in defines] + [str(TESTBENCH)]
                           + [str(source) for source in MODEL + RTL],
                           capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT)
    (Path(folder) / "controller_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("check "):
            print(line)
        elif line.startswith("split ") or line.startswith("island "):
            print(f"# {line}")
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return parse(run.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/controller")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = loop_failures(folder)
        views = {}
        unknown = reset_test.reset_unknown_bits(report=views)
        for view, counts in views.items():
            print(f"# reset test on the {view}: {counts}")
    except (BenchError, reset_test.ResetTestError, subprocess.TimeoutExpired, OSError) as error:
        print(f"controller bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
