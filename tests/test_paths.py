import subprocess

import numpy as np
import pytest

from paildo import paths
from paildo.paths import PathError


def ramp(start, stop, low=0.0, high=0.8):
    time = np.linspace(0.0, 10.0, 1001)
    voltage = np.interp(time, [start, stop], [low, high])
    return time, voltage


# CROSSINGS
def test_crossing_of_a_known_ramp():
    time, voltage = ramp(2.0, 4.0)
    assert paths.crossing(time, voltage, 0.4, rising=True) == pytest.approx(3.0, abs=1e-9)
    assert paths.crossing(time, voltage, 0.2, rising=True) == pytest.approx(2.5, abs=1e-9)


def test_crossing_takes_the_edge_asked_for():
    time, voltage = ramp(2.0, 4.0, low=0.8, high=0.0)
    assert paths.crossing(time, voltage, 0.4, rising=False) == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(PathError):
        paths.crossing(time, voltage, 0.4, rising=True)


def test_crossing_after_a_time():
    time = np.linspace(0.0, 10.0, 1001)
    voltage = np.where((time % 4.0) < 2.0, 0.0, 0.8)
    assert paths.crossing(time, voltage, 0.4, True) == pytest.approx(2.0, abs=0.01)
    assert paths.crossing(time, voltage, 0.4, True, after=3.0) == pytest.approx(6.0, abs=0.01)


def test_crossing_rejects_missing_or_garbled_waves():
    with pytest.raises(PathError):
        paths.crossing([], [], 0.4, True)
    with pytest.raises(PathError):
        paths.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.4, True)
    time, voltage = ramp(2.0, 4.0)
    with pytest.raises(PathError):
        paths.crossing(time, voltage, 0.4, True, after=5.0)


# SLACK
def test_setup_slack_arithmetic():
    # Data at 30 ns, capture clock at 2 ns of latency half a period later, 0.3 ns setup
    assert paths.setup_slack(30.0, 2.0, 0.3, 50.0) == pytest.approx(21.7)
    assert paths.setup_slack(2.0, 30.0, 0.3, 50.0) == pytest.approx(77.7)


def test_hold_slack_arithmetic():
    assert paths.hold_slack(1.5, 1.0, 0.2, 0.0) == pytest.approx(0.3)
    assert paths.hold_slack(1.0, 1.5, 0.2, 0.0) == pytest.approx(-0.7)
    assert paths.hold_slack(1.5, 1.0, -0.2, 0.0) == pytest.approx(0.7)


# FLOP BANK
def test_constraint_is_the_last_passing_offset():
    offsets = np.arange(0.0, 1.01, 0.1)
    delays = np.where(offsets >= 0.35, 0.5, np.nan)
    assert paths.constraint_from_bank(offsets, delays) == pytest.approx(0.4)
    assert paths.constraint_from_bank(offsets[::-1], delays[::-1]) == pytest.approx(0.4)


def test_constraint_counts_push_out_as_a_failure():
    offsets = np.arange(0.0, 1.01, 0.1)
    delays = np.full(offsets.size, 0.5)
    delays[offsets < 0.55] = 0.6          # 20 % late
    delays[offsets < 0.25] = np.nan
    assert paths.constraint_from_bank(offsets, delays) == pytest.approx(0.6)


def test_constraint_needs_the_limit_inside_the_range():
    offsets = np.arange(0.0, 1.01, 0.1)
    with pytest.raises(PathError):
        paths.constraint_from_bank(offsets, np.full(offsets.size, 0.5))
    with pytest.raises(PathError):
        paths.constraint_from_bank(offsets, np.full(offsets.size, np.nan))
    with pytest.raises(PathError):
        paths.constraint_from_bank(offsets[:5], np.full(4, 0.5))


