from pathlib import Path

import numpy as np
import pytest

from paildo import measure, post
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


def ramp(time, level, slope=60.0, rise=1.5e-6, start=post.RELEASE):
    """board_load's ramp, written out as bench/board.spice has it: slope up over RISE, hold, down."""
    slope = min(slope, level / rise)
    span = level / slope + rise
    load = np.empty_like(time)
    for index, at in enumerate(np.clip(time - start, 0.0, span)):
        if at < rise:
            load[index] = 0.5 * slope * at ** 2 / rise
        elif at < span - rise:
            load[index] = slope * (at - rise / 2)
        else:
            load[index] = level - 0.5 * slope * (span - at) ** 2 / rise
    return load


def ramp_end(level):
    # 200 uA: 3.33 us at 60 uA/us and 1.5 us of rise; 40 uA: 3 us
    return post.RELEASE + (level / 60.0 + 1.5e-6 if level >= 90e-6 else 3e-6)


def steady_start(level):
    return ramp_end(level) + post.SETTLE


# STEADY STATE

def steady_columns(mean=0.7032, up=0.001, down=0.001, release=post.RELEASE, level=200e-6,
                   window=post.STEADY_WINDOW, slope=60.0):
    # the window holds whole periods of the 1 us pattern
    stop = steady_start(level) + window
    time = with_edge_points(uneven_time(stop, 30001), release)
    phase = ((time - steady_start(level)) % 1e-6) / 1e-6
    vout = np.full_like(time, mean)
    vout[phase < 0.1] += up
    vout[(phase > 0.4) & (phase < 0.6)] -= down
    return {"time": time, "vout": vout, "iload": ramp(time, level, slope), **reset_columns(time, release)}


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


def test_steady_window_follows_the_load(tmp_path, monkeypatch, capsys):
    # At 400 uA the ramp ends 3.33 us later than at 200 uA. A 4 mV dip just before the window
    # must stay out of it, and one just inside must count.
    columns = steady_columns(mean=0.700, up=0.0, down=0.0, level=400e-6)
    time = columns["time"]
    start = steady_start(400e-6)
    columns["vout"][(time > start - 0.3e-6) & (time < start - 0.1e-6)] -= 0.004
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 0 and figures["ripple_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    columns["vout"][(time > start + 0.1e-6) & (time < start + 0.3e-6)] -= 0.004
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 0 and figures["ripple_pp_mv"] == pytest.approx(4.0, abs=1e-6)


def test_steady_release_elsewhere_fails(tmp_path, monkeypatch, capsys):
    columns = steady_columns(release=2e-6)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 1 and not figures
    assert "reset" in error


@pytest.mark.parametrize("slope", [120.0, 30.0], ids=["fast_ramp", "slow_ramp"])
def test_steady_wrong_ramp_fails(tmp_path, monkeypatch, capsys, slope):
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", steady_columns(slope=slope))
    assert status == 1 and not figures
    assert "ramp" in error


def test_steady_linear_ramp_fails(tmp_path, monkeypatch, capsys):
    columns = steady_columns()
    columns["iload"] = np.clip((columns["time"] - post.RELEASE) * 60.0, 0.0, 200e-6)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 1 and not figures
    assert "ramp" in error


@pytest.mark.parametrize("level, end", [(200e-6, 5.3333e-6), (400e-6, 8.6667e-6), (40e-6, 3.5e-6)])
def test_load_ramp_ends(level, end):
    load, ramp_stop = post.load_ramp(np.array([0.0, post.RELEASE, 2.0e-6, end, 20e-6]), level)
    assert ramp_stop == pytest.approx(end, rel=1e-4)
    assert load[0] == 0.0 and load[1] == 0.0 and load[-1] == pytest.approx(level)
    # 1.5 us after release the slope has just reached its most, and the load is half of that times 1.5 us
    assert load[2] == pytest.approx(0.5 * min(60.0, level / 1.5e-6) * 1.5e-6, rel=1e-6)


def test_steady_missing_waves_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steady"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "measurement failed: no waveform file" in captured.err


def test_steady_short_run_fails(tmp_path, monkeypatch, capsys):
    columns = steady_columns(window=post.STEADY_WINDOW - 0.1e-6)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 1 and not figures
    assert "shorter than" in error


# RIPPLE

def ripple_columns(pattern, window=post.RIPPLE_WINDOW):
    """Decisions from PATTERN, one a clock from the window's start, as the latch holds them."""
    columns = steady_columns(window=window)
    time = columns["time"]
    # CLK rises at 50 ns and falls at 100 ns of each period; the decision changes 20 ns after the rise
    columns["clk"] = np.where((time % post.PERIOD) >= 50e-9, RAIL, 0.0)
    index = np.floor((time - 70e-9) / post.PERIOD).astype(int) - int(np.floor(steady_start(200e-6) / post.PERIOD))
    bits = np.array([pattern[k % len(pattern)] for k in np.clip(index, 0, None)])
    columns["above"] = np.where(bits == 1, RAIL, 0.0)
    return columns


@pytest.mark.parametrize("pattern", [[1, 1, 1, 0, 0, 0, 0, 0, 1, 0], [0, 0, 0, 1, 1, 1, 1, 1, 0, 1]],
                         ids=["five_low", "five_high"])
def test_ripple_longest_run(tmp_path, monkeypatch, capsys, pattern):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "ripple", ripple_columns(pattern))
    assert status == 0
    assert figures["longest_equal_run"] == 5
    assert figures["ripple_pp_mv"] == pytest.approx(2.0, abs=1e-6)


