import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_split_codes_heal(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "heal.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/controller_heal_tb.sv"),
         str(ROOT / "rtl/ldo_controller.sv"), str(ROOT / "sim/sg13g2_lgcp_1.v")],
        check=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    figures = [line for line in run.stdout.splitlines() if line.startswith("heal_errors = ")]
    assert figures, f"the testbench printed no heal_errors line:\n{run.stdout}"
    assert figures[-1] == "heal_errors = 0", run.stdout


FAR_ISLAND = re.compile(r"^# split eight-unit island 20 above the boundary: healed in (-?\d+) clocks$", re.M)


def test_far_island_heals_in_the_loop(tmp_path, capsys):
    from paildo import controller_bench
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    assert controller_bench.loop_failures(tmp_path) == 0
    clocks = FAR_ISLAND.findall(capsys.readouterr().out)
    assert len(clocks) == 1, "the loop bench printed no far-island case"
    assert 0 < int(clocks[0]) <= 100
