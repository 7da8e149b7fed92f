"""Draws ldo_comparator on IHP SG13G2 with klayout.db and writes build/gds/ldo_comparator.gds.

Every transistor finger is one instance of the kit's PCell, placed in rows: the logic at the
bottom, then the latch and reset pMOS, the latch nMOS and the input pair. Metal1 takes each source
and drain down and each gate up to a Metal2 track of its net, and Metal3 columns in the channels
either side of the rows join a net's tracks; the latch outputs' columns stand just beside the latch
row, and the clock climbs the middle of the core on Metal5. The columns of VDD VSS INP INN CLK
ABOVE end on the bottom edge as the pins. The hold capacitors sit just outside the channels, one
each side, the VREF filter's four plates to the left, and the decision feedback's plate between
the filter and the left channel. The GDS is generated and not committed.
"""
from draw import METAL, VIA, cuts, device, label, layout, rect, snap, stack, write

OUTPUT = "build/gds/ldo_comparator.gds"

# LAYERS
GATPOLY, CONT, NWELL, PSD = (5, 0), (6, 0), (31, 0), (14, 0)

# FLOOR PLAN
CENTRE = 0.0
GAP, TAP_GAP = 0.4, 0.6  # Activ space between fingers, and beside a tap
TRACK, POWER_TRACK, TRACK_SPACE = 0.32, 0.8, 0.32
COLUMN, POWER_COLUMN, COLUMN_SPACE = 0.32, 2.0, 1.0
POWER = ("VDD", "VSS")
LEFT = ["drain_p", "VDD", "cancel", "VSS", "INN"]  # inside out
RIGHT = ["drain_n", "VDD", "ABOVE", "VSS", "INP"]
PINS = ["VDD", "VSS", "INP", "INN", "CLK", "ABOVE"]

# The logic's own nets rise beside their first gate instead of in a channel, on its side toward the
# middle, so that the two halves mirror. The sense inverters' weak pMOS then drive a few um of wire,
# and CLK's gates, 0.2 um2 in all, keep their antenna ratio (Ant.b) well under the 200 allowed.
LOCAL = dict.fromkeys(["CLK", "clock_n", "sense_p", "sense_n", "set_n", "reset_n", "q", "q_n", "feedback_n"])  # net: column x
FILTER_PITCH = 61.0
HOLD = 2.7  # hold capacitor side, um
FEEDBACK = 3.0  # decision feedback plate side, um, as xfeedback_c

# INPUT PAIR
# Fingers of xinput_p and xinput_n from left to right as (gate, drain), around xtail in the middle.
# ABBABAAB is common-centroid, and its mirror image is the other side's pattern, so each drain's
# tracks and neighbours mirror the other's. ABBA put one side's fingers at both ends of the row,
# and its drain then carried 1.8 fF more than the other, a 1.6 mV offset.
PAIR = [("INP", "drain_p"), ("INN", "drain_n"), ("INN", "drain_n"), ("INP", "drain_p"),
        ("INN", "drain_n"), ("INP", "drain_p"), ("INP", "drain_p"), ("INN", "drain_n")]
LATCH = "ABBABAAB"  # fingers of the latch pairs, A on the p side

PARTNER = {"drain_p": "drain_n", "out_p": "out_n", "INP": "INN", "sense_p": "sense_n"}
PARTNER.update({b: a for a, b in PARTNER.items()})

TAP = (None, None, None, "tap", None)

tracks = {}  # net: [(y, width)] of its Metal2 tracks
reach = {}  # net: further heights that its columns must reach
BRIDGE = {}  # net: x of a short column that joins its gate track in a row to its drain track there


