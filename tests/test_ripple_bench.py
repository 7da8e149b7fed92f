import pytest

from paildo import post, ripple_bench
from test_post import ripple_columns
from waveforms import write_waves

MODEL_STEADY = {"vout_error_mv": 0.75, "ripple_pp_mv": 0.45}
MODEL_UNDERSHOOT = 8.5
FIT = {"model_fit_offset_mv": 1.14, "model_fit_trip_inn_mv": -0.63, "model_fit_delay_1mv_ns": 10.4,
       "model_fit_tau_ns": 0.7, "model_fit_unit_ua_60mv": 9.5, "model_fit_pcell_ratio_60mv": 1.79}
TRANSISTORS = ("vout_error_mv", "ripple_pp_mv", "longest_equal_run")


class FinishedRun:
    def poll(self):
        return 0

    def wait(self):
        return 0


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench around stand-ins for ngspice and the model; the whole circuit's waves.txt is synthetic."""
    write_waves(tmp_path / "waves.txt", ripple_columns([1, 1, 1, 0, 0, 0, 0, 0, 1, 0]))
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=0.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.delenv("PAILDO_MODEL_ONLY", raising=False)
    monkeypatch.setattr(ripple_bench.shutil, "which", lambda name: f"/usr/bin/{name}")

    loads = []
    monkeypatch.setattr(ripple_bench, "start_ngspice", lambda folder, deck: FinishedRun())
    monkeypatch.setattr(ripple_bench, "finish_ngspice", lambda process, folder, deck: "")
    monkeypatch.setattr(ripple_bench, "fit_corner", lambda folder, header, netlist: (folder / "p.txt", dict(FIT)))
    monkeypatch.setattr(ripple_bench, "build_model", lambda folder: folder / "model.vvp")
    monkeypatch.setattr(ripple_bench, "model_steady",
                        lambda binary, folder, parameters, vdd, iload: loads.append(iload) or dict(MODEL_STEADY))
    monkeypatch.setattr(ripple_bench, "model_undershoot",
                        lambda binary, folder, parameters, vdd, low, high: MODEL_UNDERSHOOT)
    return tmp_path, loads


def printed(capsys):
    """The bench's stdout as (name, value) pairs in print order."""
    pairs = []
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


def test_every_figure_printed_once(bench, capsys):
    assert ripple_bench.main([]) == 0
    names = [name for name, _ in printed(capsys)]
    assert len(names) == len(set(names))
    model = {"model_error_mv", "model_vout_error_mv", "model_ripple_pp_mv", "model_undershoot_mv", *FIT}
    assert set(names) == {*TRANSISTORS, *model}
    assert all(name.startswith("model_") for name in names if name not in TRANSISTORS)


def test_unprefixed_figures_are_the_transistors(bench, capsys):
    assert post.main(["ripple"]) == 0
    expected = {name: float(value) for name, value in
                (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert ripple_bench.main([]) == 0
    figures = dict(printed(capsys))
    assert {name: figures[name] for name in TRANSISTORS} == expected
    assert figures["vout_error_mv"] != pytest.approx(MODEL_STEADY["vout_error_mv"], abs=0.1)
    assert figures["model_vout_error_mv"] == MODEL_STEADY["vout_error_mv"]
    assert figures["model_ripple_pp_mv"] == MODEL_STEADY["ripple_pp_mv"]
    assert figures["model_undershoot_mv"] == MODEL_UNDERSHOOT
    assert figures["model_error_mv"] == pytest.approx(MODEL_STEADY["vout_error_mv"] - expected["vout_error_mv"],
                                                      abs=1e-5)


def test_model_only_prints_no_transistor_figure(bench, capsys):
    assert ripple_bench.main(["--model-only"]) == 0
    names = [name for name, _ in printed(capsys)]
    assert names and all(name.startswith("model_") for name in names)
    assert "model_error_mv" not in names


def test_failed_transistor_run_prints_nothing(bench, capsys, monkeypatch):
    def fails(process, folder, deck):
        raise ripple_bench.BenchError("ngspice transistors.sp exited with 1")

    monkeypatch.setattr(ripple_bench, "finish_ngspice", fails)
    assert ripple_bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "transistors.sp" in captured.err


def test_missing_waves_fail(bench, capsys):
    folder, _ = bench
    (folder / "waves.txt").unlink()
    assert ripple_bench.main([]) == 1
    assert capsys.readouterr().out == ""


# LOAD

def test_model_runs_at_the_deck_load(bench, capsys):
    folder, loads = bench
    assert ripple_bench.main([]) == 0
    assert loads == [pytest.approx(200e-6)]
    assert ".param iload=200u" in (folder / "transistors.sp").read_text()


def test_header_load_replaces_the_deck_default(bench, capsys):
    # signoff sim --at iload=300u puts the load in the header, which must be the only definition
    folder, loads = bench
    (folder / "header.spice").write_text(".temp 27\n.param vdd=0.8\n.param iload=300u\n")
    assert ripple_bench.main([]) == 0
    assert loads == [pytest.approx(300e-6)]
    deck = (folder / "transistors.sp").read_text()
    assert ".param iload=200u" not in deck
    assert ".param window=5u" in deck


@pytest.mark.parametrize("text, value", [("200u", 200e-6), ("0.8", 0.8), ("2e-4", 2e-4), ("1.5MEG", 1.5e6),
                                         ("30p", 30e-12)])
def test_spice_numbers(text, value):
    assert ripple_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{iload}", "2*iload", "", "u"])
def test_spice_number_refuses_an_expression(text):
    with pytest.raises(ripple_bench.BenchError):
        ripple_bench.spice_number(text)