def test_ripple_needs_its_longer_window(tmp_path, monkeypatch, capsys):
    columns = ripple_columns([1, 0], window=post.RIPPLE_WINDOW - 0.1e-6)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "ripple", columns)
    assert status == 1 and not figures
    assert "shorter than" in error


def test_decisions_taken_before_the_falling_edge():
    # high around the falls of the first three clocks, then around the rises only
    time = np.arange(0, 1e-6, 1e-9)
    clock = np.where((time % 100e-9) >= 50e-9, 1.0, 0.0)
    phase = time % 100e-9
    first = time < 300e-9
    above = np.where(first & ((phase > 80e-9) | (phase < 10e-9)) | ~first & (phase > 40e-9) & (phase < 60e-9),
                     1.0, 0.0)
    decisions = measure.decisions(time, clock, above, 0.5, 0.0, 1e-6)
    assert list(decisions.astype(int)) == [1, 1, 1, 0, 0, 0, 0, 0, 0]


def test_decisions_need_clock_edges():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.decisions(time, np.zeros_like(time), np.zeros_like(time), 0.5, 0.0, 1e-6)


@pytest.mark.parametrize("values, longest", [([1, 1, 0, 0, 0, 1], 3), ([0, 0, 0, 1, 1, 0], 3), ([1], 1),
                                             ([1, 0, 1, 0], 1)])
def test_longest_run(values, longest):
    assert measure.longest_run(np.array(values, dtype=bool)) == longest


def test_longest_run_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.longest_run(np.array([], dtype=bool))


# QUIESCENT

def quiescent_columns(time):
    # clock and decision only reach the controller's power, which each test replaces
    return {"clk": np.where((time % 100e-9) >= 50e-9, RAIL, 0.0), "above": np.zeros_like(time)}


def test_quiescent_window_not_run_ends(tmp_path, monkeypatch, capsys):
    # VOUT rises from 1 us to the end at a growing rate, so charge taken from the run's start
    # instead of the window's would give another figure.
    level = 40e-6
    start = steady_start(level)
    stop = start + post.QUIESCENT_WINDOW
    time = with_edge_points(uneven_time(stop, 32001), post.RELEASE)
    load = ramp(time, level)
    slope = 1e-3 / 10e-6 * np.clip(time - 1e-6, 0, None) / 6e-6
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
    assert windows == [(pytest.approx(start), pytest.approx(stop), RAIL / 2, ["above", "clk", "rst_n"])]
    assert figures["iq_analog_ua"] == pytest.approx(4.34, abs=0.01)
    assert figures["iq_controller_ua"] == pytest.approx(5.0)  # 4 uW at 0.80 V
    assert figures["iq_ua"] == pytest.approx(9.34, abs=0.01)


