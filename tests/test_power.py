import numpy as np
import pytest

from paildo import power

ANNOTATION = """Annotated 3 pin activities.
vcd             3
unannotated     {count}
Unannotated pins:
{pins}"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.660924e-06 2.062040e-07 3.306230e-08 4.900190e-06  21.0%
------------------------------------------------------------------------
Total                1.533084e-05 7.888848e-06 1.151762e-07 2.333487e-05 100.0%
"""


def test_edges_interpolate_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 0.2, 0.8, 0.8, 0.0])
    start, times, levels = power.edges(time, level, 0.4)
    assert start is False
    assert times == pytest.approx([1.0 + 1 / 3, 3.5])
    assert levels == [True, False]


def test_events_sorted_with_start_levels():
    time = np.linspace(0, 400e-9, 4001)
    signals = {
        "clk": np.where((time % 100e-9) >= 50e-9, 0.8, 0.0),
        "rst_n": np.where(time > 120e-9, 0.8, 0.0),
        "above": np.full_like(time, 0.8),
    }
    events = power.activity_events(time, signals, 0.4)
    assert events[:3] == [(0.0, 0, 0), (0.0, 1, 0), (0.0, 2, 1)]
    rises = [at for at, number, level in events if number == 0 and level]
    assert rises == pytest.approx([50, 150, 250, 350], abs=0.2)
    assert [at for at, _, _ in events] == sorted(at for at, _, _ in events)


def test_total_power():
    assert power.total_power(POWER) == pytest.approx(2.333487e-05)


def test_power_without_total_fails():
    with pytest.raises(power.PowerError, match="no Total"):
        power.total_power(POWER.replace("Total", "Sum"))


def test_unannotated_clock_pin_found():
    annotation = ANNOTATION.format(count=2, pins=" _220_/A\n gate/CLK\n")
    assert power.unannotated_clock_pins(annotation, ["gate/CLK", "flop/CLK"]) == ["gate/CLK"]


def test_unannotated_data_pin_passes():
    annotation = ANNOTATION.format(count=1, pins=" _220_/A\n")
    assert power.unannotated_clock_pins(annotation, ["gate/CLK"]) == []


def test_garbled_annotation_fails():
    with pytest.raises(power.PowerError, match="no vcd count"):
        power.unannotated_clock_pins("Unannotated pins:\n", ["gate/CLK"])


def test_missing_netlist_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    signals = {name: np.zeros_like(time) for name in power.SIGNALS}
    with pytest.raises(power.PowerError, match="no file"):
        power.controller_power(time, signals, 0.4, 0, 1e-6, tmp_path / "work", final=tmp_path / "nowhere")


def test_late_start_fails():
    time = np.linspace(1e-6, 2e-6, 11)
    signals = {name: np.zeros_like(time) for name in power.SIGNALS}
    with pytest.raises(power.PowerError, match="not at zero"):
        power.activity_events(time, signals, 0.4)


def test_vcd_period_warning_found():
    log = ("Warning 1452: clock clk vcd period 200.000 differs from SDC clock period 100.000\n"
           "Warning 1001: some_cell has no function\nAnnotated 1718 pin activities.\n")
    assert power.vcd_warnings(log) == [log.splitlines()[0]]
    assert power.vcd_warnings("Annotated 1718 pin activities.\n") == []


# REPLAY ON THE ROUTED NETLIST
# These need make flow; without its netlist they fail on the missing file.

def replay_waves(clock_stop):
    time = np.arange(0, 30e-6, 0.5e-9)
    clock = np.where(((time % 100e-9) >= 50e-9) & (time < clock_stop), 0.8, 0.0)
    reset = np.where(time > 0.5e-6, 0.8, 0.0)
    above = np.where((np.floor((time - 50e-9) / 100e-9) % 3) == 0, 0.8, 0.0)
    return time, {"clk": clock, "rst_n": reset, "above": above}


def test_replay_of_a_full_window_passes(tmp_path):
    time, signals = replay_waves(clock_stop=1.0)
    assert power.controller_power(time, signals, 0.4, 20e-6, 30e-6, tmp_path) > 0


def test_clock_stopping_inside_the_window_fails(tmp_path):
    time, signals = replay_waves(clock_stop=25e-6)
    with pytest.raises(power.PowerError, match="does not cover"):
        power.controller_power(time, signals, 0.4, 20e-6, 30e-6, tmp_path)


def test_window_past_the_waves_fails(tmp_path):
    time, signals = replay_waves(clock_stop=1.0)
    with pytest.raises(power.PowerError, match="does not cover"):
        power.controller_power(time, signals, 0.4, 25e-6, 35e-6, tmp_path)


def test_replay_in_a_relative_folder_passes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    time, signals = replay_waves(clock_stop=1.0)
    assert power.controller_power(time, signals, 0.4, 20e-6, 30e-6, "work") > 0
