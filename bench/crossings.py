#!/usr/bin/env python3
"""Runs each block's shortest bench and the ripple bench once at the crossings of the
specification's ranges that the three sign-off corners leave out, and writes doc/crossings.md.

Outside CI: `make crossings`. Each case is one `signoff sim` with one thread in its own folder
under build/crossings; rows are judged by signoff, and the plan's budgets that no row judges
(unit current, decision time) and the limit cycle's goals are compared here. A case that prints
no figure is a miss, and the command exits 1 when any case could not run.
"""
import argparse
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path("build/crossings")
REPORT = Path("doc/crossings.md")
CONFIG = "bench/crossings.toml"
PARALLEL = 4
TIMEOUT_MINUTES = 60
SAMPLES = 5


@dataclass
class Crossing:
    name: str
    corner: str
    at: str = ""
    vdd: float = 0.76


@dataclass
class Bench:
    name: str
    config: str
    shown: list
    options: list = field(default_factory=list)
    budgets: list = field(default_factory=list)  # plan budgets that no row judges
    label: str = ""

    @property
    def title(self):
        return self.label or self.name


@dataclass
class Budget:
    figure: str
    least: float = None
    most: float = None
    min_vdd: float = 0.0  # judged only where the supply reaches the figure's condition


# CROSSINGS
CROSSINGS = [
    Crossing("ss, 0.76 V, 70 C, passives wcs", "slow", "temp=70", 0.76),
    Crossing("ff, 0.76 V, 70 C, passives bcs", "fast", "vdd=0.76", 0.76),
    Crossing("ff, 1.0 V, 0 C, passives bcs", "fast", "temp=0", 1.0),
    Crossing("ss, 0.76 V, 0 C, passives bcs", "slow_res_bcs", "", 0.76),
    Crossing("ff, 1.0 V, 70 C, passives wcs", "fast_res_wcs", "", 1.0),
]

# BENCHES
BENCHES = [
    # The limit cycle's goals (signoff/ldo.toml's ripple_goal and limit_cycle rows name the three
    # sign-off corners alone, so they are compared here at the crossings).
    Bench("ripple", CONFIG,
          [("ripple_pp_mv", "ripple", "mV"), ("vout_error_mv", "mean error", "mV"),
           ("longest_equal_run", "longest run", "decisions")],
          budgets=[Budget("ripple_pp_mv", most=3), Budget("longest_equal_run", most=2)]),
    Bench("offset", CONFIG,
          [("offset_mv", "offset", "mV"), ("decision_ns", "decision", "ns"), ("kick_mv", "kick", "mV")],
          options=["--samples", str(SAMPLES)],
          budgets=[Budget("decision_ns", most=35)]),
    Bench("unit_iv", CONFIG,
          [("unit_ua_60mv", "unit at 60 mV", "uA"), ("unit_ua_300mv", "unit at 0.3 V", "uA"),
           ("pcell_ratio_60mv", "cell ratio", "units")],
          budgets=[Budget("unit_ua_60mv", least=8.5), Budget("unit_ua_300mv", most=50, min_vdd=1.0)]),
    Bench("array_iv", "bench/crossings_array.toml", [("full_on_ua", "full on", "uA")]),
]

# FOLLOW-UP
# The offset row's 3 sigma over a few samples is a coarse estimate, so where the few samples
# miss, the crossing runs again with the row's own 30 samples.
OFFSET_30 = Bench("offset", CONFIG, BENCHES[1].shown, options=["--samples", "30"],
                  budgets=BENCHES[1].budgets, label="offset, 30 samples")
FOLLOW_UP = [(CROSSINGS[1], OFFSET_30)]

NUMBER = r"-?[0-9]+(?:[.][0-9]+)?(?:e[-+]?[0-9]+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:[.][.]({NUMBER}))?", re.I)
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


@dataclass
class Case:
    crossing: Crossing
    bench: Bench

    @property
    def folder(self):
        corner = self.crossing.corner + ("_" + self.crossing.at.replace("=", "_") if self.crossing.at else "")
        return OUTPUT / f"{self.bench.title.replace(', ', '_').replace(' ', '_')}_{corner}"

    @property
    def command(self):
        words = ["signoff", "sim", self.bench.config, self.bench.name, "--corner", self.crossing.corner]
        if self.crossing.at:
            words += ["--at", self.crossing.at]
        return words + self.bench.options + ["-j", "1", "--out", str(self.folder)]