def test_quiescent_fails_without_controller_power(tmp_path, monkeypatch, capsys):
    level = 40e-6
    stop = steady_start(level) + post.QUIESCENT_WINDOW
    time = with_edge_points(uneven_time(stop, 16001), post.RELEASE)
    load = ramp(time, level)
    columns = {"time": time, "vout": np.full_like(time, 0.70), "isupply": load + 4e-6, "iload": load,
               **reset_columns(time), **quiescent_columns(time)}

    def controller_power(*arguments):
        raise post.power.PowerError("the VCD leaves 3 clock pins unannotated")

    monkeypatch.setattr(post.power, "controller_power", controller_power)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "quiescent", columns)
    assert status == 1 and not figures
    assert "unannotated" in error


# SUPPLY STEP

def supply_columns(time, rail):
    return {"time": time, "rail": rail, "iload": ramp(time, post.SUPPLY_LOAD),
            "rst_n": edge(time, post.RELEASE, 0.0, float(rail[0]))}


@pytest.mark.parametrize("up, down", [(0.008, 0.005), (0.005, 0.008)])
def test_supply_step_deviation_from_mean(tmp_path, monkeypatch, capsys, up, down):
    # the mean before the step is 0.703 V, so a figure taken from VREF would be 3 mV off
    step = post.SUPPLY_STEP
    time = with_edge_points(uneven_time(post.SUPPLY_END, 30001), post.RELEASE, step)
    vout = np.full_like(time, 0.703)
    vout[(time > step + 1e-6) & (time < step + 1.2e-6)] += up
    vout[(time > step + 2e-6) & (time < step + 2.2e-6)] -= down
    columns = {**supply_columns(time, edge(time, step, 0.85, 0.80)), "vout": vout}
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "supply_step", columns)
    assert status == 0
    assert figures["deviation_mv"] == pytest.approx(8.0, abs=1e-6)


def test_supply_step_mean_taken_before_the_step(tmp_path, monkeypatch, capsys):
    # VOUT sits 2 mV high until 2 us before the step, so a longer mean before it would read
    # the deviation 1 mV low or more
    step = post.SUPPLY_STEP
    time = with_edge_points(uneven_time(post.SUPPLY_END, 30001), post.RELEASE, step)
    vout = np.where(time < step - post.BEFORE_STEP, 0.702, 0.700)
    vout[(time > step + 1e-6) & (time < step + 1.2e-6)] -= 0.006
    columns = {**supply_columns(time, edge(time, step, 0.85, 0.80)), "vout": vout}
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "supply_step", columns)
    assert status == 0
    assert figures["deviation_mv"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("at, after", [(post.SUPPLY_STEP + 0.5e-6, 0.80), (post.SUPPLY_STEP, 0.75),
                                       (post.SUPPLY_STEP, 0.90)],
                         ids=["late", "twice_the_drop", "rising"])
def test_supply_step_wrong_stimulus_fails(tmp_path, monkeypatch, capsys, at, after):
    time = with_edge_points(uneven_time(post.SUPPLY_END, 30001), post.RELEASE, at)
    columns = {**supply_columns(time, edge(time, at, 0.85, after)), "vout": np.full_like(time, 0.70)}
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "supply_step", columns)
    assert status == 1 and not figures
    assert "supply" in error or "stimulus" in error


def test_supply_step_without_load_ramp_fails(tmp_path, monkeypatch, capsys):
    time = with_edge_points(uneven_time(post.SUPPLY_END, 30001), post.RELEASE, post.SUPPLY_STEP)
    columns = {**supply_columns(time, edge(time, post.SUPPLY_STEP, 0.85, 0.80)), "vout": np.full_like(time, 0.70)}
    columns["iload"] = np.full_like(time, post.SUPPLY_LOAD)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "supply_step", columns)
    assert status == 1 and not figures
    assert "ramp" in error


# LOAD STEP

