import os
import re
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


def fringe(text, name):
    return {line.split()[0]: (line.split()[1:3], float(line.split()[3]))
            for line in text.splitlines() if line.startswith(f"C{name}_fringe_")}


def test_merged_device_gets_its_fingers_fringe(tmp_path):
    # Four 5 um nMOS fingers have 4 x 0.2 fF/um x (5 um - 0.01 um) at each end; one device of ng=4
    # has a quarter of the fringe of its 4.99 um fingers, so 14.97 um x 0.2 fF/um is restored.
    latch = [f"X{k} out drain_p src VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.7u"
             for k in range(4)]
    done, target = run(tmp_path, latch)
    assert done.returncode == 0, done.stderr
    capacitors = fringe(target.read_text(), "X0")
    assert capacitors["CX0_fringe_source"] == (["drain_p", "src"], pytest.approx(2.994e-15))
    assert capacitors["CX0_fringe_drain"] == (["drain_p", "out"], pytest.approx(2.994e-15))


def test_pmos_fringe_and_single_finger(tmp_path):
    # Two 5 um pMOS fingers: 0.1 fF/um x (5 um + 0.015 um) is restored at each end.
    done, target = run(tmp_path, FINGERS)
    text = target.read_text()
    capacitors = fringe(text, "X1")
    assert capacitors["CX1_fringe_source"] == (["gate", "VIN"], pytest.approx(5.015e-16))
    assert capacitors["CX1_fringe_drain"] == (["gate", "drain"], pytest.approx(5.015e-16))
    assert not fringe(text, "X3")


def test_fringe_values_are_the_kits(tmp_path):
    # The kit's cards give cfrw as 2e-16/ng and 1e-16/ng and dwq as -1e-8 and 1.5e-8 m.
    sys.path.insert(0, str(SCRIPT.parent))
    import merge_fingers
    cards = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    for model, card in (("sg13_lv_nmos", "sg13g2_lv_nmos_psp "), ("sg13_lv_pmos", "sg13g2_lv_pmos_psp ")):
        body = cards.split(".model " + card, 1)[1].split(".model", 1)[0]
        cfrw = re.search(r"cfrw\s*=\s*'([0-9.e+-]+)\s*/\s*ng'", body)
        dwq = re.search(r"dwq\s*=\s*([-0-9.e+]+)\s", body)
        assert (float(cfrw.group(1)), float(dwq.group(1))) == merge_fingers.FRINGE[model]
