"""Draws ldo_decap on IHP SG13G2 with klayout.db and writes build/gds/ldo_decap.gds (make layout).

The four MIM plates stand in two columns, with their damping resistors and the VSS spine in the
channel between them. TopMetal2 joins the top plates (VOUT). VOUT and VSS end on the bottom edge
as the pins. The GDS is generated and not committed.
"""
from draw import CUT, METAL, cuts, device, label, layout, rect, stack, write

OUTPUT = "build/gds/ldo_decap.gds"

# FLOOR PLAN
PLATE = 71.0  # MIM side, 7.57 pF at typical
RIM = 0.6  # Metal5 bottom plate past the MIM
ROW_GAP = 2.4  # between MIMs, so the Metal5 plates keep 1.2 um
BOTTOM = 2.0  # lowest MIM edge; the pins sit below it
RESISTOR = 10.0  # rppd width; the PCell rates it for 12 mA
CLEAR = 1.0  # Metal5 plate to resistor, resistor to spine, spine to plate
PIN = 1.0  # pin box height

# The straps are sized for 5 mA, above the few mA of the ring's current edges at fast. VOUT is
# 10 um of TopMetal2 and VSS a 4 um spine on each of Metal1 to Metal3, so no strap carries more
# than 0.5 mA per um of width.
VOUT_WIDTH = 10.0
SPINE_WIDTH = 4.0
PAD = 3.0  # height of a resistor head's pad, 126 cuts on each via level

LEFT = 0.0
CHANNEL = CLEAR + RESISTOR + 0.4 + CLEAR + SPINE_WIDTH + CLEAR  # between the two columns' Metal5 plates
CHANNEL_LEFT = LEFT + PLATE + RIM
RIGHT = CHANNEL_LEFT + CHANNEL + RIM
RESISTOR_X = CHANNEL_LEFT + CLEAR + 0.2  # poly edge; its EXTBlock is 0.2 um wider
SPINE_X = RESISTOR_X + RESISTOR + 0.2 + CLEAR
ROWS = [BOTTOM, BOTTOM + PLATE + ROW_GAP]
SECTIONS = [  # MIM lower left corner, resistor height above the MIM's lower edge
    (LEFT, ROWS[0], 15.0),
    (RIGHT, ROWS[0], 45.0),
    (LEFT, ROWS[1], 15.0),
    (RIGHT, ROWS[1], 45.0),
]


def pad(cell, x1, y1, x2, y2, bottom, top):
    """A via stack over one box with its end metals drawn too, from metal `bottom` to `top`."""
    rect(cell, METAL[bottom], x1, y1, x2, y2)
    rect(cell, METAL[top], x1, y1, x2, y2)
    stack(cell, x1, y1, x2, y2, bottom, top)


def section(cell, x, y, height):
    """One MIM plate and its rppd, the plate's Metal5 bottom plate strapped to the resistor's upper head."""
    device(cell, "cmim", x, y, w=f"{PLATE:g}u", l=f"{PLATE:g}u")
    yr = y + height
    device(cell, "rppd", RESISTOR_X, yr, w=f"{RESISTOR:g}u", l="1u")

    # Upper head to the bottom plate
    head = (RESISTOR_X + 0.02, yr + 1.13, RESISTOR_X + RESISTOR - 0.02, yr + 1.13 + PAD)
    pad(cell, *head, 1, 5)
    plate_edge = x + PLATE if x == LEFT else x - RIM
    rect(cell, METAL[5], min(plate_edge - 0.5, head[0]), head[1], max(plate_edge + 0.5, head[2]), head[3])

    # Lower head to the VSS spine
    rect(cell, METAL[1], RESISTOR_X + 0.02, yr - 1.5, SPINE_X, yr - 0.13)

    # The bank has no N+, so LU.b needs no tie. This one ties the substrate under the resistor,
    # its body terminal, to VSS as the schematic has it.
    device(cell, "ptap1", SPINE_X + 0.5, yr - 1.5, w="3u", l="3u")


def decap():
    top = layout.create_cell("ldo_decap")
    for x, y, height in SECTIONS:
        section(top, x, y, height)

    # VSS SPINE
    spine_top = max(y + height for _, y, height in SECTIONS) + 2.0
    pad(top, SPINE_X, 0, SPINE_X + SPINE_WIDTH, spine_top, 1, 3)

    # VOUT
    # TopMetal2 bars across each row with TopVia2 onto the top plates, and one bar down to the pin.
    # TopMetal1 stays on the plates, since it must keep 0.6 um from any MIM edge (MIM.e).
    centres = [y + PLATE / 2 for y in ROWS]
    for centre in centres:
        low, high = centre - VOUT_WIDTH / 2, centre + VOUT_WIDTH / 2
        rect(top, METAL[7], LEFT + 1.0, low, RIGHT + PLATE - 1.0, high)
        for x in (LEFT, RIGHT):
            inset = CUT[6][2]
            cuts(top, 6, x + 1.0 + inset, low + inset, x + PLATE - 1.0 - inset, high - inset)
    spine = LEFT + PLATE / 2 - VOUT_WIDTH / 2
    rect(top, METAL[7], spine, 0, spine + VOUT_WIDTH, centres[-1])

    # PINS
    label(top, METAL[7], "VOUT", spine, 0, spine + VOUT_WIDTH, PIN)
    label(top, METAL[3], "VSS", SPINE_X, 0, SPINE_X + SPINE_WIDTH, PIN)
    return top


if __name__ == "__main__":
    write(decap(), OUTPUT)
