import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]


# HELPERS
def draw(path, shapes, top="ldo_array", labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    lines = result.stdout.splitlines()
    places = [line for line in lines if " = " not in line and not line.startswith(("net ", "note: "))]
    return result, figures, places


def notes_of(result):
    return [line for line in result.stdout.splitlines() if line.startswith("note: ")]


def nets_of(result):
    pairs = re.findall(r"^net (\S+) ratio (\S+) ", result.stdout, re.MULTILINE)
    return {name: float(ratio) for name, ratio in pairs}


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


def test_lu_b_without_nplus_says_so(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(METAL1, (0, 0, 5, 5))]
    result, figures, places = run(draw(tmp_path / "lu.gds", shapes), "--rule", "lu_b")
    assert result.returncode == 0
    assert figures == {"lu_b_nplus_um2": "0.000", "lu_b_ties": "1", "lu_b_violations": "0"}
    assert places == []
    assert notes_of(result) == ["note: ldo_array has no N+ Activ outside NWell, so no part of it needs a tie (LU.b)"]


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


@pytest.mark.parametrize("layer, width, space, rule, violations", [
    (METAL5, 12.0, 0.5, "M5.f", 1), (METAL5, 12.0, 0.7, "M5.f", 0),
    (METAL2, 0.5, 0.2, "M2.e", 1), (METAL2, 0.5, 0.3, "M2.e", 0),
])
def test_two_wide_lines_facing(tmp_path, layer, width, space, rule, violations):
    shapes = beside(layer, width, 12.0, space, neighbour_width=width)
    result, figures, places = wide_run(tmp_path, shapes)
    assert result.returncode == violations
    assert figures["wide_spacing_violations"] == str(violations)
    assert float(figures[f"{rule.lower().replace('.', '_')}_space_um"]) == pytest.approx(space, abs=0.0005)
    assert [line.split()[0] for line in places] == [rule] * violations


def test_neck_between_wide_parts_is_not_a_space(tmp_path):
    # Two 12 um plates joined by a 2 um neck 0.3 um long: two 5 um notches, each under the
    # 10 um run of M5.f and wider than the 0.24 um of M5.e.
    shapes = [(METAL5, (0, 0, 12, 12)), (METAL5, (12.3, 0, 24.3, 12)), (METAL5, (12, 5, 12.3, 7))]
    result, figures, places = wide_run(tmp_path, shapes)
    assert result.returncode == 0
    assert "m5_f_space_um" not in figures
    assert figures["m5_e_space_um"] == "0.300"
    assert places == []


def test_same_shapes_on_another_metal_meet(tmp_path):
    # 0.23 um breaks the Metal2 limit but meets the Metal1 one, which catches a swapped layer.
    _, figures, _ = wide_run(tmp_path, beside(METAL1, 0.4, 1.2, 0.23))
    assert figures["wide_spacing_violations"] == "0"
    assert "m2_e_space_um" not in figures


def test_without_metal_fails(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1))]
    result, _, _ = run(draw(tmp_path / "bare.gds", shapes))
    assert_fails_clearly(result, "no metal")


# ANTENNA
def gate(x=0.0, y=0.0, width=1.0):
    # A 0.5 um long gate of `width` with its contact 0.5 um above the Activ, centred at x + 0.5.
    return [(ACTIV, (x, y, x + 1, y + width)),
            (GATPOLY, (x + 0.25, y - 0.3, x + 0.75, y + width + 1.0)),
            (CONT, (x + 0.4, y + width + 0.4, x + 0.6, y + width + 0.6))]


def plate(layer, x, y, area, width=1.0):
    # Metal of `area` um2 whose lower left corner sits 0.2 um below and left of the point (x, y).
    return [(layer, (x - 0.2, y - 0.2, x - 0.2 + width, y - 0.2 + area / width))]


def pad(layer, x, y):
    return [(layer, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))]  # 0.16 um2


def via(level, x, y):
    return [(VIAS[level], (x - 0.1, y - 0.1, x + 0.1, y + 0.1))]


def antenna_run(tmp_path, shapes, labels=(), name="antenna.gds"):
    result, figures, places = run(draw(tmp_path / name, shapes, labels=labels), "--rule", "antenna")
    return result, figures, places, nets_of(result)