def load_step_columns(step=post.LOAD_STEP, levels=post.LOAD_LEVELS, stop=post.LOAD_END):
    time = with_edge_points(uneven_time(stop, 40001), post.RELEASE, step)
    iload = ramp(time, levels[0]) + edge(time, step, 0.0, levels[1] - levels[0])
    # mean 0.705 V before the step, a dip 30 mV below that mean, back in band 1.93 us after the step
    vout = np.full_like(time, 0.705)
    after = time > step
    vout[after] = 0.705 - 0.030 * np.exp(-((time[after] - step - 0.5e-6) / 1e-6) ** 2)
    return {"time": time, "vout": vout, "iload": iload, **reset_columns(time)}


def test_load_step_figures(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "load_step", load_step_columns())
    assert status == 0
    assert figures["undershoot_mv"] == pytest.approx(30.0, abs=0.01)
    # 0.705 - 0.030 exp(-x^2) rises through 0.680 V at x = sqrt(ln(30/25)) us past the step and 0.5 us
    crossing = post.LOAD_STEP + 0.5e-6 + 1e-6 * np.sqrt(np.log(30 / 25))
    assert figures["recovery_cycles"] == int(np.ceil((crossing - post.LOAD_STEP) / post.PERIOD))


@pytest.mark.parametrize("step, levels, stop", [
    (post.LOAD_STEP + 4e-6, post.LOAD_LEVELS, post.LOAD_END + 4e-6),
    (post.LOAD_STEP + 2e-9, post.LOAD_LEVELS, post.LOAD_END),
    (post.LOAD_STEP, (100e-6, 200e-6), post.LOAD_END),
    (post.LOAD_STEP, (200e-6, 300e-6), post.LOAD_END),
], ids=["step_4us_late", "step_2ns_late", "step_to_200uA", "ramp_to_200uA"])
def test_load_step_wrong_stimulus_fails(tmp_path, monkeypatch, capsys, step, levels, stop):
    columns = load_step_columns(step, levels, stop)
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "load_step", columns)
    assert status == 1 and not figures
    assert "load" in error or "stimulus" in error


def test_load_step_not_recovered_fails(tmp_path, monkeypatch, capsys):
    # back in band only 2 us before the end, less than the hold that 'for good' needs
    columns = load_step_columns()
    time = columns["time"]
    columns["vout"][(time > post.LOAD_STEP) & (time < post.LOAD_END - 2e-6)] = 0.67
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "load_step", columns)
    assert status == 1 and not figures
    assert "in band only" in error


# START-UP

def startup_columns(start_level=0.0, tau=1.5e-6):
    time = with_edge_points(uneven_time(post.STARTUP_END, 36001), post.RELEASE)
    rise = np.clip(time - post.RELEASE, 0, None)
    vout = 0.70 + (start_level - 0.70) * np.exp(-rise / tau)
    return {"time": time, "vout": vout, **reset_columns(time)}


def test_startup_in_microseconds(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, "startup", startup_columns())
    assert status == 0
    # 0.70 (1 - exp(-t / 1.5 us)) enters 0.68 V at 1.5 us ln(35)
    assert figures["settle_us"] == pytest.approx(1.5 * np.log(35), rel=1e-3)


def test_startup_in_band_at_release_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "startup", startup_columns(0.69))
    assert status == 1 and not figures
    assert "not below the band" in error


def test_startup_too_slow_for_the_run_fails(tmp_path, monkeypatch, capsys):
    # settles 10.7 us after release, so it is in band for less than the 5 us hold before the end
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "startup", startup_columns(tau=3e-6))
    assert status == 1 and not figures
    assert f"ends at {1e6 * post.STARTUP_END:.4g} us" in error


# INITIAL STATE

def whole_circuit_columns(bench, monkeypatch):
    """A run of BENCH that passes, with VOUT flat over its first 10 ns."""
    if bench == "steady":
        return steady_columns()
    if bench == "ripple":
        return ripple_columns([1, 0])
    if bench == "quiescent":
        monkeypatch.setattr(post.power, "controller_power", lambda *arguments: 4.0e-6)
        level = 40e-6
        time = with_edge_points(uneven_time(steady_start(level) + post.QUIESCENT_WINDOW, 16001), post.RELEASE)
        load = ramp(time, level)
        return {"time": time, "vout": np.full_like(time, 0.70), "isupply": load + 4e-6, "iload": load,
                **reset_columns(time), **quiescent_columns(time)}
    if bench == "supply_step":
        time = with_edge_points(uneven_time(post.SUPPLY_END, 30001), post.RELEASE, post.SUPPLY_STEP)
        return {**supply_columns(time, edge(time, post.SUPPLY_STEP, 0.85, 0.80)), "vout": np.full_like(time, 0.70)}
    if bench == "load_step":
        return load_step_columns()
    return startup_columns()


