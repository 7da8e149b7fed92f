"""Draws ldo_array on IHP SG13G2 with klayout.db and writes build/gds/ldo_array.gds (make layout).

One switch slice is drawn from the kit's PCells (gate driver, pMOS switch, rppd) and placed 64
times as an 8 by 8 grid, unit k at column k // 8 and row k % 8, with the proportional cell beside
them. Metal3 straps carry VIN, VSS and VOUT across every row and Metal4 spines join the rows, so
each unit sees the same drop. EN0 to EN63 and then PEN are labelled on metal along the bottom edge.
The GDS is generated and not committed.
"""
import klayout.db as db

from draw import METAL, VIA, device, fill_cuts, label, layout, rect, snap, stack, write

OUTPUT = "build/gds/ldo_array.gds"

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)

# FLOOR PLAN
ROWS = COLUMNS = 8
ROW_PITCH = 13.4
TRACK_PITCH = 0.46
BANDS = {"VIN": (-0.65, 7.45), "VSS": (7.85, 10.2), "VOUT": (10.6, 12.45)}  # Metal3 straps of a row
PIN_Y = -1.5
SPINE_WIDTH = 2.0
SPINE_SPACE = 0.6
LEFT_SPINES = ["VIN", "VSS", "VOUT"]
RIGHT_SPINES = ["VOUT", "VIN"]