@pytest.mark.parametrize("area, violations", [(99.9, 0), (100.0, 1), (100.1, 1)])
def test_ratio_at_the_limit(tmp_path, area, violations):
    # Gate 0.5 um2 under 1.15 um2 of GatPoly, so the ratio is 2 um-2 times the metal area.
    result, figures, places, nets = antenna_run(tmp_path, gate() + plate(METAL1, 0.5, 1.5, area))
    assert result.returncode == violations
    assert figures["antenna_gates"] == "1"
    assert figures["antenna_nets"] == "1"
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(2 * area, abs=0.005)
    assert figures["antenna_worst_limit"] == "200"
    assert figures["antenna_violations"] == str(violations)
    assert len(places) == violations
    if violations:
        assert places[0].startswith(f"Ant.b net gate@0.250,0.000 ratio {2 * area:.2f} limit 200 "
                                    "gate box (0.250, 0.000;")
    assert list(nets) == ["gate@0.250,0.000"]


@pytest.mark.parametrize("level", range(7))
def test_each_metal_counts(tmp_path, level):
    # 100.5 um2 on one metal with a 0.16 um2 pad on each metal below it, all stacked on the contact.
    shapes = gate() + plate(STACK[level], 0.5, 1.5, 100.5)
    for below in range(level):
        shapes += pad(STACK[below], 0.5, 1.5) + via(below, 0.5, 1.5)
    result, figures, places, _ = antenna_run(tmp_path, shapes)
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(201 + 0.32 * level, abs=0.005)
    assert result.returncode == 1
    assert places[0].startswith("Ant.b ")


def test_metals_add_up(tmp_path):
    # 120 on Metal1 and 90 on Metal2: each is under 200, their sum is not.
    shapes = (gate() + plate(METAL1, 0.5, 1.5, 60.0) + via(0, 0.5, 1.5)
              + plate(METAL2, 0.5, 1.5, 45.0, width=2.0))
    result, figures, _, _ = antenna_run(tmp_path, shapes)
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(210.0, abs=0.005)
    assert "(Metal1 120.00, Metal2 90.00)" in result.stdout
    assert result.returncode == 1


@pytest.mark.parametrize("bridge, ratio", [
    # Track (101 um2) joined through a Metal3 bridge: Metal1 pad, Metal2 pad, bridge of 2.36 um2.
    (METAL3, (0.16 + 0.16 + 2.36) / 0.5),
    # The same bridge on Metal2 joins the track while Metal2 is etched: 102.96 um2 on Metal2.
    (METAL2, (0.16 + 102.96) / 0.5),
])
def test_metal_counts_from_the_layer_that_joins_it(tmp_path, bridge, ratio):
    shapes = gate() + pad(METAL1, 0.5, 1.5) + via(0, 0.5, 1.5)
    shapes += [(METAL2, (5.2, 1.2, 6.2, 102.2))]
    shapes += [(bridge, (0.3, 1.3, 6.2, 1.7))]
    if bridge == METAL3:
        shapes += pad(METAL2, 0.5, 1.5) + via(1, 0.5, 1.5) + via(1, 5.7, 1.5)
    result, figures, _, _ = antenna_run(tmp_path, shapes)
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(ratio, abs=0.005)
    assert result.returncode == (1 if ratio >= 200 else 0)


@pytest.mark.parametrize("first, second, worst", [(60.0, 150.0, 150 + 4.16 / 1.5),
                                                  (90.0, 60.0, 180 + 4.16 / 1.5)])
def test_metal_shared_by_two_gates(tmp_path, first, second, worst):
    # Gates of 0.5 and 1.0 um2 with their own Metal1, joined by 4.16 um2 of Metal2 as in the rules'
    # worked example: each gate carries its own Metal1 and a share of the Metal2 over both gates.
    shapes = gate() + gate(10, -1, width=2.0)
    shapes += plate(METAL1, 0.5, 1.5, first) + plate(METAL1, 10.5, 1.5, second)
    shapes += via(0, 0.5, 1.5) + via(0, 10.5, 1.5) + [(METAL2, (0.3, 1.3, 10.7, 1.7))]
    result, figures, _, nets = antenna_run(tmp_path, shapes, labels=[(METAL2, "EN1", 5.0, 1.5)])
    assert figures["antenna_gates"] == "2"
    assert figures["antenna_nets"] == "1"
    assert figures["antenna_worst_net"] == "EN1"
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(worst, abs=0.005)
    assert nets == {"EN1": pytest.approx(worst, abs=0.005)}
    assert result.returncode == 0