WHOLE_CIRCUIT = ["steady", "ripple", "quiescent", "supply_step", "load_step", "startup"]


@pytest.mark.parametrize("bench", WHOLE_CIRCUIT)
@pytest.mark.parametrize("drift, passes", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)],
                         ids=["up_0.9mV", "down_0.9mV", "up_1.1mV", "down_1.1mV"])
def test_vout_held_over_the_first_10ns(tmp_path, monkeypatch, capsys, bench, drift, passes):
    columns = whole_circuit_columns(bench, monkeypatch)
    time = columns["time"]
    columns["vout"][(time > 4e-9) & (time < 8e-9)] += drift
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, bench, columns)
    if passes:
        assert status == 0 and figures
    else:
        assert status == 1 and not figures
        assert f"VOUT moves {1e3 * drift:+.3g} mV" in error and "more than 1 mV within 10 ns" in error


def test_drift_after_the_first_10ns_passes(tmp_path, monkeypatch, capsys):
    columns = steady_columns()
    time = columns["time"]
    columns["vout"][(time > 11e-9) & (time < 20e-9)] += 5e-3
    status, _, _ = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 0


@pytest.mark.parametrize("first", [0.0, 50e-12], ids=["dip_after_start", "first_point_in_the_dip"])
def test_discharged_plate_fails(tmp_path, monkeypatch, capsys, first):
    # as under uic: the bank's plates start at 0 V and pull VOUT to 0.2 V at 50 ps, and the 10 nF
    # part lifts it back within a few ns
    columns = steady_columns(mean=0.7015, up=0.0, down=0.0)
    # ngspice's first steps after t = 0
    time = np.union1d(columns["time"], [50e-12, 100e-12, 200e-12, 400e-12, 800e-12])
    columns = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    recovering = time >= 50e-12
    columns["vout"][recovering] = 0.6995 - 0.5035 * np.exp(-(time[recovering] - 50e-12) / 1e-9)
    keep = time >= first
    columns = {name: values[keep] for name, values in columns.items()}
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 1 and not figures
    assert "did not start from a consistent state" in error


@pytest.mark.parametrize("keep, message", [
    (lambda time: (time == 0.0) | (time > 10e-9), "the first 10 ns of the run hold 1 of the 3 samples"),
    (lambda time: time > 2e-9, "not at zero"),
], ids=["one_sample", "late_first_sample"])
def test_start_not_sampled_fails(tmp_path, monkeypatch, capsys, keep, message):
    columns = steady_columns()
    kept = keep(columns["time"])
    columns = {name: values[kept] for name, values in columns.items()}
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, "steady", columns)
    assert status == 1 and not figures
    assert message in error


@pytest.mark.parametrize("bench", WHOLE_CIRCUIT)
def test_start_without_vout_fails(tmp_path, monkeypatch, capsys, bench):
    columns = whole_circuit_columns(bench, monkeypatch)
    del columns["vout"]
    status, figures, error = run_post(tmp_path, monkeypatch, capsys, bench, columns)
    assert status == 1 and not figures
    assert "no column vout" in error


@pytest.mark.parametrize("deck, window", [("bench/regulation.sp", post.STEADY_WINDOW),
                                          ("bench/steady_state.sp", post.QUIESCENT_WINDOW),
                                          ("bench/ripple.sp", post.RIPPLE_WINDOW)])
def test_steady_decks_run_their_window(deck, window):
    # Each steady deck's window parameter is the one that its measurement reads.
    text = (Path(__file__).resolve().parent.parent / deck).read_text()
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith(".param window=")]
    assert values == [f"{window * 1e6:g}u"]