def slice_cell(name, fingers, driver, resistor_length, tracks, vin_strap=True):
    """One switch slice: gate driver, pMOS switch and rppd side by side, with its Metal3 straps.

    `driver` is the gate driver's pMOS width, nMOS width and length in um. Returns the cell, its
    width and the height of its EN bar.
    """
    pmos_width, nmos_width, length = driver
    cell = layout.create_cell(name)
    channel = 0.14 + tracks * TRACK_PITCH
    xs = max(channel + 0.45, 3.0)
    switch_width = 0.56 * fingers + 0.3
    xr = xs + switch_width + 0.9
    width = snap(xr + 1.0)
    yp = 6.0
    well_top = yp + pmos_width + 0.35
    yn = well_top + 0.35
    ytap = yn + nmos_width + 0.35
    yen = (yp + pmos_width + yn) / 2
    gate_right = xs + 0.34 + length
    driver_drain = gate_right + 0.11
    yr = 11.6 - resistor_length

    # DEVICES
    device(cell, "pmos", xs, 0, model="sg13_lv_pmos", w=f"{5 * fingers}u", l="0.18u", ng=fingers)
    device(cell, "pmos", xs, yp, model="sg13_lv_pmos", w=f"{pmos_width:g}u", l=f"{length:g}u", ng=1)
    device(cell, "nmos", xs, yn, model="sg13_lv_nmos", w=f"{nmos_width:g}u", l=f"{length:g}u", ng=1)
    device(cell, "rppd", xr, yr, w="0.5u", l=f"{resistor_length:g}u")
    device(cell, "ntap1", xs - 1.6, 1.0, w="1u", l="1u")
    device(cell, "ptap1", xs, ytap, w="1u", l="1u")

    # A well edge close to the ntap1's own nBuLay trips NBL.a and NBL.b, so the well reaches
    # 1 um past the tap on every side.
    rect(cell, NWELL, xs - 2.6, -0.31, xs + switch_width + 0.31, well_top)

    # SWITCH GATE
    rect(cell, GATPOLY, xs + 0.34, 5.18, xs + 0.56 * fingers - 0.04, 5.55)
    rect(cell, CONT, driver_drain, 5.285, driver_drain + 0.16, 5.445)

    # DRIVER
    rect(cell, GATPOLY, xs + 0.34, yp + pmos_width, gate_right, yn)
    rect(cell, GATPOLY, xs - 0.6, yen - 0.15, gate_right, yen + 0.15)
    rect(cell, CONT, xs - 0.53, yen - 0.08, xs - 0.37, yen + 0.08)
    rect(cell, METAL[1], driver_drain, 5.235, driver_drain + 0.16, yn + nmos_width)
    rect(cell, METAL[1], 0, yen - 0.145, xs - 0.32, yen + 0.145)

    # VIN
    sources = [xs + 0.07 + 1.12 * k for k in range(fingers // 2 + 1)]
    for x in sources:
        rect(cell, METAL[1], x, -0.52, x + 0.16, 0.1)
    rect(cell, METAL[1], xs + 0.07, -0.52, xs + 0.23, yp + 0.1)
    rect(cell, METAL[1], xs + 0.07, -0.52, sources[-1] + 0.16, -0.22)
    stack(cell, xs + 0.07, -0.54, sources[-1] + 0.16, -0.2, 1, 3)
    rect(cell, METAL[1], xs - 0.68, 1.3, xs + 0.23, 1.7)

    # DRAIN TO RESISTOR
    for k in range(fingers // 2):
        x = xs + 0.63 + 1.12 * k
        rect(cell, METAL[1], x - 0.05, 0.4, x + 0.21, 4.6)
        rect(cell, METAL[2], x - 0.05, 0.4, x + 0.21, 4.6)
        fill_cuts(cell, VIA[1], x - 0.02, 0.45, x + 0.18, 4.55)
    rect(cell, METAL[2], xs + 0.58, 2.3, xr + 0.5, 2.66)
    rect(cell, METAL[2], xr, min(yr - 0.5, 2.3), xr + 0.5, max(yr, 2.66))
    stack(cell, xr + 0.02, yr - 0.43, xr + 0.48, yr - 0.13, 1, 2)

    # VSS
    rect(cell, METAL[1], xs + 0.07, yn, xs + 0.23, ytap + 0.1)
    stack(cell, xs + 0.08, ytap + 0.08, xs + 0.92, ytap + 0.92, 1, 3)

    # VOUT
    stack(cell, xr + 0.02, yr + resistor_length + 0.13, xr + 0.48, yr + resistor_length + 0.43, 1, 3)
    rect(cell, METAL[2], xr, yr + resistor_length + 0.03, xr + 0.5, yr + resistor_length + 0.53)

    # STRAPS
    for net, (low, high) in BANDS.items():
        if net != "VIN" or vin_strap:
            rect(cell, METAL[3], 0, low, width, high)
    return cell, width, yen


def jump(cell, track, en):
    """Metal2 to Metal4 stacks on the driver input and on the track end below it, joined on Metal4.

    Returns the notch that the VIN strap leaves around the two Metal3 pads.
    """
    rect(cell, METAL[2], track, en - 0.33, track + 0.22, en + 0.33)
    for centre, low, high in ((en, en - 0.33, en + 0.33), (en - 0.705, en - 1.22, en - 0.56)):
        rect(cell, METAL[3], track, low, track + 0.22, high)
        for level in (2, 3):
            rect(cell, VIA[level], track + 0.015, centre - 0.095, track + 0.205, centre + 0.095)
    rect(cell, METAL[4], track, en - 0.85, track + 0.22, en + 0.145)
    return db.DBox(snap(track - 0.25), snap(en - 1.47), snap(track + 0.47), snap(en + 1.0))


def array():
    unit, unit_width, unit_en = slice_cell("ldo_unit", 4, (0.5, 0.5, 0.13), 11.6, ROWS, vin_strap=False)  # design/unit.spice
    pcell, _, pcell_en = slice_cell("ldo_pcell", 12, (1.0, 0.5, 0.26), 4.5, 1)  # design/pcell.spice, weak driver
    top = layout.create_cell("ldo_array")
    grid = COLUMNS * unit_width
    left = -len(LEFT_SPINES) * (SPINE_WIDTH + SPINE_SPACE)
    right = grid + len(RIGHT_SPINES) * (SPINE_WIDTH + SPINE_SPACE) + SPINE_SPACE

    # UNITS AND EN TRACKS
    # Unit k sits in column k // 8 and row k % 8, so the tracks reach the bottom edge in thermometer order.
    # Each track stops 0.56 um short of its driver input and reaches it over a Metal4 bridge. The
    # long Metal2 then joins the gate only when Metal4 is etched, which holds the gate antenna ratio
    # (Ant.b) at 12.7, where a straight track to the top row gave 182 of the 200 allowed.
    notches = []
    for k in range(ROWS * COLUMNS):
        column, row = divmod(k, ROWS)
        x, y = column * unit_width, row * ROW_PITCH
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(snap(x), snap(y))))
        track = x + 0.14 + row * TRACK_PITCH
        en = y + unit_en
        rect(top, METAL[2], track, PIN_Y, track + 0.22, en - 0.56)
        rect(top, VIA[1], track + 0.015, en - 0.095, track + 0.205, en + 0.095)
        notches.append(jump(top, track, en))
        label(top, METAL[2], f"EN{k}", track, PIN_Y, track + 0.22, PIN_Y + 0.4)

    # PROPORTIONAL CELL
    top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(right), 0)))
    track = right + 0.14
    rect(top, METAL[2], track, PIN_Y, track + 0.22, pcell_en + 0.145)
    rect(top, VIA[1], track + 0.015, pcell_en - 0.095, track + 0.205, pcell_en + 0.095)
    label(top, METAL[2], "PEN", track, PIN_Y, track + 0.22, PIN_Y + 0.4)

    # SPINES
    # Metal4 spines at both sides of the grid feed each row's Metal3 straps from both ends.
    bottom, height = BANDS["VIN"][0], (ROWS - 1) * ROW_PITCH + BANDS["VOUT"][1]
    spines = [(net, left + SPINE_SPACE / 2 + n * (SPINE_WIDTH + SPINE_SPACE)) for n, net in enumerate(LEFT_SPINES)]
    spines += [(net, grid + SPINE_SPACE + n * (SPINE_WIDTH + SPINE_SPACE)) for n, net in enumerate(RIGHT_SPINES)]
    cut = db.Region([notch.to_itype(layout.dbu) for notch in notches])
    for row in range(ROWS):
        for net, (low, high) in BANDS.items():
            y = row * ROW_PITCH
            # The VIN strap is drawn here for the whole row, with a notch around each jump.
            if net == "VIN":
                band = db.DBox(snap(left), snap(y + low), snap(right), snap(y + high)).to_itype(layout.dbu)
                top.shapes(layout.layer(*METAL[3])).insert(db.Region(band) - cut)
            else:
                rect(top, METAL[3], left, y + low, 0, y + high)
                rect(top, METAL[3], grid, y + low, right, y + high)
            for name, x in spines:
                if name == net:
                    fill_cuts(top, VIA[3], x + 0.05, y + low + 0.05, x + SPINE_WIDTH - 0.05, y + high - 0.05)
    for net, x in spines:
        rect(top, METAL[4], x, bottom, x + SPINE_WIDTH, height)
    for net, x in spines[:len(LEFT_SPINES)]:
        label(top, METAL[4], net, x, height - 1.0, x + SPINE_WIDTH, height)
    return top


if __name__ == "__main__":
    write(array(), OUTPUT)
