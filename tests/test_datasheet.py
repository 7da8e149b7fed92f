import pytest

from paildo import datasheet

ROW = {"name": "ripple", "max": 6.0, "unit": "mV"}
BAND = {"name": "function", "min": -20.0, "max": 20.0, "unit": "mV"}
TAILS = {"name": "offset", "max": 8.0, "statistic": "3sigma", "unit": "mV"}


def test_margin_to_the_nearer_limit():
    assert datasheet.margin(4.0, ROW) == pytest.approx(2.0)
    assert datasheet.margin(7.0, ROW) == pytest.approx(-1.0)
    assert datasheet.margin(-15.0, BAND) == pytest.approx(5.0)
    assert datasheet.margin(12.0, BAND) == pytest.approx(8.0)


def test_margin_of_both_tails():
    assert datasheet.margin(-6.5, TAILS) == pytest.approx(1.5)
    assert datasheet.margin(5.0, TAILS) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_corner_in_either_order(order):
    entries = [("tt iload=40u", 1.0, "mV"), ("tt iload=400u", -3.0, "mV"), ("slow iload=40u", 2.0, "mV")][::order]
    worst = datasheet.worst_by_corner(entries, BAND)
    assert worst == {"tt": -3.0, "slow": 2.0}


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit 0.8 V")


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nripple,tt,abc,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nerror_mv = -1.25\nripple_pp_mv = 0.5\nsupply_avg = -3.4e-06 from= 1e-06 to= 5.9e-06\n")
    assert datasheet.read_figures(log, ["error_mv", "ripple_pp_mv"]) == {"error_mv": -1.25, "ripple_pp_mv": 0.5}
    assert datasheet.read_figures(log, ["ripple_pp_mv"]) == {"ripple_pp_mv": 0.5}


@pytest.mark.parametrize("line", ["word = text", "error_mv = 1.2.3", "ripple_pp_mv = nan", "error_mv = inf"])
def test_garbled_figure_line_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"error_mv = -1.25\nripple_pp_mv = 0.5\n{line}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(log, ["error_mv"])


