import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "cosim"
LIBRARY = BUILD / "ldo_controller_cosim.so"
SOURCES = [
    ROOT / "rtl" / "ldo_controller.sv",
    ROOT / "sim" / "ldo_controller_cosim.v",
    ROOT / "sim" / "sg13g2_lgcp_1.v",
    ROOT / "sim" / "build_cosim.sh",
]
DECK = ROOT / "bench" / "cosim_count.sp"

# Typical corner without models, since the deck holds no MOS
HEADER = """* cosim_count by hand at tt
.option seed=1
.temp 27
.param vdd=0.8
"""
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

UP_COUNTS = {0: 0, 1: 1, 31: 31, 32: 32, 33: 33, 63: 63, 64: 64, 66: 64}
DOWN_COUNTS = {1: 63, 2: 62, 3: 61, 4: 60}
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small", re.I | re.M)


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH, so the co-simulation check cannot run")


@pytest.fixture(scope="module")
def library():
    require("ngspice")
    newest = max(source.stat().st_mtime for source in SOURCES)
    if not LIBRARY.exists() or LIBRARY.stat().st_mtime < newest:
        require("verilator")
        build = subprocess.run(
            ["bash", str(ROOT / "sim" / "build_cosim.sh"), str(BUILD)],
            capture_output=True, text=True, timeout=600,
        )
        if build.returncode != 0 or not LIBRARY.exists():
            pytest.fail(f"building {LIBRARY} failed:\n{build.stdout}\n{build.stderr}")
    return LIBRARY


def run_deck(folder):
    body = DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(HEADER + body)
    done = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder, capture_output=True, text=True, timeout=600,
    )
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}:\n{log[-3000:]}"
    errors = [match.group(0) for match in ERROR_LINE.finditer(log)]
    assert not errors, f"ngspice reported errors: {errors}\n{log[-3000:]}"
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}


def test_cosim_counts(library, tmp_path):
    figures = run_deck(tmp_path)

    for steps, count in UP_COUNTS.items():
        assert figures.get(f"count_after_{steps}") == count, f"after {steps} up-steps"
    assert figures.get("count_errors") == 0

    for steps, count in DOWN_COUNTS.items():
        assert figures.get(f"count_down_{steps}") == count, f"after {steps} down-steps"
    assert figures.get("down_errors") == 0

    assert figures.get("pen_errors") == 0
    assert figures.get("count_in_reset") == 0
