import numpy as np
import pytest

from paildo import post
from waveforms import edge, uneven_time, with_edge_points, write_waves

RAIL = 0.80


def run_post(tmp_path, monkeypatch, capsys, bench, columns):
    write_waves(tmp_path / "waves.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def reset_columns(time, release=post.RELEASE):
    return {"rail": np.full_like(time, RAIL), "rst_n": edge(time, release, 0.0, RAIL)}


# STEADY STATE

def steady_columns(mean=0.7032, up=0.001, down=0.001, release=post.RELEASE, stop=30e-6):
    time = with_edge_points(uneven_time(stop, 60001), release)
    phase = (time % 1e-6) / 1e-6
    vout = np.full_like(time, mean)
    vout[phase < 0.1] += up
    vout[(phase > 0.4) & (phase < 0.6)] -= down
    return {"time": time, "vout": vout, **reset_columns(time, release)}


def test_steady_figures(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "steady", steady_columns())
    assert status == 0
    # up 1 mV for a tenth of each period and down 1 mV for a fifth: the time mean is 3.1 mV,
    # where the midpoint of the swing would give 3.2 mV
    assert figures["vout_error_mv"] == pytest.approx(3.1, abs=0.01)
    assert figures["ripple_pp_mv"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("up, down", [(0.005, 0.001), (0.001, 0.005)])
def test_steady_ripple_asymmetric(tmp_path, monkeypatch, capsys, up, down):
    columns = steady_columns(mean=0.700, up=up, down=down)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 0
    assert figures["ripple_pp_mv"] == pytest.approx(6.0, abs=1e-6)


def test_steady_release_elsewhere_fails(tmp_path, monkeypatch, capsys):
    columns = steady_columns(release=2e-6)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 1 and not figures
    assert "reset" in error


def test_steady_missing_waves_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steady"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "measurement failed: no waveform file" in captured.err


def test_steady_short_run_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", steady_columns(stop=10e-6))
    assert status == 1 and not figures
    assert "outside the run" in error


# QUIESCENT

def quiescent_columns(time):
    # clock and decision only reach the controller's power, which each test replaces
    return {"clk": np.where((time % 100e-9) >= 50e-9, RAIL, 0.0), "above": np.zeros_like(time)}


def test_quiescent_window_not_run_ends(tmp_path, monkeypatch, capsys):
    # The run goes on 2 us past the window with VOUT still rising, so charge taken at the
    # run's ends instead of the window's would give another figure.
    time = with_edge_points(uneven_time(32e-6, 64001), post.RELEASE)
    load = np.full_like(time, 40e-6)
    slope = 1e-3 / 10e-6 * np.clip(time - 20e-6, 0, None) / 12e-6
    vout = 0.70 + np.cumsum(np.concatenate(([0.0], slope[:-1] * np.diff(time))))
    stored = post.OUTPUT_CAPACITANCE * slope
    supply = load + 4.34e-6 + stored
    columns = {"time": time, "vout": vout, "isupply": supply, "iload": load, **reset_columns(time),
               **quiescent_columns(time)}
    windows = []

    def controller_power(time, signals, threshold, start, stop, work):
        windows.append((start, stop, threshold, sorted(signals)))
        return 4.0e-6

    monkeypatch.setattr(post.power, "controller_power", controller_power)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "quiescent", columns)
    assert status == 0
    assert windows == [(*post.STEADY, RAIL / 2, ["above", "clk", "rst_n"])]
    assert figures["iq_analog_ua"] == pytest.approx(4.34, abs=0.01)
    assert figures["iq_controller_ua"] == pytest.approx(5.0)  # 4 uW at 0.80 V
    assert figures["iq_ua"] == pytest.approx(9.34, abs=0.01)


def test_quiescent_fails_without_controller_power(tmp_path, monkeypatch, capsys):
    time = with_edge_points(uneven_time(32e-6, 16001), post.RELEASE)
    load = np.full_like(time, 40e-6)
    columns = {"time": time, "vout": np.full_like(time, 0.70), "isupply": load + 4e-6, "iload": load,
               **reset_columns(time), **quiescent_columns(time)}

    def controller_power(*arguments):
        raise post.power.PowerError("the VCD leaves 3 clock pins unannotated")

    monkeypatch.setattr(post.power, "controller_power", controller_power)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "quiescent", columns)
    assert status == 1 and not figures
    assert "unannotated" in error