# RUNNING
def run(case):
    case.folder.parent.mkdir(parents=True, exist_ok=True)
    log = case.folder.parent / f"{case.folder.name}.log"
    try:
        done = subprocess.run(case.command, cwd=ROOT, capture_output=True, text=True,
                              timeout=60 * TIMEOUT_MINUTES)
        output, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as expired:
        output, code = f"timed out after {TIMEOUT_MINUTES} minutes\n{expired.stdout or ''}", -1
    (ROOT / log).write_text(output)
    return judge(case, output, code)


def figures_of(output, bench):
    for line in output.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            return {name: (float(low), float(high or low)) for name, low, high in
                    FIGURE.findall(line.split(": ", 1)[1])}
    return {}


def judge(case, output, code):
    figures = figures_of(output, case.bench.name)
    misses = []
    rows = []
    for line in output.splitlines():
        match = ROW.match(line)
        if match:
            name, status, detail = match.groups()
            rows.append(f"{name}: {status}, " + re.sub(r"[)] at [^,;]*", ")", detail))
            if not status.startswith("met"):
                misses.append(f"row {name} {status}")
    for budget in case.bench.budgets:
        if case.crossing.vdd < budget.min_vdd:
            continue
        if budget.figure not in figures:
            misses.append(f"no {budget.figure}")
            continue
        low, high = figures[budget.figure]
        if budget.least is not None and low < budget.least:
            misses.append(f"{budget.figure} {low:.4g} under {budget.least:g}")
        if budget.most is not None and high > budget.most:
            misses.append(f"{budget.figure} {high:.4g} over {budget.most:g}")
    shown = [f"{label} {format_range(figures[name])} {unit}"
             for name, label, unit in case.bench.shown if name in figures]
    if not shown:
        errors = [line.strip() for line in output.splitlines() if "rror" in line or "timed out" in line]
        misses.insert(0, errors[0] if errors else f"no figure printed (exit {code})")
    elif code != 0 and not misses:
        misses.insert(0, f"signoff sim exited with {code}")
    source = "netlists not stated"
    for line in output.splitlines():
        if line.startswith("Not a sign-off."):
            source = line.split(".", 1)[1].split("; runs in")[0].strip().rstrip(".")
            source = source[0].lower() + source[1:]
    return {
        "case": case,
        "ran": bool(shown),
        "figures": ", ".join(shown) or "none",
        "rows": "; ".join(rows),
        "verdict": "pass" if not misses else "miss: " + "; ".join(misses),
        "source": source,
    }


def format_range(values):
    low, high = values
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


# REPORT
def write(results):
    lines = [
        "Written by bench/crossings.py (make crossings).",
        "",
        "# Crossing runs",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's ranges that",
        "the three sign-off corners leave out. The passives-against-transistors corners are defined in",
        f"{CONFIG}, and the others move a sign-off corner's supply or temperature with --at. A row",
        "verdict comes from signoff itself, and the plan's budgets (unit current, decision time) and the",
        "limit cycle's goals (ripple, longest run of equal decisions) are compared here. A run that",
        "failed or printed no figure is a miss with its reason.",
        "",
        "| crossing | bench | command | figures | rows | result |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        case = result["case"]
        command = shlex.join(case.command[:-2])
        lines.append(f"| {case.crossing.name} | {case.bench.title} ({result['source']}) | `{command}` | "
                     f"{result['figures']} | {result['rows'] or '-'} | {result['verdict']} |")
    lines += [
        "",
        "The bench column names the netlists as signoff reports them: where it lists the blocks",
        "simulated from their schematics, every other block that the bench simulates is its extracted",
        "layout (signoff/ldo.toml: the switch array, the comparator and the decoupling bank).",
        f"Offset figures are the range over {SAMPLES} mismatch samples (30 in the follow-up), and its row",
        "judges mean plus and minus 3 sigma over those samples, both values printed. Unit current at",
        "0.3 V of headroom is judged only at 1.0 V, the one supply where the regulator sees that headroom.",
    ]
    (ROOT / REPORT).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="run only these benches, and leave the report as it is")
    arguments = parser.parse_args()
    benches = [bench for bench in BENCHES if not arguments.bench or bench.name in arguments.bench]
    cases = [Case(crossing, bench) for bench in benches for crossing in CROSSINGS]
    cases += [Case(crossing, bench) for crossing, bench in FOLLOW_UP
              if not arguments.bench or bench.name in arguments.bench]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(run, cases))
    if not arguments.bench:
        write(results)
    for result in results:
        print(f"{result['case'].bench.title:20} {result['case'].crossing.name:32} {result['verdict']}")
    return 0 if all(result["ran"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