@pytest.mark.parametrize("areas", [(75.0, 90.0), (90.0, 75.0)])
def test_worst_net_in_both_orders(tmp_path, areas):
    shapes = gate() + gate(10) + plate(METAL1, 0.5, 1.5, areas[0]) + plate(METAL1, 10.5, 1.5, areas[1])
    labels = [(METAL1, "EN1", 0.5, 1.5), (METAL1, "EN2", 10.5, 1.5)]
    result, figures, _, nets = antenna_run(tmp_path, shapes, labels=labels)
    assert figures["antenna_nets"] == "2"
    assert figures["antenna_worst_net"] == ("EN2" if areas[1] > areas[0] else "EN1")
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(180.0, abs=0.005)
    assert nets == {"EN1": pytest.approx(2 * areas[0]), "EN2": pytest.approx(2 * areas[1])}
    assert list(nets.values())[0] == pytest.approx(180.0)
    assert result.returncode == 0


@pytest.mark.parametrize("diode, implant, area, limit", [
    ((2.0, 1.5, 2.5, 2.0), None, 150.0, 20000),  # N+ of 0.25 um2
    ((2.0, 1.5, 2.5, 2.0), PSD, 150.0, 20000),  # P+ of 0.25 um2
    ((2.0, 1.5, 2.5, 1.8), None, 150.0, 200),  # 0.15 um2 is below Ant.g
    ((2.0, 1.5, 2.5, 2.0), None, 10001.0, 20000),  # over Ant.e
])
def test_diode(tmp_path, diode, implant, area, limit):
    x1, y1, x2, y2 = diode
    shapes = gate() + plate(METAL1, 0.5, 1.5, area, width=100.0)
    shapes += [(ACTIV, diode), (CONT, (x1 + 0.15, y1 + 0.05, x1 + 0.35, y1 + 0.25))]
    if implant:
        shapes += [(implant, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    result, figures, places, _ = antenna_run(tmp_path, shapes)
    assert figures["antenna_worst_limit"] == str(limit)
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(2 * area, abs=0.005)
    violations = 1 if 2 * area >= limit else 0
    assert result.returncode == violations
    if violations:
        assert places[0].startswith("Ant.e " if limit == 20000 else "Ant.b ")


def test_diode_without_contact_does_not_count(tmp_path):
    shapes = gate() + plate(METAL1, 0.5, 1.5, 150.0, width=100.0) + [(ACTIV, (2.0, 1.5, 2.5, 2.0))]
    result, figures, _, _ = antenna_run(tmp_path, shapes)
    assert figures["antenna_worst_limit"] == "200"
    assert result.returncode == 1


def test_metal_off_the_net_does_not_count(tmp_path):
    # Metal over the gate without a contact, and metal beside the contact without touching it.
    shapes = gate()[:2] + plate(METAL1, 0.5, 0.5, 150.0) + gate(10) + plate(METAL1, 11.0, 1.5, 150.0)
    result, figures, _, nets = antenna_run(tmp_path, shapes)
    assert figures["antenna_nets"] == "2"
    assert float(figures["antenna_worst_ratio"]) == 0.0
    assert "(no metal)" in result.stdout
    assert result.returncode == 0


def test_antenna_reads_through_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_array")
    driver = layout.create_cell("driver")
    for layer, box in gate():
        driver.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x, area in ((0.0, 60.0), (20.0, 105.0)):
        top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(db.DVector(x, 0))))
        for layer, box in plate(METAL1, x + 0.5, 1.5, area):
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "tree.gds"
    layout.write(str(path))

    result, figures, places = run(path, "--rule", "antenna")
    assert figures["antenna_gates"] == "2"
    assert figures["antenna_worst_net"] == "gate@20.250,0.000"
    assert float(figures["antenna_worst_ratio"]) == pytest.approx(210.0, abs=0.005)
    assert nets_of(result)["gate@0.250,0.000"] == pytest.approx(120.0)
    assert len(places) == 1


