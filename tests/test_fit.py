import numpy as np
import pytest

from paildo import fit
from paildo.measure import MeasurementError

# NGSPICE ECHOES

def test_echoes_read_each_name():
    text = "Circuit: x\ntrip_inn_mv = -0.63\nnoise line\ndecision_ns_0.1 = 12.5\n"
    assert fit.read_echoes(text, ["trip_inn_mv", "decision_ns_0.1"]) == {"trip_inn_mv": -0.63, "decision_ns_0.1": 12.5}


@pytest.mark.parametrize("text", [
    "trip_inn_mv = -0.63\n",                      # one missing
    "trip_inn_mv = abc\ndelay = 1\n",             # garbled
    "trip_inn_mv = nan\ndelay = 1\n",             # not finite
    "trip_inn_mv = 1\ntrip_inn_mv = 2\ndelay = 1\n",  # stale and new value
])
def test_echoes_fail(text):
    with pytest.raises(MeasurementError):
        fit.read_echoes(text, ["trip_inn_mv", "delay"])


# SWEEP FILE

def write_sweep(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" v-sweep " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in [row[0], *row]) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reads_columns(tmp_path):
    write_sweep(tmp_path / "s.txt", {"headroom": np.array([0.0, 0.1]), "units": np.array([1.0, 2.0])})
    data = fit.read_sweep(tmp_path / "s.txt", ["units", "headroom"])
    assert list(data["units"]) == [1.0, 2.0]


def test_sweep_fails_without_file_column_or_header(tmp_path):
    with pytest.raises(MeasurementError):
        fit.read_sweep(tmp_path / "none.txt", ["units"])
    write_sweep(tmp_path / "s.txt", {"headroom": np.array([0.0, 0.1])})
    with pytest.raises(MeasurementError):
        fit.read_sweep(tmp_path / "s.txt", ["units"])
    (tmp_path / "t.txt").write_text("time units\n0 1\n1 2\n")
    with pytest.raises(MeasurementError):
        fit.read_sweep(tmp_path / "t.txt", ["units"])


# ARRAY TABLES

def array_columns(unit_ohm=6.3e3, ratio=1.8, leak=1e-9):
    headroom = 0.005 * np.arange(71)
    unit = headroom / unit_ohm
    off = 65 * leak * np.ones_like(headroom)
    units = fit.UNITS_ON * unit + 49 * leak
    pcell = ratio * unit + 64 * leak
    return headroom, units, pcell, off


def test_array_tables_divide_by_the_units_on():
    tables = fit.array_tables(*array_columns())
    assert tables["step_v"] == pytest.approx(0.005)
    assert fit.at_headroom(tables, "unit_a", 0.06) == pytest.approx(0.06 / 6.3e3, rel=1e-9)
    assert fit.at_headroom(tables, "pcell_a", 0.0625) == pytest.approx(1.8 * 0.0625 / 6.3e3, rel=1e-9)
    assert tables["leak_a"] == pytest.approx(1e-9)


def test_array_tables_fail_on_falling_current_or_bad_grid():
    headroom, units, pcell, off = array_columns()
    with pytest.raises(MeasurementError):
        fit.array_tables(headroom, units[::-1], pcell, off)
    with pytest.raises(MeasurementError):
        fit.array_tables(headroom + 0.01, units, pcell, off)
    with pytest.raises(MeasurementError):
        fit.array_tables(headroom[:-1], units, pcell, off)


# DECISION DELAY

def test_decision_delay_recovers_its_law():
    overdrives = np.array([0.1, 1.0, 10.0])
    delays = 10.0 - 0.8 * np.log(overdrives)
    delay, tau = fit.decision_delay(overdrives, delays)
    assert delay == pytest.approx(10.0)
    assert tau == pytest.approx(0.8)
    # in the other order too, and a delay that shrinks with overdrive gives a positive tau
    delay, tau = fit.decision_delay(overdrives[::-1], delays[::-1])
    assert tau == pytest.approx(0.8)


def test_decision_delay_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        fit.decision_delay([1.0], [10.0])
    with pytest.raises(MeasurementError):
        fit.decision_delay([0.0, 1.0], [10.0, 9.0])


# PARAMETER FILE

def test_parameter_file_lines(tmp_path):
    fit.write_parameters(tmp_path / "p.txt", {"offset_mv": 1.5}, {"unit_a": [0.0, 2e-6]})
    lines = (tmp_path / "p.txt").read_text().splitlines()
    assert [line.split()[:2] for line in lines] == [["offset_mv", "0"], ["unit_a", "0"], ["unit_a", "1"]]
    assert float(lines[2].split()[2]) == pytest.approx(2e-6)