# LIBERTY FUNCTIONS
def test_functions_and_side_inputs():
    assert paths.evaluate("!((A1*A2)+B1)", {"A1": 1, "A2": 1, "B1": 0}) == 0
    assert paths.evaluate("!A*B", {"A": 0, "B": 1}) == 1
    assert paths.evaluate("(A B)", {"A": 1, "B": 0}) == 0
    assert paths.evaluate("(A^B)", {"A": 1, "B": 1}) == 0
    sides = paths.sensitise("!((A1+A2)*B1)", ["A1", "A2", "B1"], "A1", True, False)
    assert sides == {"A2": 0, "B1": 1}
    with pytest.raises(PathError):
        paths.sensitise("(A*B)", ["A", "B"], "A", True, False)
    with pytest.raises(PathError):
        paths.evaluate("(A*C)", {"A": 1})
    with pytest.raises(PathError):
        paths.evaluate("((A*B)", {"A": 1, "B": 1})


# REPORTS
REPORT = """Startpoint: a (rising edge-triggered flip-flop clocked by clk')
Endpoint: b (rising edge-triggered flip-flop clocked by clk')
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
  50.0000   50.0000   clock clk' (rise edge)
   0.0000   50.0000   clock source latency
   0.0000   50.0000 v clk (in)
   0.0010   50.0010 v inv/A (sg13g2_inv_1)
   0.0500   50.0510 ^ inv/Y (sg13g2_inv_1)
   0.0010   50.0520 ^ a/CLK (sg13g2_dfrbpq_1)
   0.4000   50.4520 v a/Q (sg13g2_dfrbpq_1)
   0.0010   50.4530 v b/D (sg13g2_dfrbpq_1)
            50.4530   data arrival time

  50.0000   50.0000   clock clk' (rise edge)
   0.0000   50.0000   clock source latency
   0.0000   50.0000 v clk (in)
   0.0010   50.0010 v inv/A (sg13g2_inv_1)
   0.0500   50.0510 ^ inv/Y (sg13g2_inv_1)
   0.0010   50.0520 ^ b/CLK (sg13g2_dfrbpq_1)
   0.0500   50.1020   library hold time
            50.1020   data required time
-------------------------------------------------------------
            50.1020   data required time
           -50.4530   data arrival time
-------------------------------------------------------------
             0.3510   slack (MET)
"""


def test_report_parse():
    (path,) = paths.parse_report(REPORT)
    assert path.check == "hold"
    assert path.slack_ns == pytest.approx(0.351)
    assert path.launch_inverted and path.capture_inverted
    assert path.endpoint == "b/D"
    assert [p.name for p in path.capture][-1] == "b/CLK"
    assert not path.launch[-1].rising and path.launch[3].rising


def test_report_without_points_fails():
    broken = REPORT.replace("   0.0010   50.0520 ^ b/CLK (sg13g2_dfrbpq_1)\n", "")
    broken = "\n".join(line for line in broken.splitlines() if "(sg13g2_" not in line or "a/" in line)
    cut = broken.split("data arrival time")
    garbled = cut[0] + "data arrival time" + "\n  50.0000   50.0000   clock clk' (rise edge)\n" + \
        "   0.0500   50.1020   library hold time\n   0.3510   slack (MET)\n"
    with pytest.raises(PathError):
        paths.parse_report(garbled)


# INPUTS
def test_missing_flow_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "FLOW", tmp_path / "nokit")
    with pytest.raises(PathError):
        paths.run_sta(tmp_path)


def test_spef_without_nets_fails(tmp_path):
    spef = tmp_path / "empty.spef"
    spef.write_text('*SPEF "ieee 1481-1999"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n')
    with pytest.raises(PathError):
        paths.read_spef(spef)


def test_spef_grounds_coupling_at_its_own_node(tmp_path):
    spef = tmp_path / "two.spef"
    spef.write_text("""*C_UNIT 1 FF
*R_UNIT 1 OHM
*NAME_MAP
*1 a
*2 b
*D_NET *1 3
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1
2 *2:4 *1:3 2
*RES
1 u1:Y *1:3 10
2 *1:3 u2:A 10
*END
""")
    net = paths.read_spef(spef)["a"]
    assert ("a:3", pytest.approx(2e-15)) in net.capacitors
    assert ("b:4", pytest.approx(2e-15)) not in net.capacitors
    assert net.resistors[0] == ("u1:Y", "a:3", 10.0)


