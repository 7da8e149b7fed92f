import numpy as np
import pytest

from paildo import post, waveplot
from waveforms import edge, uneven_time, with_edge_points, write_waves

RAIL = 0.80


def run_folder(tmp_path, columns, bench="load_step", corner="tt"):
    folder = tmp_path / "run" / "spec" / bench / corner
    folder.mkdir(parents=True)
    write_waves(folder / "waves.txt", columns)
    return tmp_path / "run"


def whole_circuit(stop, level, *steps):
    """A run with reset released and the load ramped to LEVEL as every deck has them, VOUT 1 mV high."""
    time = with_edge_points(uneven_time(stop, 20001), post.RELEASE, *steps)
    load, _ = post.load_ramp(time, level)
    return {"time": time, "vout": np.full_like(time, 0.701), "iload": load, "rail": np.full_like(time, RAIL),
            "rst_n": edge(time, post.RELEASE, 0.0, RAIL)}


def load_step_run():
    columns = whole_circuit(post.LOAD_END, post.LOAD_LEVELS[0], post.LOAD_STEP)
    time = columns["time"]
    columns["iload"] += edge(time, post.LOAD_STEP, 0.0, post.LOAD_LEVELS[1] - post.LOAD_LEVELS[0])
    after = time > post.LOAD_STEP
    columns["vout"][after] -= 0.015 * np.exp(-((time[after] - post.LOAD_STEP - 0.3e-6) / 0.5e-6) ** 2)
    return columns


def regulation_run(level=400e-6):
    _, ramp_end = post.load_ramp(0.0, level)
    columns = whole_circuit(ramp_end + post.SETTLE + post.STEADY_WINDOW, level)
    columns["isupply"] = columns["iload"] + 5e-6
    columns["clk"] = np.where((columns["time"] % post.PERIOD) >= post.PERIOD / 2, RAIL, 0.0)
    columns["above"] = np.zeros_like(columns["time"])
    return columns, ramp_end + post.SETTLE


def test_load_step_shown_around_the_step(tmp_path, capsys):
    folder = run_folder(tmp_path, load_step_run())
    out = tmp_path / "vout.png"
    assert waveplot.main([str(folder), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert f"plot: {out}" in capsys.readouterr().out

    time, error_mv, shown, stimulus = waveplot.series(folder / "spec/load_step/tt/waves.txt")
    assert stimulus == "iload"
    assert time[0] == pytest.approx(post.LOAD_STEP - post.BEFORE_STEP, abs=2e-9)
    assert time[-1] == pytest.approx(post.LOAD_END)
    # 1 mV high before the step, 14 mV low at its deepest
    assert error_mv[0] == pytest.approx(1.0)
    assert error_mv.min() == pytest.approx(-14.0, abs=0.05)
    assert shown.max() == pytest.approx(post.LOAD_LEVELS[1])


def test_regulation_shown_over_its_steady_window(tmp_path):
    columns, start = regulation_run()
    folder = run_folder(tmp_path, columns, bench="regulation")
    time, error_mv, shown, stimulus = waveplot.series(folder / "spec/regulation/tt/waves.txt")
    # 400 uA ramps until 7.17 us, so the window starts at 8.67 us, not at the 0.5 us release
    assert time[0] == pytest.approx(start, abs=2e-9) and start > 8e-6
    assert time[-1] == pytest.approx(columns["time"][-1])
    assert stimulus == "iload" and np.all(shown == pytest.approx(400e-6))
    assert np.all(error_mv == pytest.approx(1.0))


def test_supply_step_and_startup_show_the_rail(tmp_path):
    columns = whole_circuit(post.SUPPLY_END, post.SUPPLY_LOAD, post.SUPPLY_STEP)
    columns["rail"] = edge(columns["time"], post.SUPPLY_STEP, 0.85, 0.80)
    columns["rst_n"] = edge(columns["time"], post.RELEASE, 0.0, 0.85)
    folder = run_folder(tmp_path, columns, bench="supply_step")
    time, _, shown, stimulus = waveplot.series(folder / "spec/supply_step/tt/waves.txt")
    assert stimulus == "rail" and shown[0] == pytest.approx(0.85) and shown[-1] == pytest.approx(0.80)
    assert time[0] == pytest.approx(post.SUPPLY_STEP - post.BEFORE_STEP, abs=2e-9)

    time = with_edge_points(uneven_time(post.STARTUP_END, 20001), post.RELEASE)
    vout = 0.70 * (1 - np.exp(-np.clip(time - post.RELEASE, 0, None) / 1.5e-6))
    columns = {"time": time, "vout": vout, "rail": np.full_like(time, RAIL), "rst_n": edge(time, post.RELEASE, 0.0, RAIL)}
    folder = run_folder(tmp_path / "startup", columns, bench="startup")
    time, error_mv, _, stimulus = waveplot.series(folder / "spec/startup/tt/waves.txt")
    assert stimulus == "rail"
    assert time[0] == pytest.approx(post.RELEASE, abs=2e-9)
    assert error_mv[0] == pytest.approx(-700.0, abs=1.0)


def test_folder_without_waves_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert waveplot.main([str(tmp_path), str(tmp_path / "vout.png")]) == 1
    assert "no waves.txt" in capsys.readouterr().err


def test_waves_without_vout_fails(tmp_path, capsys):
    columns = load_step_run()
    del columns["vout"]
    assert waveplot.main([str(run_folder(tmp_path, columns)), str(tmp_path / "vout.png")]) == 1
    assert "no column vout" in capsys.readouterr().err


def test_bench_without_a_window_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, load_step_run(), bench="offset")
    assert waveplot.main([str(folder), str(tmp_path / "vout.png")]) == 1
    assert "no measured window for the bench offset" in capsys.readouterr().err


def test_run_without_its_window_fails(tmp_path, capsys):
    # a load held from the start leaves no ramp, so there is no steady window to show
    columns, _ = regulation_run()
    columns["iload"] = np.full_like(columns["time"], 400e-6)
    assert waveplot.main([str(run_folder(tmp_path, columns, bench="regulation")), str(tmp_path / "vout.png")]) == 1
    assert "ramp" in capsys.readouterr().err
