"""Integrator 1 capacitors"""

from kit import cut_row, mim, rect, snap

UNIT = 19.63
CZ_UNIT = 21.235
ROWS = 4
CZ_ROWS = CZ_COLUMNS = 3

# Each column holds one net. Both halves have their centroid at the array's centre and one outer
# column each, and a half turn of the array swaps them, which lets the two nets' wiring be one
# shape drawn twice.
COLUMNS = ["xp", "xn", "xn", "xp", "xn", "xp", "xp", "xn"]

COLUMN_GAP = 2.5    # capm to capm, so separate column plates clear capm.2b
ROW_GAP = 1.0
CZ_GAP = 1.0
STRAP = 2.0         # met4 tie width
BAR = 2.0           # met4 bar height
BAR_GAP = 1.0
BUS_GAP = 2.0       # array capm to its own bar
BAND = 0.5          # met3 beyond a vss bar
BRIDGE = 2.0        # met3 ties from the column plates to the vss bands
PLATE_LEFT = 2.0    # met3 held back from the cell's left edge
CZ_SPACE = 10.0     # array to the cz array, beyond the 8 um halo of Magic's extraction

# A cz unit with the default 1 um via3 pitch centres its cuts on half the grid, so that snapping
# can make a cut 0.195 or 0.205 um wide. A pitch of 1.055 um puts them on the grid.
CZ_VIA_PITCH = 1.055


def capacitors(lib):
    """Add cell integrator1_caps to lib; return it and {net: (y centre, height)} of its met4 bars."""
    cell = lib.new_cell("integrator1_caps")
    enclosure = 0.14

    # stack the bars and the array
    # A second vss bar (the shield) lies between xp's bar and cz's, so that xp's bar has vss beside
    # it as xn's has.
    vss_bar = (BAND, BAND + BAR)
    xn_bar = (vss_bar[1] + BAR_GAP, vss_bar[1] + BAR_GAP + BAR)
    bottom = xn_bar[1] + BUS_GAP
    top = bottom + ROWS * UNIT + (ROWS - 1) * ROW_GAP
    xp_bar = (top + BUS_GAP, top + BUS_GAP + BAR)
    shield = (xp_bar[1] + BAR_GAP, xp_bar[1] + BAR_GAP + BAR)
    cz_bar = (shield[1] + BAR_GAP, shield[1] + BAR_GAP + BAR)

    left = PLATE_LEFT + 1.0
    column_x = [snap(left + c * (UNIT + COLUMN_GAP)) for c in range(len(COLUMNS))]
    row_y = [snap(bottom + r * (UNIT + ROW_GAP)) for r in range(ROWS)]
    end = column_x[-1] + UNIT

    # draw the columns and their straps
    for net, x in zip(COLUMNS, column_x):
        middle = x + UNIT / 2
        for y in row_y:
            mim(cell, x, y, UNIT, UNIT, strap=STRAP)
        for y in row_y[:-1]:
            rect(cell, "met4", middle - STRAP / 2, y + UNIT - 0.5, middle + STRAP / 2, y + UNIT + ROW_GAP + 0.5)
        if net == "xp":
            rect(cell, "met4", middle - STRAP / 2, top - 0.5, middle + STRAP / 2, xp_bar[0])
        else:
            rect(cell, "met4", middle - STRAP / 2, xn_bar[1], middle + STRAP / 2, bottom + 0.5)

    # split the plate by column
    # The plate is held off the column gaps and the bar channels to keep met4 fringe off it, and
    # each column is tied to both vss bands by bridges at mirrored places.
    for x in column_x:
        rect(cell, "met3", x - enclosure, bottom - enclosure, x + UNIT + enclosure, top + enclosure)
        rect(cell, "met3", x + 2.0, vss_bar[1], x + 2.0 + BRIDGE, bottom)
        rect(cell, "met3", x + UNIT - 2.0 - BRIDGE, top, x + UNIT - 2.0, shield[0])

    # draw the bars and lift vss
    rect(cell, "met4", 0, xp_bar[0], end, xp_bar[1])
    rect(cell, "met4", 0, xn_bar[0], end, xn_bar[1])
    for y0, y1 in (vss_bar, shield):
        rect(cell, "met4", 0, y0, end, y1)
        rect(cell, "met3", PLATE_LEFT, y0 - BAND, end, y1 + BAND)
        for offset in (-0.5, 0.5):
            cut_row(cell, "via3", PLATE_LEFT + 0.5, end - 0.5, (y0 + y1) / 2 + offset, 0.2, 0.8)

    # place the cz array on its own plate
    cz_left = end + CZ_SPACE
    cz_pitch = CZ_UNIT + CZ_GAP
    cz_bottom = top - CZ_ROWS * CZ_UNIT - (CZ_ROWS - 1) * CZ_GAP
    cz_right = cz_left + CZ_COLUMNS * CZ_UNIT + (CZ_COLUMNS - 1) * CZ_GAP
    for r in range(CZ_ROWS):
        for c in range(CZ_COLUMNS):
            x = snap(cz_left + c * cz_pitch)
            y = snap(cz_bottom + r * cz_pitch)
            mim(cell, x, y, CZ_UNIT, CZ_UNIT, pitch=CZ_VIA_PITCH, strap=STRAP)
            middle_x, middle_y = x + CZ_UNIT / 2, y + CZ_UNIT / 2
            if c < CZ_COLUMNS - 1:
                rect(cell, "met4", x + CZ_UNIT - 0.5, middle_y - STRAP / 2,
                     x + cz_pitch + 0.5, middle_y + STRAP / 2)
            reach = cz_bar[0] + 0.5 if r == CZ_ROWS - 1 else y + cz_pitch + 0.5
            rect(cell, "met4", middle_x - STRAP / 2, y + CZ_UNIT - 0.5, middle_x + STRAP / 2, reach)
    rect(cell, "met3", cz_left - enclosure, cz_bottom - enclosure, cz_right + enclosure, top + enclosure)
    rect(cell, "met3", end, 0, cz_right + enclosure, vss_bar[1] + BAND)
    middle_x = cz_left + CZ_UNIT / 2
    rect(cell, "met3", middle_x - BRIDGE / 2, vss_bar[1], middle_x + BRIDGE / 2, cz_bottom)
    rect(cell, "met4", 0, cz_bar[0], cz_right, cz_bar[1])

    # report the terminals
    terminals = {}
    for net, (y0, y1) in (("xp", xp_bar), ("xn", xn_bar), ("cz", cz_bar), ("vss", vss_bar)):
        terminals[net] = (snap((y0 + y1) / 2), snap(y1 - y0))
    return cell, terminals
