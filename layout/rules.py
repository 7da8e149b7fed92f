#!/usr/bin/env python3
"""Measures three of the kit's rules on a GDS: LU.b (every part of an N+ area outside a well within
20 um of a substrate tie), the wide-line spacing rules of Metal1 to TopMetal2 and the gate antenna
ratio of Ant.b and Ant.e, and that every cut, from Cont to TopVia2, lies wholly inside each layer
that it joins (make rules).

The kit deck measures a via's enclosure on the edges of the via that lie inside the metal, so a
via that reaches out of its metal is not flagged by it (TV2.d passed a TopVia2 half outside
TopMetal2), and it has no rule for the upper metal's enclosure of Via1 to Via4. The cut measure
asks only that the whole cut lie inside; the enclosure distances stay with the kit deck.

Exit 0 when all hold, 1 on a violation, 2 when the GDS is missing or unreadable. A cell with no
N+ area, no gate or no cut holds the rule that needs one, and says so in a note.
"""
import argparse
import math
import os
import re
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

MIM = (36, 0)
VMIM = (129, 0)

# RULE VALUES (um)
LU_B_REACH = 20.0
WIDE_RULES = [  # rule, metal, wider than, run above, space
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Ant.b and Ant.e of the SG13G2 layout rules (7.1, Antenna Rules). Metal1 to TopMetal2 are summed
# layer by layer. Each layer's area counts over the gate area (GatPoly over Activ) of the gates that
# it reaches once that layer is etched, through GatPoly, Cont and the metals and vias below it, as in
# the rules' Figure 7.1. A net that reaches more than 0.16 um2 (Ant.g) of source or drain Activ
# (N+ or P+ Activ outside GatPoly, as the kit deck counts a diode) is held to Ant.e instead of Ant.b.
# A ratio equal to its limit fails, as in the kit deck.
ANTENNA_LIMIT = 200.0  # Ant.b, without a diode
ANTENNA_LIMIT_DIODE = 20000.0  # Ant.e
DIODE_AREA = 0.16  # Ant.g
ETCH_ORDER = [  # metal, via below it
    ("Metal1", (8, 0), None),
    ("Metal2", (10, 0), (19, 0)),
    ("Metal3", (30, 0), (29, 0)),
    ("Metal4", (50, 0), (49, 0)),
    ("Metal5", (67, 0), (66, 0)),
    ("TopMetal1", (126, 0), (125, 0)),
    ("TopMetal2", (134, 0), (133, 0)),
]
LABEL_DATATYPE = 25

# Each cut and each layer that must hold the whole cut: a name, its layers (the cut may lie in any
# of them) and the kit deck's rule on that enclosure, where it has one. The vias between metals
# follow ETCH_ORDER; their names and the rules on the metal below and above them:
VIA_RULES = [("Via1", "V1.c", None), ("Via2", "V2.c", None), ("Via3", "V3.c", None),
             ("Via4", "V4.c", None), ("TopVia1", "TV1.c", "TV1.d"), ("TopVia2", "TV2.c", "TV2.d")]
METAL_LAYERS = {name: layer for name, layer, _ in ETCH_ORDER}
CUTS = [("Cont", CONT, [("Activ or GatPoly", [ACTIV, GATPOLY], "Cnt.c, Cnt.d"),
                        ("Metal1", [METAL_LAYERS["Metal1"]], None)])]
CUTS += [(name, via, [(lower, [lower_layer], lower_rule), (upper, [upper_layer], upper_rule)])
         for (name, lower_rule, upper_rule), (lower, lower_layer, _), (upper, upper_layer, via)
         in zip(VIA_RULES, ETCH_ORDER, ETCH_ORDER[1:])]
CUTS += [("Vmim", VMIM, [("MIM", [MIM], None), ("TopMetal1", [METAL_LAYERS["TopMetal1"]], None)])]

# The disk is inscribed, so a grown tie reaches at most 1 nm short of the true
# distance off the axes and diagonals. A part that close to 20 um is flagged.
DISK_SIDES = 360


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: file is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None

    cell = layout.cell(top_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell {top_name} (top cells: {names})")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(region, radius):
    step = 2 * math.pi / DISK_SIDES
    disk = db.Polygon([
        db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
        for k in range(DISK_SIDES)
    ])

    # Sweep the disk along each edge. Region.minkowski_sum gives the same shapes ten times slower.
    swept = db.Region([disk.minkowski_sum(edge, False) for edge in region.edges().each()])
    return swept + region


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"box ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def layer_name(name, layer):
    return f"{name} {layer[0]}/{layer[1]}"


# LU.B
def measure_lu_b(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    # The kit cuts pwell along a 1 nm border inside DigiSub.
    digisub_border = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = (db.Region(cell.bbox()) - flat(layout, cell, NWELL)
             - flat(layout, cell, PWELL_BLOCK) - digisub_border)
    nplus = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    figures = {
        "lu_b_nplus_um2": f"{nplus.area() * dbu * dbu:.3f}",
        "lu_b_ties": str(ties.count()),
    }
    if nplus.is_empty():
        figures["lu_b_violations"] = "0"
        return figures, [f"note: {cell.name} has no N+ Activ outside NWell, so no part of it needs a tie (LU.b)"], []

    # Farthest reach
    if ties.is_empty():
        out_of_reach = nplus.merged()
    else:
        out_of_reach = nplus - grown(ties, round(LU_B_REACH / dbu))
        def reached(radius):
            return (nplus - grown(ties, radius)).is_empty()

        low, high = 0, round(1.0 / dbu)
        while not reached(high):
            low, high = high, 2 * high
        while high - low > 1:
            middle = (low + high) // 2
            if reached(middle):
                high = middle
            else:
                low = middle
        figures["lu_b_farthest_um"] = f"{high * dbu:.3f}"

    places = [f"LU.b {layer_name('Activ', ACTIV)} N+ {place(polygon.bbox(), dbu)}"
              for polygon in out_of_reach.each()]
    figures["lu_b_violations"] = str(len(places))
    return figures, [], places


# WIDE-LINE SPACING
def measure_wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {name: flat(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"{cell.name}: no metal on {', '.join(METALS)}, "
                          "so the wide-line spacing has nothing to measure")
    inductor = flat(layout, cell, IND)

    figures = {}
    places = []
    for rule, metal_name, width, run, space in WIDE_RULES:
        metal = metals[metal_name]
        source = metal - inductor if metal_name == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        slug = rule.lower().replace(".", "_")
        figures[f"{slug}_wide_lines"] = str(wide.count())

        # Pairs out to 1 um past the rule give the nearest space as a figure.
        limit = round(space / dbu)
        reach, projection = limit + round(1.0 / dbu), round((run + 0.001) / dbu)
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, projection, None)

        # The separation skips edges of metal that lie on a wide line, so two wide lines that face
        # each other are measured apart, on the drawn edges alone. A neck that joins two wide parts
        # of one line has no drawn edge across it, so it is no space.
        drawn = metal.edges() & wide.edges()
        pairs += drawn.space_check(reach, False, db.Metrics.Euclidian, None, projection, None)
        if pairs.is_empty():
            continue
        distances = [pair.distance() for pair in pairs.each()]
        figures[f"{slug}_space_um"] = f"{min(distances) * dbu:.3f}"

        close = [pair for pair in pairs.each() if pair.distance() < limit]
        markers = db.Region([pair.polygon(0) for pair in close]).merged()
        for marker in markers.each():
            nearest = min(pair.distance() for pair in close if pair.bbox().touches(marker.bbox()))
            places.append(f"{rule} {layer_name(metal_name, METALS[metal_name])} "
                          f"space {nearest * dbu:.3f} um {place(marker.bbox(), dbu)}")

    figures["wide_spacing_violations"] = str(len(places))
    return figures, [], places


# CUTS
def measure_cuts(layout, cell):
    dbu = layout.dbu
    figures, places, total = {}, [], 0
    merged = {}  # each metal holds the cuts below and above it, so it is flattened once
    for cut_name, cut_layer, holders in CUTS:
        cut = flat(layout, cell, cut_layer)
        if cut.is_empty():
            continue
        total += cut.count()
        for holder_name, layers, rule in holders:
            if holder_name not in merged:
                holder = db.Region()
                for layer in layers:
                    holder += flat(layout, cell, layer)
                merged[holder_name] = holder.merged()
            tag = f" ({rule})" if rule else ""
            for polygon in cut.overlapping(cut - merged[holder_name]).each():
                places.append(f"cut {layer_name(cut_name, cut_layer)} not wholly inside "
                              f"{holder_name}{tag} {place(polygon.bbox(), dbu)}")
    figures["cuts"] = str(total)
    figures["cut_violations"] = str(len(places))
    notes = [] if total else [f"note: {cell.name} has no cut, so no cut needs a layer to hold it"]
    return figures, notes, places


# ANTENNA
def antenna_stage(layout, cell, level, named):
    """Nets as they stand once metal `level` of ETCH_ORDER is etched.

    Returns one (gates, gate area, metal area, diode area in um2, name) for each net that reaches a
    gate. Gate and metal areas stay in database units, so a ratio on the limit is exact.
    """
    dbu2 = layout.dbu * layout.dbu

    # The extractor splits large polygons and did not join the pieces again (a track with a bar
    # across it came out as two nets), so every layer is merged first and nothing is split.
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    l2n.max_vertex_count = 0
    l2n.area_ratio = 0

    def merged(layer):
        return flat(layout, cell, layer).merged()

    activ = merged(ACTIV)
    gatpoly = merged(GATPOLY)
    psd = merged(PSD)
    nsd_block = merged(NSD_BLOCK)
    cont = merged(CONT)
    l2n.register(cont, "cont")

    gate = (gatpoly & activ).merged()
    poly_field = (gatpoly - activ).merged()
    junction = activ - gatpoly
    diode = ((junction - (psd + nsd_block)) + (junction & psd)).merged()
    for region, name in ((gate, "gate"), (poly_field, "poly_field"), (diode, "diode")):
        l2n.register(region, name)
    l2n.connect(gate, poly_field)
    for region in (gate, poly_field, diode):
        l2n.connect(region, cont)

    # Stack up to this level
    below = cont
    for name, metal_layer, via_layer in ETCH_ORDER[:level + 1]:
        metal = merged(metal_layer)
        l2n.register(metal, name)
        if via_layer is not None:
            via = merged(via_layer)
            l2n.register(via, f"{name}_via")
            l2n.connect(below, via)
            below = via
        l2n.connect(below, metal)
        below = metal
        index = layout.find_layer(metal_layer[0], LABEL_DATATYPE)
        if named and index is not None:
            labels = db.Texts(cell.begin_shapes_rec(index))
            l2n.register(labels, f"{name}_label")
            l2n.connect(metal, labels)

    l2n.extract_netlist()
    islands = []
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            gates = l2n.shapes_of_net(net, gate, True)
            if gates.is_empty():
                continue
            islands.append((
                list(gates.each()),
                gates.area(),
                l2n.shapes_of_net(net, below, True).area(),
                l2n.shapes_of_net(net, diode, True).area() * dbu2,
                net.name or "",
            ))
    return islands


def measure_antenna(layout, cell):
    dbu = layout.dbu
    gates = (flat(layout, cell, GATPOLY) & flat(layout, cell, ACTIV)).merged()
    if gates.is_empty():
        figures = {"antenna_gates": "0", "antenna_nets": "0", "antenna_violations": "0"}
        return figures, [f"note: {cell.name} has no gate (GatPoly over Activ), so no antenna ratio applies"], []

    # Ratio of each gate, layer by layer
    terms = {}
    for level, (metal_name, _, _) in enumerate(ETCH_ORDER):
        for island, gate_area, metal_area, _, _ in antenna_stage(layout, cell, level, False):
            for polygon in island:
                terms.setdefault(polygon, {})[metal_name] = metal_area / gate_area
    if set(terms) != set(gates.each()):
        raise LayoutError(f"{cell.name}: the gates traced on each metal differ "
                          f"from the {gates.count()} drawn")

    # Worst gate of each net
    nets = []
    for island, _, _, diode_area, name in antenna_stage(layout, cell, len(ETCH_ORDER) - 1, True):
        limit = ANTENNA_LIMIT_DIODE if diode_area > DIODE_AREA else ANTENNA_LIMIT
        worst = max(island, key=lambda polygon: (sum(terms[polygon].values()), -polygon.bbox().left,
                                                  -polygon.bbox().bottom))
        corner = worst.bbox().to_dtype(dbu)
        name = name or f"gate@{corner.left:.3f},{corner.bottom:.3f}"
        nets.append((sum(terms[worst].values()), limit, name, worst))
    nets.sort(key=lambda net: (-net[0] / net[1], natural(net[2])))

    ratio, limit, name, _ = nets[0]
    figures = {
        "antenna_gates": str(len(terms)),
        "antenna_nets": str(len(nets)),
        "antenna_worst_net": name,
        "antenna_worst_ratio": f"{ratio:.2f}",
        "antenna_worst_limit": f"{limit:g}",
    }
    report, places = [], []
    for ratio, limit, name, worst in nets:
        parts = ", ".join(f"{metal} {value:.2f}" for metal, value in terms[worst].items() if value > 0)
        report.append(f"net {name} ratio {ratio:.2f} limit {limit:g} ({parts or 'no metal'})")
        if ratio >= limit:
            rule = "Ant.e" if limit == ANTENNA_LIMIT_DIODE else "Ant.b"
            places.append(f"{rule} net {name} ratio {ratio:.2f} limit {limit:g} "
                          f"gate {place(worst.bbox(), dbu)}")
    figures["antenna_violations"] = str(len(places))
    return figures, report, places


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b, the wide-line spacing rules, the gate antenna ratio "
                    "of IHP SG13G2 and that every cut lies inside the layers it joins, on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="ldo_array")
    parser.add_argument("--rule", choices=["lu_b", "wide_spacing", "antenna", "cuts"],
                        help="measure one rule only (all by default)")
    args = parser.parse_args()

    measures = {"lu_b": measure_lu_b, "wide_spacing": measure_wide_spacing, "antenna": measure_antenna,
                "cuts": measure_cuts}
    if args.rule:
        measures = {args.rule: measures[args.rule]}

    # Measure everything before printing, so a failure prints no figure
    try:
        layout, cell = load(args.gds, args.top)
        results = [measure(layout, cell) for measure in measures.values()]
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for figures, _, _ in results:
        for name, value in figures.items():
            print(f"{name} = {value}")
    for _, report, _ in results:
        for line in report:
            print(line)
    places = [line for _, _, lines in results for line in lines]
    for line in places:
        print(line)
    return 1 if places else 0


if __name__ == "__main__":
    sys.exit(main())
