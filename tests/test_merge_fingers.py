import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"

HEADER = ".subckt cell VIN VSS VOUT EN\n"
FINGERS = [
    # the first finger sets the orientation; the second is drawn the other way round
    "X1 drain gate VIN VIN sg13_lv_pmos ad=1p pd=5u as=2p ps=10u w=5u l=0.18u pre_layout=0",
    "X2 VIN gate drain VIN sg13_lv_pmos ad=3p pd=12u as=4p ps=20u w=5u l=0.18u pre_layout=0",
    "X3 gate EN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0",
    "X4 VOUT drain VSS rppd l=11.6u w=0.5u b=0",
    "Cw0 EN gate 1.5e-15",
]


def run(tmp_path, lines):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(HEADER + "\n".join(lines) + "\n.ends\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)
    return done, target


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_add_up_in_orientation(tmp_path):
    done, target = run(tmp_path, FINGERS)
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    nodes, parameters = device(text, "X1")
    assert nodes == ["drain", "gate", "VIN", "VIN", "sg13_lv_pmos"]
    assert parameters["w"] == "10u" and parameters["ng"] == "2" and parameters["l"] == "0.18u"
    # X2's source area lies on the first finger's drain net
    assert parameters["ad"] == "5p" and parameters["as"] == "5p"
    assert parameters["pd"] == "25u" and parameters["ps"] == "22u"
    assert not any(line.startswith("X2 ") for line in text.splitlines())


def test_other_devices_and_capacitors_stay(tmp_path):
    done, target = run(tmp_path, FINGERS)
    text = target.read_text()
    _, driver = device(text, "X3")
    assert driver["w"] == "0.5u" and driver["ng"] == "1"
    assert "X4 VOUT drain VSS rppd l=11.6u w=0.5u b=0" in text
    assert "Cw0 EN gate 1.5e-15" in text


def test_other_gate_or_length_not_merged(tmp_path):
    other = FINGERS[1].replace(" gate ", " gate2 ", 1)
    longer = FINGERS[1].replace("l=0.18u", "l=0.5u").replace("X2", "X5")
    done, target = run(tmp_path, [FINGERS[0], other, longer])
    text = target.read_text()
    assert device(text, "X1")[1]["ng"] == "1"
    assert device(text, "X2")[1]["ng"] == "1"
    assert device(text, "X5")[1]["ng"] == "1"


def test_shorted_dummy_left_out(tmp_path):
    dummy = "X6 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4.5u l=2u"
    gate_only = "X7 VSS VSS drain VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4.5u l=2u"
    done, target = run(tmp_path, FINGERS + [dummy, gate_only])
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert not any(line.startswith("X6 ") for line in text.splitlines())
    assert device(text, "X7")[1]["ng"] == "1"
    assert "1 shorted dummies left out" in text.splitlines()[0]


@pytest.mark.parametrize("line", [
    "X1 drain gate VIN VIN sg13_lv_pmos ad=1p pd=5u as=2p ps=10u w=5x l=0.18u",
    "X1 drain gate VIN VIN sg13_lv_pmos ad=1p pd=5u as=2p ps=10u l=0.18u",
    "X1 drain gate VIN VIN sg13_lv_pmos ad=1p pd=5u as=2p ps=10u w=5u l=0.18u m=2",
    "X1 drain gate VIN VIN sg13_lv_pmos ad=1p pd 5u as=2p ps=10u w=5u l=0.18u",
])
def test_unreadable_device_fails(tmp_path, line):
    done, target = run(tmp_path, [line])
    assert done.returncode == 1
    assert not target.exists()


def test_no_transistor_fails(tmp_path):
    done, target = run(tmp_path, [FINGERS[3], FINGERS[4]])
    assert done.returncode == 1
    assert "no transistor" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