def test_half_path_starts_at_the_above_port():
    clock = [paths.Point("clk", "in", True), paths.Point("flag_gate/CLK", "sg13g2_lgcp_1", True)]
    data = [paths.Point("above", "in", True), paths.Point("input2/A", "sg13g2_buf_1", True)]
    path = paths.TimingPath("setup", 21.0, 0.0, False, 50.0, True, clock + data, [])
    assert [point.name for point in paths.from_above(path).launch] == ["above", "input2/A"]
    flop = paths.TimingPath("setup", 40.0, 0.0, False, 100.0, False, clock, [])
    assert paths.from_above(flop) is flop


# PICKS OF THE LEAST SLACK
CELLS = {"sg13g2_lgcp_1": {"gating": True}, "sg13g2_dfrbpq_1": {"next_state": "D"}}


def timing_path(check, slack, gates=("gate_a", "gate_a"), half=False):
    """A path whose launch and capture flops hang from the named clock gates."""
    def clock(gate, flop):
        return [paths.Point("clk", "in", True), paths.Point(f"{gate}/GCLK", "sg13g2_lgcp_1", True),
                paths.Point(f"{flop}/CLK", "sg13g2_dfrbpq_1", True)]
    launch = clock(gates[0], "a") + [paths.Point("a/Q", "sg13g2_dfrbpq_1", True),
                                     paths.Point("b/D", "sg13g2_dfrbpq_1", True)]
    capture = clock(gates[1], "b")
    return paths.TimingPath(check, slack, 0.0, False, 50.0 if half else 100.0, half, launch, capture)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_slack_in_either_order(order):
    reports = {
        "flop": [timing_path("setup", 9.6), timing_path("setup", 4.2), timing_path("setup", 7.0)][::order],
        "above": [timing_path("setup", 30.0, half=True), timing_path("setup", 18.5, half=True),
                  timing_path("setup", 12.0)][::order],
        "hold": [timing_path("hold", 0.9, ("gate_a", "gate_b")), timing_path("hold", 0.1),
                 timing_path("hold", 0.4, ("gate_b", "gate_a")), timing_path("hold", 2.5, ("gate_a", "gate_c")),
                 timing_path("hold", 1.7, ("gate_c", "gate_b"))][::order],
    }
    picked = paths.pick_paths(reports, CELLS)
    assert picked["flop"].slack_ns == 4.2
    assert picked["half"].slack_ns == 18.5       # the full-period path of 12.0 ns is not a half-period path
    assert [picked[f"hold{n}"].slack_ns for n in (1, 2, 3)] == [0.4, 0.9, 1.7]   # 0.1 ns stays in one branch


@pytest.mark.parametrize("order", [1, -1])
def test_least_slacks_in_either_order(order):
    results = dict(list({"flop": {"slack_ns": 9.6}, "half": {"slack_ns": 2.34}, "hold1": {"slack_ns": 0.55},
                         "hold2": {"slack_ns": 0.402}, "hold3": {"slack_ns": 0.9}}.items())[::order])
    assert paths.least_slacks(results) == {"hold_slack_ns": 0.402, "slack_ns": 0.402}
    results["half"] = {"slack_ns": -0.2}
    assert paths.least_slacks(results) == {"hold_slack_ns": 0.402, "slack_ns": -0.2}


def test_least_slacks_of_holds_alone():
    results = {"hold1": {"slack_ns": 0.55}, "hold2": {"slack_ns": 0.402}}
    assert paths.least_slacks(results) == {"hold_slack_ns": 0.402, "slack_ns": 0.402}
    with pytest.raises(PathError):
        paths.least_slacks({"flop": {"slack_ns": 9.6}})


@pytest.mark.parametrize("printed, trip", [("trip_uv = 323\n", 0.700323), ("trip_uv = -1200\n", 0.6988),
                                           ("", None), ("trip_uv = 16383\n", None)])
def test_comparator_trip_is_read_or_refused(tmp_path, monkeypatch, printed, trip):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name}.spice"))
    done = subprocess.CompletedProcess(["ngspice"], 0, stdout=printed, stderr="")
    monkeypatch.setattr(paths.subprocess, "run", lambda *args, **kwargs: done)
    if trip is None:
        with pytest.raises(paths.PathError):
            paths.comparator_trip(tmp_path, 0.76)
    else:
        assert paths.comparator_trip(tmp_path, 0.76) == pytest.approx(trip)
    assert "alter vinp dc" in (tmp_path / "trip.sp").read_text()
