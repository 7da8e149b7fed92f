import numpy as np
import pytest

from paildo import measure
from waveforms import edge, uneven_time, with_edge_points, write_waves


# READING

def test_read_waves_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_waves(tmp_path / "waves.txt", {"time": time, "vout": 0.7 + 0 * time, "iload": 1e-4 + 0 * time})
    waves = measure.read_waves(tmp_path / "waves.txt", ["vout", "iload"])
    assert waves["time"][-1] == pytest.approx(1e-6)
    assert waves["vout"][3] == pytest.approx(0.7)
    assert waves["iload"][3] == pytest.approx(1e-4)


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no waveform file"):
        measure.read_waves(tmp_path / "waves.txt", ["vout"])


def test_read_waves_missing_column(tmp_path):
    write_waves(tmp_path / "waves.txt", {"time": np.linspace(0, 1, 5), "vout": np.ones(5)})
    with pytest.raises(measure.MeasurementError, match="no column isupply"):
        measure.read_waves(tmp_path / "waves.txt", ["vout", "isupply"])


@pytest.mark.parametrize("text, message", [
    ("time vout\n0 0.7\n1e-9 0.7x\n2e-9 0.7\n", "line 3"),
    ("time vout\n0 0.7\n1e-9\n2e-9 0.7\n", "1 fields, expected 2"),
    ("0 0.7\n1e-9 0.7\n", "header"),
    ("time vout\n0 0.7\n1e-9 nan\n", "not finite"),
], ids=["garbled", "short_line", "no_header", "nan"])
def test_read_waves_rejects_bad_file(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError, match=message):
        measure.read_waves(path, ["vout"])


# AVERAGES AND EXCURSIONS

def test_time_mean_weights_uneven_steps():
    # a ramp from 0 to 1 V averages 0.5 V whatever the grid
    time = uneven_time(1e-5)
    assert measure.time_mean(time, time / 1e-5, 0, 1e-5) == pytest.approx(0.5, abs=1e-9)


def test_time_mean_of_offset_sine():
    time = uneven_time(10e-6, 20001)
    vout = 0.705 + 0.003 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.time_mean(time, vout, 2e-6, 9e-6) == pytest.approx(0.705, abs=2e-6)


def test_time_mean_sample_count_is_no_weight():
    # dense samples while low must not pull the mean down
    time = np.concatenate((np.linspace(0, 0.5, 1000), [1.0]))
    value = np.where(time < 0.5, 0.0, 1.0)
    value[-2] = 1.0
    mean = measure.time_mean(time, value, 0, 1.0)
    assert 0.49 < mean < 0.51


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError, match="outside the run"):
        measure.time_mean(time, time, 0, 2e-6)


def test_peak_to_peak_is_twice_amplitude():
    time = uneven_time(10e-6, 20001)
    vout = 0.7 + 0.003 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.peak_to_peak(time, vout, 1e-6, 9e-6) == pytest.approx(0.006, rel=1e-3)


@pytest.mark.parametrize("high, low", [(0.005, -0.003), (0.003, -0.005)])
def test_largest_deviation_either_sign(high, low):
    time = np.linspace(0, 4e-6, 401)
    vout = np.full_like(time, 0.7)
    vout[100] = 0.7 + high
    vout[300] = 0.7 + low
    assert measure.largest_deviation(time, vout, 0.7, 0, 4e-6) == pytest.approx(0.005)


def test_undershoot_sign():
    time = np.linspace(0, 4e-6, 401)
    dip = 0.7 - 0.04 * np.exp(-((time - 2e-6) / 2e-7) ** 2)
    assert measure.undershoot(time, dip, 0.7, 0, 4e-6) == pytest.approx(0.04, rel=1e-3)
    bump = 0.71 + 0.0 * time
    assert measure.undershoot(time, bump, 0.7, 0, 4e-6) == pytest.approx(-0.01)


# SETTLING