def test_antenna_without_gate_says_so(tmp_path):
    result, figures, places = run(draw(tmp_path / "bare.gds", [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 5, 5))]),
                                  "--rule", "antenna")
    assert result.returncode == 0
    assert figures == {"antenna_gates": "0", "antenna_nets": "0", "antenna_violations": "0"}
    assert places == []
    assert notes_of(result) == ["note: ldo_array has no gate (GatPoly over Activ), so no antenna ratio applies"]


def test_cell_without_gate_or_nplus_holds_every_rule(tmp_path):
    # A MIM bank: plates, a poly resistor's P+ heads and a substrate tie, and no transistor.
    shapes = tie(0, 0, 1, 1) + [(PSD, (3, 0, 8, 2)), (GATPOLY, (3.2, 0.2, 7.8, 1.8))]
    shapes += [(METAL5, (10, 0, 30, 20)), (METAL5, (30.6, 0, 50.6, 20))]
    result, figures, places = run(draw(tmp_path / "bank.gds", shapes, top="ldo_decap"), "--top", "ldo_decap")
    assert result.returncode == 0
    assert figures["lu_b_violations"] == figures["wide_spacing_violations"] == figures["antenna_violations"] == "0"
    assert figures["m5_f_space_um"] == "0.600"
    assert places == []
    assert len(notes_of(result)) == 3


@pytest.mark.parametrize("content", [None, b"not a layout\n" * 20])
def test_antenna_bad_input_fails(tmp_path, content):
    path = tmp_path / "input.gds"
    if content is not None:
        path.write_bytes(content)
    result, _, _ = run(path, "--rule", "antenna")
    assert_fails_clearly(result, "no such file" if content is None else "not a readable layout")


# CUTS
MIM = (36, 0)
VMIM = (129, 0)
HOLDERS = [  # each cut level: the layer below, the layer above, and the rule tag printed for each
    (CONT, GATPOLY, METAL1, "Cont 6/0", "Activ or GatPoly (Cnt.c, Cnt.d)", "Metal1"),
    (VIAS[0], METAL1, METAL2, "Via1 19/0", "Metal1 (V1.c)", "Metal2"),
    (VIAS[1], METAL2, METAL3, "Via2 29/0", "Metal2 (V2.c)", "Metal3"),
    (VIAS[2], METAL3, METAL4, "Via3 49/0", "Metal3 (V3.c)", "Metal4"),
    (VIAS[3], METAL4, METAL5, "Via4 66/0", "Metal4 (V4.c)", "Metal5"),
    (VIAS[4], METAL5, TOPMETAL1, "TopVia1 125/0", "Metal5 (TV1.c)", "TopMetal1 (TV1.d)"),
    (VIAS[5], TOPMETAL1, TOPMETAL2, "TopVia2 133/0", "TopMetal1 (TV2.c)", "TopMetal2 (TV2.d)"),
    (VMIM, MIM, TOPMETAL1, "Vmim 129/0", "MIM", "TopMetal1"),
]


def cut_run(tmp_path, shapes, name="cuts.gds"):
    return run(draw(tmp_path / name, shapes), "--rule", "cuts")


@pytest.mark.parametrize("level", range(len(HOLDERS)))
@pytest.mark.parametrize("side", ["below", "above", "none"])
def test_cut_outside_one_layer(tmp_path, level, side):
    # A 0.4 um cut in 2 um boxes of both layers; the one named has its left edge at the cut's middle.
    cut, below, above, cut_name, below_name, above_name = HOLDERS[level]
    shapes = [(cut, (0.8, 0.8, 1.2, 1.2))]
    for layer, own in ((below, "below"), (above, "above")):
        shapes.append((layer, (1.0 if side == own else 0.0, 0.0, 2.0, 2.0)))
    result, figures, places = cut_run(tmp_path, shapes)
    assert figures["cuts"] == "1"
    if side == "none":
        assert result.returncode == 0
        assert figures["cut_violations"] == "0"
        assert places == []
        return
    holder = below_name if side == "below" else above_name
    assert result.returncode == 1
    assert figures["cut_violations"] == "1"
    assert places == [f"cut {cut_name} not wholly inside {holder} box (0.800, 0.800; 1.200, 1.200) um"]


