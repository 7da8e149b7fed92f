"""Figures of the controller's OpenROAD flow, from the reports that flow/run.sh leaves in its final folder.

Run as `python3 -m paildo.flow_report FINAL`.
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations", "antenna_violations")
COUNTS = TIMING_KEYS[2:]
GATE_CELL = "sg13g2_lgcp_1"
GATES = 22  # four quarter gates, sixteen group gates, the synchroniser and the flag


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text()


def timing_figures(path):
    """The `name = number` lines of one corner's report, every key present exactly once."""
    figures = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)", line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{path}: {name} given twice")
        figures[name] = float(value)
    missing = [key for key in TIMING_KEYS if key not in figures]
    if missing:
        raise FlowError(f"{path}: missing {', '.join(missing)}")
    return figures


def route_violations(path):
    """The detailed router's last count of violations, from a log that ends its routing."""
    text = read_text(path)
    counts = re.findall(r"DRT-0199\]\s+Number of violations = ([0-9]+)", text)
    if not counts or "DRT-0198" not in text:
        raise FlowError(f"{path}: no completed detailed routing")
    return int(counts[-1])


def gate_count(path):
    return len(re.findall(rf"^\s*{GATE_CELL}\s", read_text(path), re.MULTILINE))


def figures(final):
    final = Path(final)
    for netlist in ("ldo_controller.synth.v", "ldo_controller.v"):
        found = gate_count(final / netlist)
        if found != GATES:
            raise FlowError(f"{netlist} holds {found} {GATE_CELL}, expected {GATES}")

    corners = {corner: timing_figures(final / f"timing_{corner}.rpt") for corner in CORNERS}
    violations = route_violations(final / "route.log")
    violations += sum(int(corner[key]) for corner in corners.values() for key in COUNTS)
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners.values()),
        "violations": violations,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m paildo.flow_report FINAL", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