def test_missing_or_repeated_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_mv = -1.25\nripple_pp_mv = 0.5 mV\n")
    with pytest.raises(datasheet.DatasheetError, match="does not print ripple_pp_mv"):
        datasheet.read_figures(log, ["error_mv", "ripple_pp_mv"])
    log.write_text("error_mv = -1.25\nerror_mv = -1.5\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.read_figures(log, ["error_mv"])
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.read_figures(tmp_path / "absent.log", ["error_mv"])


@pytest.mark.parametrize("record", ["ripple,tt,nan,mV,schematic", "ripple,,1.0,mV,schematic", "ripple,tt"])
def test_incomplete_value_fails(tmp_path, record):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{record}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_offset_sample_without_offset_fails(tmp_path):
    for corner in datasheet.CORNERS:
        for sample in (1, 2):
            folder = tmp_path / "spec" / "offset" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("offset_mv = -1.25\nkick_mv = 2.4\n")
    assert datasheet.offset_samples(tmp_path)["slow"] == [-1.25, -1.25]
    (tmp_path / "spec" / "offset" / "slow_sample_2" / "run.log").write_text("kick_mv = 2.4\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_samples(tmp_path)


def test_full_on_without_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.full_on_text([], [{"name": "tt", "vdd": 0.80}])


def test_full_on_headroom_follows_each_corner():
    corners = [{"name": "tt", "vdd": 0.80}, {"name": "slow", "vdd": 0.76}, {"name": "fast", "vdd": 1.0}]
    entries = [("slow", 564.0, "uA"), ("fast", 3478.0, "uA"), ("tt", 1038.0, "uA")]
    text = datasheet.full_on_text(entries, corners)
    assert "564 uA at slow (60 mV of headroom)" in text
    assert "3478 uA at fast (300 mV of headroom)" in text
    assert "1038 uA at tt (100 mV of headroom)" in text
    assert "below VIN" not in text


def test_controller_row_names_its_liberty():
    rows = datasheet.current_budget({"iq_analog_ua": 4.27, "iq_controller_ua": 10.35, "iq_ua": 14.62})
    assert [row[1] for row in rows] == ["4.27 uA", "10.35 uA", "14.62 uA"]
    assert "1.2 V typical Liberty, divided by 0.80 V" in rows[1][0]
    assert "2.25 times" in rows[1][0]


def test_model_figures_come_from_the_ripple_bench(tmp_path):
    folder = datasheet.ripple_folder(tmp_path, "slow")
    assert folder == tmp_path / "spec" / "ripple" / "slow"
    folder.mkdir(parents=True)
    printed = {"vout_error_mv": 1.007, "ripple_pp_mv": 0.71, "longest_equal_run": 4, "model_error_mv": -0.034,
               "model_vout_error_mv": 0.973, "model_ripple_pp_mv": 0.55, "model_undershoot_mv": 15.17,
               "model_fit_offset_mv": 0.98}
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    figures = datasheet.read_figures(folder / "command.log", datasheet.MODEL_FIGURES)
    assert figures == {name: printed[name] for name in datasheet.MODEL_FIGURES}


@pytest.mark.parametrize("order", [1, -1])
def test_comparator_rows_known_answer(order):
    samples = {corner: {"offset_mv": [-1.0, 1.0, 3.0][::order], "kick_mv": [0.5, 0.3, 0.9][::order],
                        "decision_ns": [20.0, 12.0, 31.0][::order]} for corner in datasheet.CORNERS}
    kicks = {"tt": 0.33, "slow": 0.5, "fast": 0.8}
    rows = datasheet.comparator_rows(samples, kicks, "extracted")
    assert rows[1] == ["slow", "extracted", "3", "1.00", "2.00", "-5.00 / +7.00", "0.50", "0.30 to 0.90",
                       "12.0 to 31.0"]
    assert [row[6] for row in rows] == ["0.33", "0.50", "0.80"]


def write_sample(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_comparator_sample_without_decision_fails(tmp_path):
    for corner in datasheet.CORNERS:
        write_sample(tmp_path / "spec" / "offset" / f"{corner}_sample_1",
                     "offset_mv = -1.25\nkick_mv = 0.4\ndecision_ns = 13.1\n")
    assert datasheet.comparator_samples(tmp_path)["fast"] == {"offset_mv": [-1.25], "kick_mv": [0.4],
                                                              "decision_ns": [13.1]}
    write_sample(tmp_path / "spec" / "offset" / "fast_sample_2", "offset_mv = -1.25\nkick_mv = 0.4\n")
    with pytest.raises(datasheet.DatasheetError, match="decision_ns"):
        datasheet.comparator_samples(tmp_path)


def test_kick_bench_missing_at_a_corner_fails(tmp_path):
    for corner in ("tt", "slow"):
        write_sample(tmp_path / "spec" / "kick" / corner, "kick_mv = 0.42\n")
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.kick_nominal(tmp_path)
    write_sample(tmp_path / "spec" / "kick" / "fast", "kick_mv = 0.81\n")
    assert datasheet.kick_nominal(tmp_path) == {"tt": 0.42, "slow": 0.42, "fast": 0.81}


def test_schematic_folders_one_a_bench_and_corner(tmp_path):
    for corner in datasheet.CORNERS:
        write_sample(tmp_path / f"offset_{corner}" / "spec" / "offset" / f"{corner}_sample_1",
                     "offset_mv = 0.5\nkick_mv = 0.3\ndecision_ns = 14.0\n")
        write_sample(tmp_path / f"kick_{corner}" / "spec" / "kick" / corner, f"kick_mv = {len(corner) / 10}\n")
    assert datasheet.comparator_samples(tmp_path, per_corner=True)["slow"]["decision_ns"] == [14.0]
    assert datasheet.kick_nominal(tmp_path, per_corner=True) == {"tt": 0.2, "slow": 0.4, "fast": 0.4}
    (tmp_path / "offset_fast" / "spec" / "offset" / "fast_sample_1" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no offset samples at fast"):
        datasheet.comparator_samples(tmp_path, per_corner=True)


def test_block_area_needs_its_figure(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.block_area(tmp_path, "ldo_comparator")
    (tmp_path / "report.json").write_text('{"figures": {"ldo_array.area_um2": 10016}}')
    with pytest.raises(datasheet.DatasheetError, match="ldo_comparator.area_um2"):
        datasheet.block_area(tmp_path, "ldo_comparator")
    (tmp_path / "report.json").write_text('{"figures": {"ldo_comparator.area_um2": 18000.5}}')
    assert datasheet.block_area(tmp_path, "ldo_comparator") == 18000.5


def test_path_slacks_need_all_three(tmp_path):
    folder = tmp_path / "spec" / "path" / "slow"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("flop_slack_ns = 44.05\nhalf_slack_ns = 18.67\nslack_ns = 2.52\n")
    with pytest.raises(datasheet.DatasheetError, match="hold_slack_ns"):
        datasheet.path_slacks(tmp_path)
    (folder / "command.log").write_text("flop_slack_ns = 44.05\nhalf_slack_ns = 18.67\nhold_slack_ns = 2.52\n")
    assert datasheet.path_slacks(tmp_path) == {"flop_slack_ns": 44.05, "half_slack_ns": 18.67,
                                               "hold_slack_ns": 2.52}


def write_values(folder, records):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit"] + [f"{row},{where},{value},{unit}" for row, where, value, unit in records]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_bank_figures_known_answer(tmp_path):
    write_values(tmp_path, [("bank_capacitance", "fast", 27.34, "pF"), ("bank_damping", "slow", 8.9, "ohm"),
                            ("bank_damping", "tt", 8.23, "ohm"), ("bank_damping", "fast", 7.56, "ohm")])
    capacitance, damping = datasheet.bank_figures(tmp_path)
    assert capacitance == 27.34
    assert damping == {"tt": 8.23, "slow": 8.9, "fast": 7.56}


def test_bank_figures_need_every_corner(tmp_path):
    write_values(tmp_path, [("bank_capacitance", "fast", 27.34, "pF"), ("bank_damping", "tt", 8.23, "ohm"),
                            ("bank_damping", "fast", 7.56, "ohm")])
    with pytest.raises(datasheet.DatasheetError, match="damping"):
        datasheet.bank_figures(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_cycle_rows_one_a_corner(tmp_path, order):
    figures = {"tt": (1.10, 2), "slow": (0.80, 2), "fast": (1.58, 1)}
    for corner in datasheet.CORNERS[::order]:
        folder = datasheet.ripple_folder(tmp_path, corner)
        folder.mkdir(parents=True)
        ripple, run = figures[corner]
        (folder / "command.log").write_text(f"ripple_pp_mv = {ripple}\nlongest_equal_run = {run}\n")
    assert datasheet.limit_cycle_rows(tmp_path) == [["tt", "1.10 mV", "2"], ["slow", "0.80 mV", "2"],
                                                   ["fast", "1.58 mV", "1"]]
    (datasheet.ripple_folder(tmp_path, "slow") / "command.log").write_text("ripple_pp_mv = 0.8\n")
    with pytest.raises(datasheet.DatasheetError, match="longest_equal_run"):
        datasheet.limit_cycle_rows(tmp_path)