def test_settle_time_from_below():
    # first-order rise from 0 to 0.7 V with tau = 1 us enters 0.68 V at tau * ln(0.7 / 0.02)
    time = uneven_time(30e-6, 30001)
    vout = 0.7 * (1 - np.exp(-time / 1e-6))
    expected = 1e-6 * np.log(0.7 / 0.02)
    assert measure.settle_time(time, vout, 0.68, 0.72, 0, 30e-6, 10e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above_and_start_offset():
    time = uneven_time(30e-6, 30001)
    vout = 0.7 + 0.2 * np.exp(-np.clip(time - 5e-6, 0, None) / 1e-6)
    expected = 1e-6 * np.log(0.2 / 0.02)
    assert measure.settle_time(time, vout, 0.68, 0.72, 5e-6, 30e-6, 10e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_last_exit_counts():
    # in band early, out again at 12 us, back at 13 us: settling is at 13 us
    time = np.linspace(0, 40e-6, 4001)
    vout = np.full_like(time, 0.70)
    vout[(time > 12e-6) & (time < 13e-6)] = 0.75
    settle = measure.settle_time(time, vout, 0.68, 0.72, 0, 40e-6, 10e-6)
    assert settle == pytest.approx(13e-6, abs=2e-8)


def test_settle_time_never_in_band():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(measure.MeasurementError, match="outside the band at the end"):
        measure.settle_time(time, 0.5 + 0 * time, 0.68, 0.72, 0, 40e-6, 10e-6)


def test_settle_time_hold_too_short():
    time = np.linspace(0, 40e-6, 4001)
    vout = np.where(time < 35e-6, 0.6, 0.7)
    with pytest.raises(measure.MeasurementError, match="less than"):
        measure.settle_time(time, vout, 0.68, 0.72, 0, 40e-6, 10e-6)


def test_cycles_round_up():
    assert measure.cycles(0.75e-6, 100e-9) == 8
    assert measure.cycles(0.8e-6, 100e-9) == 8
    assert measure.cycles(0.0, 100e-9) == 0


# SUPPLY CURRENT

def test_quiescent_current_removes_stored_charge():
    time = uneven_time(10e-6)
    load = np.full_like(time, 40e-6)
    vout = 0.69 + 0.002 * time / 10e-6
    # 10 nF charged by 2 mV over 10 us takes 2 uA more from the input
    supply = load + 5e-6 + 2e-6
    current = measure.quiescent_current(time, supply, load, vout, 10e-9, 0, 10e-6)
    assert current == pytest.approx(5e-6, rel=1e-6)


def test_quiescent_current_window_inside_run():
    # the stored charge must come from the window's ends, not the run's: here they give 4 and 10 uA
    time = uneven_time(10e-6, 20001)
    load = np.full_like(time, 40e-6)
    vout = 0.69 + 0.004 * (time / 10e-6) ** 2
    supply = load + 5e-6 + 10e-9 * 0.008 * time / 10e-6 ** 2
    current = measure.quiescent_current(time, supply, load, vout, 10e-9, 3e-6, 7e-6)
    assert current == pytest.approx(5e-6, rel=1e-3)


@pytest.mark.parametrize("up, down", [(0.005, 0.001), (0.001, 0.005)])
def test_peak_to_peak_asymmetric(up, down):
    # a narrow spike one way and a shallow dip the other: only max - min gives 6 mV in both orders
    time = uneven_time(10e-6, 20001)
    phase = (time % 1e-6) / 1e-6
    vout = np.full_like(time, 0.70)
    vout[phase < 0.05] += up
    vout[(phase > 0.3) & (phase < 0.9)] -= down
    assert measure.peak_to_peak(time, vout, 1e-6, 9e-6) == pytest.approx(0.006, abs=1e-9)


# STIMULUS EDGES

@pytest.mark.parametrize("before, after", [(100e-6, 300e-6), (0.85, 0.80)])
def test_step_time_either_direction(before, after):
    time = with_edge_points(uneven_time(40e-6), 20e-6)
    value = edge(time, 20e-6, before, after)
    assert measure.step_time(time, value, before, after, 20e-6, 2e-6) == pytest.approx(20.0005e-6, abs=2e-11)


def test_step_time_wrong_levels_fail():
    time = with_edge_points(uneven_time(40e-6), 20e-6)
    value = edge(time, 20e-6, 100e-6, 200e-6)
    with pytest.raises(measure.MeasurementError, match="expected"):
        measure.step_time(time, value, 100e-6, 300e-6, 20e-6, 2e-6)


def test_step_time_no_step_near_fails():
    time = with_edge_points(uneven_time(50e-6), 45e-6)
    value = edge(time, 45e-6, 100e-6, 300e-6)
    with pytest.raises(measure.MeasurementError, match="expected"):
        measure.step_time(time, value, 100e-6, 300e-6, 20e-6, 2e-6)