# SUPPLY STEP

@pytest.mark.parametrize("up, down", [(0.008, 0.005), (0.005, 0.008)])
def test_supply_step_deviation_from_mean(tmp_path, monkeypatch, capsys, up, down):
    # the mean before the step is 0.703 V, so a figure taken from VREF would be 3 mV off
    time = with_edge_points(uneven_time(35e-6, 70001), post.SUPPLY_STEP)
    vout = np.full_like(time, 0.703)
    vout[(time > 26e-6) & (time < 26.2e-6)] += up
    vout[(time > 28e-6) & (time < 28.2e-6)] -= down
    rail = edge(time, post.SUPPLY_STEP, 0.85, 0.80)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "supply_step",
                                  {"time": time, "vout": vout, "rail": rail})
    assert status == 0
    assert figures["deviation_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("at, after", [(25.5e-6, 0.80), (25e-6, 0.75), (25e-6, 0.90)],
                         ids=["late", "twice_the_drop", "rising"])
def test_supply_step_wrong_stimulus_fails(tmp_path, monkeypatch, capsys, at, after):
    time = with_edge_points(uneven_time(35e-6, 70001), at)
    columns = {"time": time, "vout": np.full_like(time, 0.70), "rail": edge(time, at, 0.85, after)}
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "supply_step", columns)
    assert status == 1 and not figures
    assert "supply" in error or "stimulus" in error


# LOAD STEP

def load_step_columns(step=post.LOAD_STEP, levels=post.LOAD_LEVELS, stop=40e-6):
    time = with_edge_points(uneven_time(stop, 80001), step)
    iload = edge(time, step, *levels)
    # mean 0.705 V before the step, a dip 30 mV below that mean, back in band at 22.35 us
    vout = np.full_like(time, 0.705)
    after = time > step
    vout[after] = 0.705 - 0.030 * np.exp(-((time[after] - step - 0.5e-6) / 1e-6) ** 2)
    return {"time": time, "vout": vout, "iload": iload}


def test_load_step_figures(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "load_step", load_step_columns())
    assert status == 0
    assert figures["undershoot_mv"] == pytest.approx(30.0, abs=0.01)
    # 0.705 - 0.030 exp(-x^2) rises through 0.680 V at x = sqrt(ln(30/25)) us past 20.5 us
    crossing = post.LOAD_STEP + 0.5e-6 + 1e-6 * np.sqrt(np.log(30 / 25))
    assert figures["recovery_cycles"] == int(np.ceil((crossing - post.LOAD_STEP) / post.PERIOD))


@pytest.mark.parametrize("step, levels, stop", [
    (45e-6, post.LOAD_LEVELS, 50e-6),
    (20.002e-6, post.LOAD_LEVELS, 40e-6),
    (post.LOAD_STEP, (100e-6, 200e-6), 40e-6),
], ids=["step_at_45us", "step_2ns_late", "step_to_200uA"])
def test_load_step_wrong_stimulus_fails(tmp_path, monkeypatch, capsys, step, levels, stop):
    columns = load_step_columns(step, levels, stop)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "load_step", columns)
    assert status == 1 and not figures
    assert "load" in error or "stimulus" in error


# START-UP

def startup_columns(start_level=0.0):
    time = with_edge_points(uneven_time(70e-6, 70001), post.RELEASE)
    rise = np.clip(time - post.RELEASE, 0, None)
    vout = 0.70 + (start_level - 0.70) * np.exp(-rise / 3e-6)
    return {"time": time, "vout": vout, **reset_columns(time)}


def test_startup_in_microseconds(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "startup", startup_columns())
    assert status == 0
    # 0.70 (1 - exp(-t / 3 us)) enters 0.68 V at 3 us ln(35)
    assert figures["settle_us"] == pytest.approx(3 * np.log(35), rel=1e-3)


def test_startup_in_band_at_release_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "startup", startup_columns(0.69))
    assert status == 1 and not figures
    assert "not below the band" in error
