import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# HELPERS
def draw(path, shapes, top="ldo_array"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    places = [line for line in result.stdout.splitlines() if " = " not in line]
    return result, figures, places


def assert_fails_clearly(result, words):
    assert result.returncode == 2
    assert "violations" not in result.stdout
    assert words in result.stderr


# LU.B
def corner_case(reach):
    # A 3-4-5 triangle puts the far N+ corner exactly at the reach from the tie corner.
    scale = reach / 5
    return tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 1 + 3 * scale, 1 + 4 * scale))]


@pytest.mark.parametrize("reach, violations", [(20.1, 1), (19.9, 0)])
def test_lu_b_corner(tmp_path, reach, violations):
    result, figures, places = run(draw(tmp_path / "lu.gds", corner_case(reach)), "--rule", "lu_b")
    assert result.returncode == (1 if violations else 0)
    assert figures["lu_b_violations"] == str(violations)
    assert figures["lu_b_ties"] == "1"
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(reach, abs=0.002)
    assert len(places) == violations
    if violations:
        assert places[0].startswith("LU.b Activ 1/0 N+ box (")
        corner = [float(value) for value in re.findall(r"-?\d+\.\d+", places[0])]
        assert corner[2:] == pytest.approx([13.06, 17.08], abs=0.001)


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("gap, violations", [(20.1, 1), (19.9, 0)])
def test_lu_b_nearest_tie(tmp_path, near_first, side, gap, violations):
    # The N+ box spans 0 to 1 um, so its far edge is gap from the near tie and 31 um from the other.
    near = tie(gap, 0, gap + 1, 1) if side > 0 else tie(-gap, 0, 1 - gap, 1)
    far = tie(-31, 0, -30, 1) if side > 0 else tie(31, 0, 32, 1)
    ties = near + far if near_first else far + near
    result, figures, _ = run(draw(tmp_path / "lu.gds", ties + [(ACTIV, (0, 0, 1, 1))]), "--rule", "lu_b")
    assert figures["lu_b_violations"] == str(violations)
    assert figures["lu_b_ties"] == "2"
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(gap, abs=0.002)
    assert result.returncode == (1 if violations else 0)


def test_lu_b_nplus_in_nwell_is_exempt(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1)), (ACTIV, (50, 0, 51, 1))]
    result, figures, _ = run(draw(tmp_path / "open.gds", shapes), "--rule", "lu_b")
    assert figures["lu_b_violations"] == "1"
    assert float(figures["lu_b_nplus_um2"]) == pytest.approx(2.0)

    result, figures, _ = run(draw(tmp_path / "well.gds", shapes + [(NWELL, (49, -1, 52, 2))]), "--rule", "lu_b")
    assert result.returncode == 0
    assert figures["lu_b_violations"] == "0"
    assert float(figures["lu_b_nplus_um2"]) == pytest.approx(1.0)
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(2.0, abs=0.002)


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    result, figures, places = run(draw(tmp_path / "lu.gds", shapes), "--rule", "lu_b")
    assert result.returncode == 1
    assert figures["lu_b_ties"] == "0"
    assert figures["lu_b_violations"] == "1"
    assert "lu_b_farthest_um" not in figures


def test_lu_b_reads_through_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_array")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    for layer, box in tie(0, 0, 1, 1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x in (10.0, 25.0):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(x, 0))))
    path = tmp_path / "tree.gds"
    layout.write(str(path))

    result, figures, places = run(path, "--rule", "lu_b")
    assert figures["lu_b_violations"] == "1"
    assert float(figures["lu_b_farthest_um"]) == pytest.approx(24.0, abs=0.002)
    assert places[0].endswith("box (24.000, 0.000; 25.000, 1.000) um")


def test_lu_b_without_nplus_fails(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(METAL1, (0, 0, 5, 5))]
    result, _, _ = run(draw(tmp_path / "lu.gds", shapes))
    assert_fails_clearly(result, "no N+ Activ")


