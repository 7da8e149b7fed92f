"""Drawing helpers of the layout scripts: the kit's PCell library, its metal and via layers, the
5 nm grid, boxes, via cuts and stacks, PCells, pin labels and the GDS file."""
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

layout = db.Layout()
layout.dbu = 0.001

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}  # 6, 7: TopMetal1, 2
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # via k joins metal k to k + 1
CUT = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05),
       5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}  # size, space, enclosure


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def fill_cuts(cell, layer, x1, y1, x2, y2, size=0.19, space=0.29):
    """Fill a box, already shrunk by the metal enclosure, with as many centred cuts as fit."""
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def cuts(cell, level, x1, y1, x2, y2):
    """Via cuts of one level over a box already shrunk by the metal enclosure."""
    size, space, _ = CUT[level]
    fill_cuts(cell, VIA[level], x1, y1, x2, y2, size, space)


def stack(cell, x1, y1, x2, y2, bottom, top):
    """Vias from metal `bottom` to metal `top` over one box, with the metals between drawn to it."""
    for level in range(bottom, top):
        if level > bottom:
            rect(cell, METAL[level], x1, y1, x2, y2)
        inset = CUT[level][2]
        cuts(cell, level, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def device(cell, name, x, y, mirror=False, **parameters):
    """A kit PCell with its origin at (x, y), mirrored about its own y axis when mirror is set."""
    pcell = layout.create_cell(name, "SG13_dev", parameters)
    turn = db.DTrans.M90 if mirror else db.DTrans.R0
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(turn, db.DVector(snap(x), snap(y)))))


def label(cell, metal, text, x1, y1, x2, y2):
    """A pin: its box on the metal's pin datatype (2) and its text on the label datatype (25)."""
    layer = metal[0]
    rect(cell, (layer, 2), x1, y1, x2, y2)
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def write(top, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
