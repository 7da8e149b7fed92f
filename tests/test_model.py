import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from paildo import fit, measure, post, ripple_bench
from paildo.model_compare import table
from paildo.model_records import tones

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return ripple_bench.build_model(tmp_path_factory.mktemp("model"))


def parameters(path, offset_mv):
    headroom = 0.005 * np.arange(ripple_bench.TABLE_POINTS)
    fit.write_parameters(path, {"offset_mv": offset_mv, "delay_ns": 10.0, "tau_ns": 0.7},
                         {"unit_a": headroom / 6.31e3, "pcell_a": 1.787 * headroom / 6.31e3})
    return path


def test_model_regulates_at_its_trip_point(binary, tmp_path):
    # The loop holds VOUT within a fraction of a unit's ripple of VREF plus the trip offset,
    # so moving the offset by 3 mV moves the mean by as much.
    low = ripple_bench.model_steady(binary, tmp_path, parameters(tmp_path / "low.txt", -1.5), 0.80, 200e-6,
                                    name="low.txt")
    high = ripple_bench.model_steady(binary, tmp_path, parameters(tmp_path / "high.txt", 1.5), 0.80, 200e-6,
                                     name="high.txt")
    assert low["vout_error_mv"] == pytest.approx(-1.5, abs=0.5)
    assert high["vout_error_mv"] - low["vout_error_mv"] == pytest.approx(3.0, abs=0.3)
    assert 0.1 < high["ripple_pp_mv"] < 3.0


def loop_undershoot_mv(load_before, load_after, step_at, unit_ohm=6.31e3, pcell_units=1.787,
                       farad=10e-9 + 30.2e-12, vin=0.80, vref=0.70, delay=10e-9, period=100e-9, dt=1e-9):
    """Undershoot from a difference equation of the loop with the test's unit and cell tables.

    The output is one capacitor fed from a stiff 0.80 V rail, so ESR, lead, bank resistor and the
    0.5 ohm feed are left out. The register starts empty under reset, VOUT 1.5 mV high, and the load
    ramps up from release as in the decks.
    """
    vout, units, pcell_on, above, decision = ripple_bench.VOUT_START, 0, False, False, None
    clock_points, rise_point = round(period / dt), round(period / 2 / dt)
    levels = np.empty(round((step_at + post.LOAD_END - post.LOAD_STEP) / dt))
    for index in range(levels.size):
        time = index * dt
        running = time >= post.RELEASE
        if index % clock_points == rise_point:
            decision = (time + delay, vout > vref)
        if decision and time >= decision[0]:
            above, decision = decision[1], None
            pcell_on = running and not above
        if index % clock_points == 0 and index > 0 and running:
            units = max(0, min(64, units + (-1 if above else 1)))
        load = float(post.load_ramp(time, load_before)[0]) if time < step_at else load_after
        vout += ((units + pcell_units * pcell_on) * (vin - vout) / unit_ohm - load) * dt / farad
        levels[index] = vout
    step = round(step_at / dt)
    return 1e3 * (levels[step - round(post.BEFORE_STEP / dt):step].mean() - levels[step:].min())


# The undershoot depends on where in the limit cycle the step falls (a unit more or less on), so
# both sides are averaged over 16 steps half a clock apart, a few orbits of the limit cycle.
STEP_TIMES = post.LOAD_STEP + 50e-9 * np.arange(16)


@pytest.mark.parametrize("load_after", [300e-6, 400e-6])
def test_model_load_step_undershoot_known_answer(binary, tmp_path, load_after):
    # 10.2 and 21.0 mV on average from the difference equation for 100 to 300 and 100 to 400 uA
    # (7.7 to 13.4 mV and 17.5 to 25.2 mV step by step); a unit of twice the current gives 5.0 and 10.4 mV
    model = [ripple_bench.model_load_step(binary, tmp_path, parameters(tmp_path / "p.txt", 0.0), 0.80, 100e-6,
                                          load_after, name="step.txt", step_at=at)["undershoot_mv"]
             for at in STEP_TIMES]
    loop = [loop_undershoot_mv(100e-6, load_after, at) for at in STEP_TIMES]
    assert np.mean(model) == pytest.approx(np.mean(loop), rel=0.1)


def test_model_with_its_trip_point_above_vin_still_runs(binary, tmp_path):
    # A comparator fault moved the fitted trip point 113 mV up at tt, above the 0.80 V rail, so the
    # loop turns every unit on and never returns into the band after a load step.
    moved = parameters(tmp_path / "moved.txt", 113.0)
    steady = ripple_bench.model_steady(binary, tmp_path, moved, 0.80, 200e-6, name="moved_steady.txt")
    assert 20.0 < steady["vout_error_mv"] < 100.0
    assert ripple_bench.model_undershoot(binary, tmp_path, moved, 0.80, 100e-6, 300e-6, name="moved_step.txt") > 0
    with pytest.raises(measure.MeasurementError, match="outside the band"):
        ripple_bench.model_load_step(binary, tmp_path, moved, 0.80, 100e-6, 300e-6, name="moved_step.txt")


def test_model_refuses_an_unknown_parameter(binary, tmp_path):
    (tmp_path / "bad.txt").write_text("offset_nokit 0 1.0\n")
    with pytest.raises(ripple_bench.BenchError):
        ripple_bench.run_model(binary, tmp_path, "bad_waves.txt", tmp_path / "bad.txt", 0.80, 200e-6, 1.0)
    with pytest.raises(ripple_bench.BenchError):
        ripple_bench.run_model(binary, tmp_path, "none_waves.txt", tmp_path / "none.txt", 0.80, 200e-6, 1.0)


# SPECTRUM

def test_tones_find_the_strongest_line_first():
    time = np.arange(0, 40e-6, 1e-9)
    vout = 0.7 + 1e-3 * np.sin(2 * np.pi * 2.5e6 * time) + 0.3e-3 * np.sin(2 * np.pi * 0.625e6 * time)
    lines = tones(time, vout, 0.0, 40e-6)
    assert lines[0][0] == pytest.approx(2.5e6, rel=0.01)
    assert lines[0][1] == pytest.approx(1e-3, rel=0.05)
    assert lines[1][0] == pytest.approx(0.625e6, rel=0.01)
    assert lines[1][1] == pytest.approx(0.3e-3, rel=0.05)


def test_tones_fail_on_short_or_uneven_window():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasurementError):
        tones(time, np.zeros_like(time), 0.0, 20e-9)
    uneven = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 1000))
    with pytest.raises(measure.MeasurementError):
        tones(uneven, np.zeros_like(uneven), 0.0, 1e-6)


# COMPARISON TABLE

def test_compare_table_puts_model_before_transistors():
    figures = {"model_vout_error_mv": 1.1, "vout_error_mv": 1.3, "model_ripple_pp_mv": 0.9,
               "ripple_pp_mv": 0.8, "model_undershoot_mv": 11.0, "model_error_mv": -0.2,
               "model_fit_offset_mv": 1.1, "model_fit_trip_inn_mv": -0.6, "model_fit_delay_1mv_ns": 10.4,
               "model_fit_tau_ns": 0.7, "model_fit_unit_ua_60mv": 9.5, "model_fit_pcell_ratio_60mv": 1.79}
    text = table(figures, "tt")
    assert "| Mean output minus VREF at 200 uA (mV) | 1.100 | 1.300 |" in text
    assert "| Ripple at 200 uA (mV pp) | 0.900 | 0.800 |" in text
    assert "| Model minus transistors, mean (mV) | -0.200 | |" in text
