import numpy as np

from paildo import waveplot
from waveforms import edge, uneven_time, write_waves


def run_folder(tmp_path, columns, bench="load_step", corner="tt"):
    folder = tmp_path / "run" / "spec" / bench / corner
    folder.mkdir(parents=True)
    write_waves(folder / "waves.txt", columns)
    return tmp_path / "run"


def test_plot_of_a_load_step(tmp_path, capsys):
    time = uneven_time(17e-6, 2001)
    columns = {"time": time, "vout": np.full_like(time, 0.70), "iload": edge(time, 6e-6, 100e-6, 300e-6),
               "rail": np.full_like(time, 0.80)}
    out = tmp_path / "vout.png"
    assert waveplot.main([str(run_folder(tmp_path, columns)), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert f"plot: {out}" in capsys.readouterr().out


def test_stimulus_shown_only_where_it_steps():
    time = np.linspace(0, 1e-5, 101)
    assert waveplot.stepped(edge(time, 5e-6, 100e-6, 300e-6))
    assert waveplot.stepped(edge(time, 5e-6, 0.85, 0.80))
    assert not waveplot.stepped(np.full_like(time, 0.80))
    assert not waveplot.stepped(0.80 + 1e-3 * np.sin(time * 1e6))


def test_folder_without_waves_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert waveplot.main([str(tmp_path), str(tmp_path / "vout.png")]) == 1
    assert "no waves.txt" in capsys.readouterr().err


def test_waves_without_vout_fails(tmp_path, capsys):
    time = uneven_time(1e-6, 101)
    folder = run_folder(tmp_path, {"time": time, "rail": np.full_like(time, 0.80)})
    assert waveplot.main([str(folder), str(tmp_path / "vout.png")]) == 1
    assert "no vout" in capsys.readouterr().err