# WIDE-LINE SPACING
def beside(layer, width, run_length, space, neighbour_width=0.2, mirror=False):
    # A wide line from x = 0 and a long neighbour to its right, or to its left when mirrored.
    wide = (0, 0, width, run_length)
    neighbour = (width + space, -5, width + space + neighbour_width, run_length + 5)
    if mirror:
        wide = (-wide[2], wide[1], -wide[0], wide[3])
        neighbour = (-neighbour[2], neighbour[1], -neighbour[0], neighbour[3])
    return [(layer, wide), (layer, neighbour)]


def wide_run(tmp_path, shapes):
    return run(draw(tmp_path / "wide.gds", shapes), "--rule", "wide_spacing")


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, mirror, space, violations):
    result, figures, places = wide_run(tmp_path, beside(METAL2, 0.4, 1.2, space, mirror=mirror))
    assert result.returncode == (1 if violations else 0)
    assert figures["wide_spacing_violations"] == str(violations)
    assert float(figures["m2_e_space_um"]) == pytest.approx(space, abs=0.0005)
    assert len(places) == violations
    if violations:
        assert places[0].startswith("M2.e Metal2 10/0 space 0.230 um box (")


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_neighbours(tmp_path, order):
    shapes = [(METAL2, (0, 0, 0.4, 1.2)),
              (METAL2, (0.4 + 0.25, -5, 0.85 + 0.25, 6)),
              (METAL2, (-0.23 - 0.2, -5, -0.23, 6))][::order]
    result, figures, places = wide_run(tmp_path, shapes)
    assert figures["wide_spacing_violations"] == "1"
    assert float(figures["m2_e_space_um"]) == pytest.approx(0.23, abs=0.0005)
    assert "space 0.230 um" in places[0]


@pytest.mark.parametrize("width, run_length", [(0.4, 1.0), (0.4, 0.99), (0.39, 1.2)])
def test_short_run_or_narrow_line_does_not_count(tmp_path, width, run_length):
    result, figures, places = wide_run(tmp_path, beside(METAL2, width, run_length, 0.22))
    assert result.returncode == 0
    assert figures["wide_spacing_violations"] == "0"
    assert "m2_e_space_um" not in figures
    assert places == []


def test_run_just_over_limit_counts(tmp_path):
    result, figures, _ = wide_run(tmp_path, beside(METAL2, 0.4, 1.01, 0.23))
    assert result.returncode == 1
    assert figures["wide_spacing_violations"] == "1"


@pytest.mark.parametrize("layer, limit", [(METAL1, 0.22), (METAL2, 0.24), (METAL3, 0.24),
                                          (METAL4, 0.24), (METAL5, 0.24)])
def test_each_metal_limit(tmp_path, layer, limit):
    name = {METAL1: "m1_e", METAL2: "m2_e", METAL3: "m3_e", METAL4: "m4_e", METAL5: "m5_e"}[layer]
    for space, violations in ((limit - 0.01, "1"), (limit, "0"), (limit + 0.01, "0")):
        result, figures, _ = wide_run(tmp_path, beside(layer, 0.4, 1.2, space))
        assert figures["wide_spacing_violations"] == violations, space
        assert float(figures[f"{name}_space_um"]) == pytest.approx(space, abs=0.0005)


def test_metal1_width_threshold(tmp_path):
    _, figures, _ = wide_run(tmp_path, beside(METAL1, 0.3, 1.2, 0.2))
    assert figures["wide_spacing_violations"] == "0"
    _, figures, _ = wide_run(tmp_path, beside(METAL1, 0.31, 1.2, 0.2))
    assert figures["wide_spacing_violations"] == "1"


