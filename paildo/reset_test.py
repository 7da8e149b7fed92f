"""Unknown controller outputs in reset and after release, in Icarus on the RTL and on the synthesised netlist.

Run as `python3 -m paildo.reset_test` in the project root, after `make flow`.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "bench/controller_reset_tb.sv"
NETLIST = ROOT / "build/flow/final/ldo_controller.synth.v"
TIME_LIMIT = 300  # seconds for each compile and run


class ResetTestError(RuntimeError):
    pass


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise ResetTestError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise ResetTestError(f"no cell model {model}")
    return models


def simulate(name, sources, work):
    """Compile and run the testbench around one view; returns its counts by name."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise ResetTestError(f"{name}: no file {source}")
    image = Path(work) / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), *map(str, sources)],
                           capture_output=True, text=True, timeout=TIME_LIMIT)
    if build.returncode != 0:
        raise ResetTestError(f"{name}: iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIME_LIMIT)
    if run.returncode != 0:
        raise ResetTestError(f"{name}: vvp failed:\n{run.stdout}{run.stderr}")

    counts = dict(re.findall(r"^(\w+) = ([0-9]+)$", run.stdout, re.MULTILINE))
    for key in ("unknown_in_reset", "unknown_after_release", "stimulus_errors", "unknown_bits"):
        if key not in counts:
            raise ResetTestError(f"{name}: the testbench printed no {key}:\n{run.stdout}")
    counts = {key: int(value) for key, value in counts.items()}
    if counts["stimulus_errors"]:
        raise ResetTestError(f"{name}: the register never filled or drained:\n{run.stdout}")
    return counts


def views(netlist=NETLIST):
    return {
        "rtl": [ROOT / "rtl/ldo_controller.sv", ROOT / "sim/sg13g2_lgcp_1.v"],
        "netlist": [Path(netlist), *cell_models()],
    }


def reset_unknown_bits(netlist=NETLIST, report=None):
    """Unknown output bits over both views; report, if given, receives each view's counts."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResetTestError(f"no synthesised netlist {netlist}; run make flow")
    total = 0
    with tempfile.TemporaryDirectory() as work:
        for name, sources in views(netlist).items():
            counts = simulate(name, sources, work)
            if report is not None:
                report[name] = counts
            total += counts["unknown_bits"]
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = Path(argv[0]) if argv else NETLIST
    report = {}
    try:
        total = reset_unknown_bits(netlist, report)
    except (ResetTestError, subprocess.TimeoutExpired) as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    for name, counts in report.items():
        print(f"{name}_unknown_in_reset = {counts['unknown_in_reset']}")
        print(f"{name}_unknown_after_release = {counts['unknown_after_release']}")
    print(f"reset_unknown_bits = {total}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