def via1(cell, x, y):
    for layer in (METAL[1], METAL[2]):
        rect(cell, layer, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    rect(cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def span(fingers):
    return sum(1.0 if w == "tap" else l + 0.68 for _, _, _, w, l in fingers) + sum(
        TAP_GAP if "tap" in (a[3], b[3]) else GAP for a, b in zip(fingers, fingers[1:]))


def columns(net):
    """Centre and width of each Metal3 column of a net."""
    if net in LOCAL:
        return [(LOCAL[net], COLUMN)] if LOCAL[net] is not None else []
    if net in INNER:
        return [(INNER[net], COLUMN)]
    found = []
    for side, order in ((-1, LEFT), (1, RIGHT)):
        edge = CORE_HALF
        for name in order:
            width = POWER_COLUMN if name in POWER else COLUMN
            if name == net:
                found.append((CENTRE + side * (edge + width / 2), width))
            edge += width + COLUMN_SPACE
    return found


def slots(nets, fixed):
    """Track rows for (net, x1, x2): one for each net of fixed, in its order, then the other nets
    packed into rows where they do not overlap.
    """
    rows = [[item for item in nets if item[0] == net] for net in fixed]
    for net, x1, x2 in sorted((item for item in nets if item[0] not in fixed), key=lambda item: item[1]):
        for row in rows[len(fixed):]:
            if all(x1 > b + 0.4 or x2 < a - 0.4 for _, a, b in row):
                row.append((net, x1, x2))
                break
        else:
            rows.append([(net, x1, x2)])
    return rows


def draw_tracks(cell, rows, y, first, bridged=()):
    """Draws track rows upward from y. Returns the height of the track that each net's terminals
    reach (the first or the last of its rows) and the top. Tracks of bridged nets end at their
    bridge and stay off the net's columns.
    """
    heights = {}
    for row in rows:
        width = POWER_TRACK if any(net in POWER for net, _, _ in row) else TRACK
        for net, x1, x2 in row:
            rect(cell, METAL[2], x1, y, x2, y + width)
            if not (first and net in heights):
                heights[net] = y + width / 2
            if net not in bridged:
                tracks.setdefault(net, []).append((y + width / 2, width))
        y += width + TRACK_SPACE
    return heights, y


def row(cell, y, model, fingers, below_order, above_order):
    """One row of fingers (gate, left, right, w, l), each its own PCell, wired to tracks from y up.

    Sources and drains reach their tracks below the row, gates theirs above. The nets of each order
    get tracks of their own, in that order outward from the Activ, so that the two sides of the
    latch see the same neighbours; a net of the order with no terminal in the row is a shield across
    it. Other nets share packed tracks further out.
    Returns the Activ bottom and the top of the row.
    """
    x = CENTRE - span(fingers) / 2
    below, above, places = {}, {}, []
    for k, (gate, left, right, w, l) in enumerate(fingers):
        if k:
            x += TAP_GAP if "tap" in (w, fingers[k - 1][3]) else GAP
        places.append(x)
        if w == "tap":
            below.setdefault("VDD" if model == "sg13_lv_pmos" else "VSS", []).append(x + 0.5)
            x += 1.0
            continue
        below.setdefault(left, []).append(x + 0.15)
        below.setdefault(right, []).append(x + l + 0.53)
        above.setdefault(gate, []).append(x + 0.34 + l / 2)
        x += l + 0.68
    row_left, row_right = places[0], x
    for net in LOCAL:
        if net in above and LOCAL[net] is None:
            first = above[net][0]
            LOCAL[net] = first + (0.6 if first < CENTRE else -0.6)

    bridged = {net for net in BRIDGE if net in above and net in below}

    def extents(terminals, order, bridged=()):
        found = []
        for net in set(terminals) | set(order):
            ends = [x + s * 0.16 for x in terminals.get(net, []) for s in (-1, 1)]
            reached = [(BRIDGE[net], COLUMN)] if net in bridged else columns(net)
            ends += [c + s * width / 2 for c, width in reached for s in (-1, 1)]
            if net in order and net not in terminals:
                ends += [row_left, row_right]
            found.append((net, min(ends), max(ends)))
        return found

    below_at, y = draw_tracks(cell, slots(extents(below, below_order), below_order)[::-1], y, False)
    y0 = y + 0.5
    height = max(1.0 if w == "tap" else w for _, _, _, w, _ in fingers)
    above_at, top = draw_tracks(cell, slots(extents(above, above_order, bridged), above_order), y0 + height + 0.9,
                                True, bridged)
    for net in bridged:
        x = BRIDGE[net]
        rect(cell, METAL[3], x - COLUMN / 2, below_at[net] - 0.45, x + COLUMN / 2, above_at[net] + 0.45)
        for y in (below_at[net], above_at[net]):
            cuts(cell, 2, x - COLUMN / 2 + 0.05, y - TRACK / 2 + 0.05, x + COLUMN / 2 - 0.05, y + TRACK / 2 - 0.05)

    for (gate, left, right, w, l), x in zip(fingers, places):
        if w == "tap":
            device(cell, "ntap1" if model == "sg13_lv_pmos" else "ptap1", x, y0, w="1u", l="1u")
            net = "VDD" if model == "sg13_lv_pmos" else "VSS"
            rect(cell, METAL[1], x + 0.37, below_at[net], x + 0.63, y0 + 0.5)
            via1(cell, x + 0.5, below_at[net])
            continue
        device(cell, "pmos" if model == "sg13_lv_pmos" else "nmos", x, y0, model=model, w=f"{w:g}u", l=f"{l:g}u", ng=1)
        # A strip of one side reaches as deep as its partner's, so both see the same metal.
        for net, strip in ((left, x + 0.15), (right, x + l + 0.53)):
            low = min(below_at[net], below_at.get(PARTNER.get(net), below_at[net]))
            rect(cell, METAL[1], strip - 0.13, low - 0.155, strip + 0.13, y0 + 0.1)
            via1(cell, strip, below_at[net])

        # Gate contact above the Activ
        centre, pad = x + 0.34 + l / 2, max(l, 0.3) / 2
        rect(cell, GATPOLY, x + 0.34, y0 + w, x + 0.34 + l, y0 + w + 0.2)
        rect(cell, GATPOLY, centre - pad, y0 + w + 0.2, centre + pad, y0 + w + 0.5)
        rect(cell, CONT, centre - 0.08, y0 + w + 0.27, centre + 0.08, y0 + w + 0.43)
        high = max(above_at[gate], above_at.get(PARTNER.get(gate), above_at[gate]))
        rect(cell, METAL[1], centre - 0.13, y0 + w + 0.22, centre + 0.13, high + 0.155)
        via1(cell, centre, above_at[gate])

    # The pMOS PCell draws no body tie, so each row's well holds ntap1 ties, 1 um inside its edge
    # (NBL.a). One pSD over the fingers closes the gaps between theirs (pSD.b).
    if model == "sg13_lv_pmos":
        rect(cell, NWELL, row_left - 1.1, y0 - 1.1, row_right + 1.1, y0 + height + 1.1)
        rect(cell, PSD, places[1] - 0.18, y0 - 0.3, places[-1] - TAP_GAP + 0.18, y0 + height + 0.3)
    return y0, top


def draw_columns(cell):
    for net in set(tracks) | set(reach):
        for x, width in columns(net):
            joined = tracks.get(net, [])[:LOGIC_ROWS] if net == "clock" else tracks.get(net, [])
            heights = [y for y, _ in joined] + reach.get(net, [])
            bottom = 0.0 if net in PINS else min(heights) - 0.45
            rect(cell, METAL[3], x - width / 2, bottom, x + width / 2, max(heights) + 0.45)
            for y, track in joined:
                cuts(cell, 2, x - width / 2 + 0.05, y - track / 2 + 0.05, x + width / 2 - 0.05, y + track / 2 - 0.05)
            if net in PINS and x == columns(net)[0][0]:
                label(cell, METAL[3], net, x - width / 2, 0.0, x + width / 2, 0.5)


def clock_riser(cell):
    """Metal5 from the top of the clock's column in the logic rows to the middle of the core, and
    up the middle to the clock tracks of the reset and input rows, with a via stack onto each.

    Metal4 stays free across the core for straps such as the hold capacitors'.
    """
    logic, upper = tracks["clock"][:LOGIC_ROWS], tracks["clock"][LOGIC_ROWS:]
    column, top = BRIDGE["clock"], max(y for y, _ in logic)
    for x, y, bottom in [(column, top, 3)] + [(CENTRE, y, 2) for y, _ in upper]:
        stack(cell, x - 0.2, y - 0.3, x + 0.2, y + 0.3, bottom, 5)
    rect(cell, METAL[5], min(column, CENTRE) - 0.2, top - 0.2, max(column, CENTRE) + 0.2, top + 0.2)
    rect(cell, METAL[5], CENTRE - 0.2, top - 0.2, CENTRE + 0.2, max(y for y, _ in upper) + 0.3)


def strap_to_column(cell, net, x, y):
    """Metal4 from x to the nearest column of net at height y, with Via3 onto the column."""
    column = min(columns(net), key=lambda item: abs(item[0] - x))[0]
    rect(cell, METAL[4], min(x, column) - 0.2, y - 0.2, max(x, column) + 0.2, y + 0.2)
    rect(cell, VIA[3], column - 0.095, y - 0.095, column + 0.095, y + 0.095)
    reach.setdefault(net, []).append(y)


def hold(cell, side, net, y):
    """Hold capacitor on one side (-1 left, 1 right) of the core, its top plate strapped to net."""
    def box(layer, x1, y1, x2, y2):
        a, b = CENTRE + side * x1, CENTRE + side * x2
        rect(cell, layer, min(a, b), y1, max(a, b), y2)

    inner = CHANNEL_HALF + 3.2  # the MIM's edge toward the core
    device(cell, "cmim", CENTRE + side * inner, y, mirror=side < 0, w=f"{HOLD:g}u", l=f"{HOLD:g}u")

    # Bottom plate
    vss = min(columns("VSS"), key=lambda item: abs(item[0] - CENTRE - side * inner))
    near = abs(vss[0] - CENTRE) - vss[1] / 2
    box(METAL[5], near, y - 0.6, inner - 0.6, y + 1.4)
    box(METAL[4], near, y - 0.6, near + vss[1], y + 1.4)
    for level in (3, 4):
        box_cuts = sorted((CENTRE + side * (near + 0.05), CENTRE + side * (near + vss[1] - 0.05)))
        cuts(cell, level, box_cuts[0], y - 0.55, box_cuts[1], y + 1.35)
    reach.setdefault("VSS", []).extend([y - 0.4, y + 1.2])

    # Top plate
    island = inner - 1.8
    box(METAL[6], island - 0.8, y + 0.49, inner + HOLD - 0.49, y + 4.8)
    box(METAL[5], island - 0.5, y + 2.0, island + 0.5, y + 4.6)
    box(VIA[5], island - 0.21, y + 3.59, island + 0.21, y + 4.01)
    box(VIA[4], island - 0.095, y + 2.305, island + 0.095, y + 2.495)
    strap_to_column(cell, net, CENTRE + side * island, y + 2.4)


def vref_filter(cell, right, bottom):
    """Four 58 um plates in a square with its right edge at right, joined on TopMetal2.

    Returns the x of the TopMetal2 spine.
    """
    left = right - 0.6 - FILTER_PITCH - 58.0
    for column in range(2):
        for line in range(2):
            device(cell, "cmim", left + column * FILTER_PITCH, bottom + 0.6 + line * FILTER_PITCH, w="58u", l="58u")
    rect(cell, METAL[5], left - 0.6, bottom, right, bottom + 0.6 + FILTER_PITCH + 58.6)
    spine = left + FILTER_PITCH + 29.0
    for line in range(2):
        y = bottom + 0.6 + line * FILTER_PITCH + 29.0
        # The bar covers both plates' cuts with 0.5 um to spare on every side (TV2.d).
        rect(cell, METAL[7], left + 29.0 - 1.5, y - 1.5, spine + 1.5, y + 1.5)
        for x in (left + 29.0, spine):
            cuts(cell, 6, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    rect(cell, METAL[7], spine - 1.5, bottom + 29.6, spine + 1.5, bottom + 29.6 + FILTER_PITCH)

    # Bottom plates to the left VSS column
    vss = min(columns("VSS"))
    rect(cell, METAL[5], right, bottom + 1.0, vss[0] + vss[1] / 2, bottom + 3.0)
    stack(cell, vss[0] - vss[1] / 2, bottom + 1.0, vss[0] + vss[1] / 2, bottom + 3.0, 3, 5)
    reach.setdefault("VSS", []).extend([bottom + 1.2, bottom + 2.8])
    return spine


def filter_strap(cell, net, x, y):
    """TopMetal2 from x, the filter's spine or a plate's TopVia2, to a stack down onto the nearest
    column of net.

    The plates reach the gates on INN only once TopMetal2 is etched, which holds the antenna
    ratio of the input gates to the TopMetal2 alone.
    """
    column = min(columns(net), key=lambda item: abs(item[0] - x))[0]
    rect(cell, METAL[7], min(x, column) - 1.5, y - 1.5, max(x, column) + 1.5, y + 1.5)
    rect(cell, VIA[3], column - 0.095, y - 0.095, column + 0.095, y + 0.095)
    rect(cell, METAL[4], column - 1.0, y - 1.0, column + 1.0, y + 1.0)
    stack(cell, column - 1.0, y - 1.0, column + 1.0, y + 1.0, 4, 7)
    reach.setdefault(net, []).append(y)


def feedback_plate(cell, x, y):
    """The decision feedback's MIM with its lower left corner at (x, y), its top plate on INN."""
    device(cell, "cmim", x, y, w=f"{FEEDBACK:g}u", l=f"{FEEDBACK:g}u")
    centre = x + FEEDBACK / 2

    # Bottom plate
    rect(cell, METAL[5], centre - 0.3, y - 1.0, centre + 0.3, y - 0.5)
    rect(cell, VIA[4], centre - 0.095, y - 0.845, centre + 0.095, y - 0.655)
    strap_to_column(cell, "feedback", centre, y - 0.75)

    # Top plate
    cuts(cell, 6, centre - 1.0, y + FEEDBACK / 2 - 1.0, centre + 1.0, y + FEEDBACK / 2 + 1.0)
    filter_strap(cell, "INN", centre, y + FEEDBACK / 2)


# ROWS
def strips(k, count, drain, source):
    """Left and right nets of finger k of a row of count, mirrored about the middle. A pair's
    drains face each other, and so do its sources, so each side's strips meet the same neighbours.
    """
    j = min(k, count - 1 - k)
    nets = (source, drain) if j % 2 == 0 else (drain, source)
    return nets if k < count / 2 else nets[::-1]


def input_row():
    """The pair around the tail, with the canceller's two fingers at the left end, next to the
    cancel column, and two shorted dummies of the same size at the right end."""
    fingers = [(gate, *strips(k, len(PAIR), drain, "tail"), 2.25, 2.0) for k, (gate, drain) in enumerate(PAIR)]
    fingers.insert(len(PAIR) // 2, ("clock", "tail", "VSS", 0.5, 0.13))
    cancel = ("INN", "cancel", "cancel", 4.5, 2.0)
    dummy = ("VSS", "VSS", "VSS", 4.5, 2.0)
    return [TAP, cancel, cancel, *fingers, dummy, dummy, TAP]


def latch_row():
    nets = {"A": ("out_n", "out_p", "drain_p"), "B": ("out_p", "out_n", "drain_n")}  # gate, drain, source
    return [TAP, *[(nets[side][0], *strips(k, len(LATCH), *nets[side][1:]), 5.0, 0.7)
                   for k, side in enumerate(LATCH)], TAP]


def pmos_row():
    nets = {"A": ("out_n", "out_p"), "B": ("out_p", "out_n")}  # gate, drain
    latch = [(nets[side][0], *strips(k, len(LATCH), nets[side][1], "VDD"), 1.25, 0.4) for k, side in enumerate(LATCH)]
    return [TAP, ("clock", "drain_p", "VDD", 0.5, 0.13), ("clock", "out_p", "VDD", 0.5, 0.13), *latch,
            ("clock", "VDD", "out_n", 0.5, 0.13), ("clock", "VDD", "drain_n", 0.5, 0.13), TAP]


LOGIC_N = [  # gate, left, right, w, l; the two halves mirror each other about the clock buffer and feedback
    TAP,
    ("out_p", "sense_p", "VSS", 2.0, 0.13),  # xsense_p_n
    ("sense_p", "VSS", "set_mid", 0.5, 0.13),  # xset_n2
    ("out_n", "set_mid", "set_n", 0.5, 0.13),  # xset_n1
    ("set_n", "q", "q_mid", 0.5, 0.13),  # xq_n1
    ("q_n", "q_mid", "VSS", 0.5, 0.13),  # xq_n2
    ("CLK", "clock_n", "VSS", 0.5, 0.13),  # xclock_n_n
    ("clock_n", "clock", "VSS", 1.0, 0.13),  # xclock_n
    ("q", "VSS", "feedback_mid", 0.3, 0.13),  # xfeedback_n2
    ("clock", "feedback_mid", "feedback_n", 0.3, 0.13),  # xfeedback_n1
    ("feedback_n", "feedback", "VSS", 0.3, 0.13),  # xfeedback_inv_n
    ("clock_n", "cancel", "VSS", 0.3, 0.6),  # xcancel_drive_n
    ("q_n", "ABOVE", "VSS", 0.5, 0.13),  # xabove_n
    ("q", "VSS", "qb_mid", 0.5, 0.13),  # xqb_n2
    ("reset_n", "qb_mid", "q_n", 0.5, 0.13),  # xqb_n1
    ("out_p", "reset_n", "reset_mid", 0.5, 0.13),  # xreset_n1
    ("sense_n", "reset_mid", "VSS", 0.5, 0.13),  # xreset_n2
    ("out_n", "VSS", "sense_n", 2.0, 0.13),  # xsense_n_n
    TAP,
]
LOGIC_P = [
    TAP,
    ("out_p", "sense_p", "VDD", 0.6, 0.13),  # xsense_p_p
    ("sense_p", "VDD", "set_n", 0.5, 0.13),  # xset_p2
    ("out_n", "set_n", "VDD", 0.5, 0.13),  # xset_p1
    ("set_n", "q", "VDD", 0.5, 0.13),  # xq_p1
    ("q_n", "VDD", "q", 0.5, 0.13),  # xq_p2
    ("CLK", "clock_n", "VDD", 1.0, 0.13),  # xclock_n_p
    ("clock_n", "clock", "VDD", 2.0, 0.13),  # xclock_p
    ("q", "VDD", "feedback_n", 0.3, 0.13),  # xfeedback_p2
    ("clock", "feedback_n", "VDD", 0.3, 0.13),  # xfeedback_p1
    ("feedback_n", "feedback", "VDD", 0.6, 0.13),  # xfeedback_inv_p
    ("clock_n", "cancel", "VDD", 0.7, 0.4),  # xcancel_drive_p
    ("q_n", "ABOVE", "VDD", 1.0, 0.13),  # xabove_p
    ("q", "q_n", "VDD", 0.5, 0.13),  # xqb_p2
    ("reset_n", "VDD", "q_n", 0.5, 0.13),  # xqb_p1
    ("out_p", "VDD", "reset_n", 0.5, 0.13),  # xreset_p1
    ("sense_n", "reset_n", "VDD", 0.5, 0.13),  # xreset_p2
    ("out_n", "VDD", "sense_n", 0.6, 0.13),  # xsense_n_p
    TAP,
]


def left_edge(fingers, k):
    """Left edge of finger k's Activ, with the row centred as row() places it."""
    width = 1.0 if fingers[k][3] == "tap" else fingers[k][4] + 0.68
    return CENTRE - span(fingers) / 2 + span(fingers[:k + 1]) - width


# The feedback gate sits in the middle of the logic rows, so that both halves, and the output
# tracks that span them, move out by the same amount. Its output rises in the gap right of the
# inverter, well clear of the latch outputs' columns, and leaves for its plate on Metal4 across the
# nMOS Activ, where no Metal2 runs.
INVERTER = next(k for k, finger in enumerate(LOGIC_N) if finger[1] == "feedback")
LOCAL["feedback"] = left_edge(LOGIC_N, INVERTER) + 0.81 + GAP / 2

# The feedback gate's clock inputs reach the clock driver's own track in each logic row by a bridge
# in the gap right of the cancel drive. Gate tracks out to both channels put 15 fF more on clock.
BRIDGE["clock"] = left_edge(LOGIC_N, INVERTER + 1) + 1.28 + GAP / 2

# Track orders outward from the Activ, below and above each row
# The core's rows run from the pMOS up to the input pair, so the latch outputs span three rows
# with the logic. The cancel drive runs between supply tracks and columns, away from the clock, so
# that its edges stay as slow as its weak drivers make them.
ROWS = [
    ("sg13_lv_nmos", LOGIC_N, ["VSS", "cancel", "VSS"], ["VSS", "out_p", "out_n", "VSS"]),
    ("sg13_lv_pmos", LOGIC_P, ["VDD", "cancel", "VDD"], ["VDD", "out_p", "out_n", "VDD"]),
    ("sg13_lv_pmos", pmos_row(), ["VDD", "drain_n", "out_n", "out_p", "drain_p", "VDD"],
     ["clock", "VDD", "out_n", "out_p", "VDD"]),
    ("sg13_lv_nmos", latch_row(), ["VSS", "out_n", "drain_n", "drain_p", "out_p", "VSS"],
     ["VSS", "out_n", "out_p", "VSS"]),
    # The canceller's strips end on the innermost track, so that they cross no drain track.
    ("sg13_lv_nmos", input_row(), ["cancel", "VSS", "drain_n", "tail", "drain_p", "VSS"],
     ["INP", "INN", "VSS", "clock"]),
]
CORE_HALF = max(span(fingers) for _, fingers, _, _ in ROWS) / 2 + 1.0
LOGIC_ROWS = 2  # the rows whose clock tracks meet the column at the bridge

# The latch outputs rise just beside the latch row, over the rows below it, rather than in the
# channels, which keeps their tracks as short as the latch fingers allow. The clock's column stands
# at its bridge and joins the logic rows alone; a Metal5 riser up the middle of the core takes the
# clock on to the reset and input rows (clock_riser). Its tracks then reach no channel, and it
# crosses both halves of the latch and input rows alike.
INNER = {"out_p": CENTRE - span(latch_row()) / 2 - 0.6, "out_n": CENTRE + span(latch_row()) / 2 + 0.6,
         "clock": BRIDGE["clock"]}
CHANNEL_HALF = max(abs(x) + width / 2 for net in set(LEFT + RIGHT) for x, width in columns(net)) - CENTRE


def comparator():
    top = layout.create_cell("ldo_comparator")

    # CORE AND LOGIC
    y, bottoms = 2.0, []
    for model, fingers, below, above in ROWS:
        y0, y = row(top, y, model, fingers, below, above)
        bottoms.append(y0)
        y += 1.0

    # HOLD CAPACITORS
    hold(top, -1, "drain_p", bottoms[3])
    hold(top, 1, "drain_n", bottoms[3])

    # VREF FILTER
    spine = vref_filter(top, CENTRE - CHANNEL_HALF - 3.2 - HOLD - 0.6 - 2.0, 0.0)
    filter_strap(top, "INN", spine, y + 2.0)

    # DECISION FEEDBACK
    # The plate's own TopMetal1 keeps 1.64 um from the stack on the INN column (TM1.b).
    inn = columns("INN")[0][0]
    feedback_plate(top, inn - FEEDBACK - 2.6, bottoms[0] + 0.9)

    # COLUMNS AND PINS
    draw_columns(top)
    clock_riser(top)
    return top


if __name__ == "__main__":
    write(comparator(), OUTPUT)