@pytest.mark.parametrize("space, violations", [(0.59, 1), (0.61, 0)])
def test_ten_micron_line(tmp_path, space, violations):
    result, figures, places = wide_run(tmp_path, beside(METAL3, 10.4, 12.0, space))
    assert figures["wide_spacing_violations"] == str(violations)
    assert float(figures["m3_f_space_um"]) == pytest.approx(space, abs=0.0005)
    assert all(line.startswith("M3.f Metal3 30/0") for line in places)


@pytest.mark.parametrize("width, run_length", [(10.0, 12.0), (10.4, 10.0)])
def test_ten_micron_rule_needs_width_and_run(tmp_path, width, run_length):
    result, figures, _ = wide_run(tmp_path, beside(METAL3, width, run_length, 0.5))
    assert result.returncode == 0
    assert figures["wide_spacing_violations"] == "0"
    assert "m3_f_space_um" not in figures


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2(tmp_path, space, violations):
    result, figures, places = wide_run(tmp_path, beside(TOPMETAL2, 5.2, 52.0, space, neighbour_width=2.0))
    assert result.returncode == (1 if violations else 0)
    assert figures["wide_spacing_violations"] == str(violations)
    assert float(figures["tm2_br_space_um"]) == pytest.approx(space, abs=0.0005)
    if violations:
        assert places[0].startswith("TM2.bR TopMetal2 134/0 space 4.900 um")


@pytest.mark.parametrize("width, run_length", [(5.0, 52.0), (5.2, 50.0)])
def test_topmetal2_needs_width_and_run(tmp_path, width, run_length):
    result, figures, _ = wide_run(tmp_path, beside(TOPMETAL2, width, run_length, 4.0, neighbour_width=2.0))
    assert result.returncode == 0
    assert "tm2_br_space_um" not in figures


def test_topmetal2_inside_inductor_is_exempt(tmp_path):
    shapes = beside(TOPMETAL2, 5.2, 52.0, 4.0, neighbour_width=2.0) + [(IND, (-1, -6, 12, 58))]
    result, figures, _ = wide_run(tmp_path, shapes)
    assert result.returncode == 0
    assert "tm2_br_space_um" not in figures


def test_same_shapes_on_another_metal_meet(tmp_path):
    # 0.23 um breaks the Metal2 limit but meets the Metal1 one, which catches a swapped layer.
    _, figures, _ = wide_run(tmp_path, beside(METAL1, 0.4, 1.2, 0.23))
    assert figures["wide_spacing_violations"] == "0"
    assert "m2_e_space_um" not in figures


def test_without_metal_fails(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1))]
    result, _, _ = run(draw(tmp_path / "bare.gds", shapes))
    assert_fails_clearly(result, "no metal")


# BOTH RULES
def test_clean_layout_passes_both(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1))] + beside(METAL2, 0.4, 1.2, 0.3)
    result, figures, places = run(draw(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0
    assert figures["lu_b_violations"] == "0"
    assert figures["wide_spacing_violations"] == "0"
    assert places == []


def test_other_top_cell(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 30, 1))] + beside(METAL2, 0.4, 1.2, 0.23)
    path = draw(tmp_path / "unit.gds", shapes, top="ldo_unit")
    result, figures, _ = run(path, "--top", "ldo_unit")
    assert result.returncode == 1
    assert figures["lu_b_violations"] == "1"
    assert figures["wide_spacing_violations"] == "1"

    result, _, _ = run(path)
    assert_fails_clearly(result, "no cell ldo_array")


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result, _, _ = run(tmp_path / "absent.gds")
    assert_fails_clearly(result, "no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, _, _ = run(path)
    assert_fails_clearly(result, "empty")


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" * 20)
    result, _, _ = run(path)
    assert_fails_clearly(result, "not a readable layout")


def test_truncated_file_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1)), (METAL1, (0, 0, 1, 1))])
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:100])
    result, _, _ = run(path)
    assert_fails_clearly(result, "not a readable layout")


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    result, _, _ = run(path)
    assert_fails_clearly(result, "no cell ldo_array")