def test_topvia2_half_outside_topmetal2(tmp_path):
    # A TopMetal2 bar that starts at the cut's centre, as a strap drawn from the plate's middle.
    shapes = [(VIAS[5], (-0.45, -0.45, 0.45, 0.45)), (TOPMETAL1, (-2.0, -2.0, 2.0, 2.0)),
              (TOPMETAL2, (0.0, -1.5, 60.0, 1.5)), (VIAS[5], (59.05, -0.45, 59.95, 0.45)),
              (TOPMETAL1, (58.0, -2.0, 62.0, 2.0))]
    result, figures, places = cut_run(tmp_path, shapes)
    assert result.returncode == 1
    assert figures["cuts"] == "2"
    assert places == ["cut TopVia2 133/0 not wholly inside TopMetal2 (TV2.d) box (-0.450, -0.450; 0.450, 0.450) um"]


def test_cut_in_activ_or_gatpoly(tmp_path):
    # Contacts on Activ, on GatPoly and on field; each under Metal1.
    shapes = [(ACTIV, (0, 0, 1, 1)), (GATPOLY, (2, 0, 3, 1)), (METAL1, (0, 0, 5, 1))]
    shapes += [(CONT, (x + 0.4, 0.4, x + 0.6, 0.6)) for x in (0, 2, 4)]
    result, figures, places = cut_run(tmp_path, shapes)
    assert figures["cuts"] == "3"
    assert places == ["cut Cont 6/0 not wholly inside Activ or GatPoly (Cnt.c, Cnt.d) box (4.400, 0.400; 4.600, 0.600) um"]


def test_cut_across_joined_boxes(tmp_path):
    # Two abutting Metal2 boxes hold a Via1 that straddles their seam; a gap between them does not.
    shapes = [(METAL1, (0, 0, 6, 1)), (METAL2, (0, 0, 1, 1)), (METAL2, (1, 0, 2, 1)),
              (METAL2, (4, 0, 4.95, 1)), (METAL2, (5.05, 0, 6, 1)),
              (VIAS[0], (0.9, 0.4, 1.1, 0.6)), (VIAS[0], (4.9, 0.4, 5.1, 0.6))]
    result, figures, places = cut_run(tmp_path, shapes)
    assert places == ["cut Via1 19/0 not wholly inside Metal2 box (4.900, 0.400; 5.100, 0.600) um"]


def test_cut_reads_through_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_array")
    child = layout.create_cell("strap")
    child.shapes(layout.layer(*VIAS[1])).insert(db.DBox(0.4, 0.4, 0.6, 0.6))
    for x in (0.0, 10.0):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    for layer in (METAL2, METAL3):
        top.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "tree.gds"
    layout.write(str(path))
    result, figures, places = run(path, "--rule", "cuts")
    assert figures["cuts"] == "2"
    # The copy at x = 10 lies off both metals; the one at the origin is inside them.
    assert sorted(places) == [f"cut Via2 29/0 not wholly inside {metal} box (10.400, 0.400; 10.600, 0.600) um"
                              for metal in ("Metal2 (V2.c)", "Metal3")]


def test_no_cut_says_so(tmp_path):
    result, figures, places = cut_run(tmp_path, [(METAL1, (0, 0, 1, 1))])
    assert result.returncode == 0
    assert figures == {"cuts": "0", "cut_violations": "0"}
    assert notes_of(result) == ["note: ldo_array has no cut, so no cut needs a layer to hold it"]


# EVERY RULE
def test_clean_layout_passes_every_rule(tmp_path):
    shapes = tie(0, 0, 1, 1) + gate(2) + pad(METAL1, 2.5, 1.5) + beside(METAL2, 0.4, 1.2, 0.3)
    result, figures, places = run(draw(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0
    assert figures["lu_b_violations"] == "0"
    assert figures["wide_spacing_violations"] == "0"
    assert figures["antenna_violations"] == "0"
    assert figures["cuts"] == "1"
    assert figures["cut_violations"] == "0"
    assert places == []


def test_other_top_cell(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 30, 1))] + beside(METAL2, 0.4, 1.2, 0.23)
    shapes += gate(-5, 0) + plate(METAL1, -4.5, 1.5, 101.0)
    path = draw(tmp_path / "unit.gds", shapes, top="ldo_unit")
    result, figures, _ = run(path, "--top", "ldo_unit")
    assert result.returncode == 1
    assert figures["lu_b_violations"] == "1"
    assert figures["wide_spacing_violations"] == "1"
    assert figures["antenna_violations"] == "1"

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
