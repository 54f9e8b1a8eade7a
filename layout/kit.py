"""SKY130 layers, rules and device shapes"""

import math

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}
# text and pin purposes of the routing layers
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# contact and via cuts: size, spacing, enclosure below, enclosure above (with its one-direction
# figure), from the rules licon.1/2, ct.1/2, via.1a/2/4a/5a, via2.1a/2/4/5, via3.1/2/4/5
CUT = {
    "mcon": dict(size=0.17, space=0.19, below=0.0, above=0.03, above_end=0.06),
    "via1": dict(size=0.15, space=0.17, below=0.055, below_end=0.085, above=0.055, above_end=0.085),
    "via2": dict(size=0.20, space=0.20, below=0.04, below_end=0.085, above=0.065, above_end=0.065),
    "via3": dict(size=0.20, space=0.20, below=0.06, below_end=0.09, above=0.065, above_end=0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a layer by name, snapped to the grid."""
    ld = LAYER[layer] if isinstance(layer, str) else layer
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ld[0], datatype=ld[1]))
    return (x0, y0, x1, y1)


def cut_row(cell, layer, x0, x1, yc, size, space, vertical=False):
    """Cuts of one size along x, centred in [x0, x1] at height yc; returns their count.

    With vertical, the cuts run along y instead, x0 and x1 are y limits and yc is the x centre.
    """
    n = max(1, int(math.floor((x1 - x0 - size) / (size + space))) + 1)
    span = n * size + (n - 1) * space
    # Snap the first cut only and step from it by the pitch. A row centred on half the grid,
    # snapped cut by cut, rounds its cuts both ways and can close a gap by 5 nm.
    start = snap(x0 + (x1 - x0 - span) / 2)
    for i in range(n):
        c = snap(start + i * (size + space))
        if vertical:
            rect(cell, layer, yc - size / 2, c, yc + size / 2, c + size)
        else:
            rect(cell, layer, c, yc - size / 2, c + size, yc + size / 2)
    return n


def cut_col(cell, layer, y0, y1, xc, size, space):
    """Cuts of one size along y, centred in [y0, y1] at x = xc; returns their count."""
    return cut_row(cell, layer, y0, y1, xc, size, space, vertical=True)


def via(cell, x, y, lo, hi):
    """A stack of single cuts at (x, y) from layer lo up to layer hi, with landing pads.

    Each pad is the cut with the larger of its two enclosures on every side (so the rules on
    two adjacent edges hold), and at least the layer's width.
    """
    i0, i1 = STACK.index(lo), STACK.index(hi)
    for i in range(i0, i1):
        below, above = STACK[i], STACK[i + 1]
        cname = CUT_ABOVE[below]
        c = CUT[cname]
        h = c["size"] / 2
        rect(cell, cname, x - h, y - h, x + h, y + h)
        for layer, enc in ((below, c.get("below_end", c["below"])), (above, c.get("above_end", c["above"]))):
            e = max(h + enc, WIDTH[layer] / 2)
            ey = 0.17 if layer == "li" else e     # li.6, minimum area 0.0561
            rect(cell, layer, x - e, y - ey, x + e, y + ey)


def label(cell, layer, text, x0, y0, x1, y1):
    """A port: pin shape and text on a routing layer."""
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------- MOSFET finger
# A finger has its gate vertical, so the channel length runs along x. Its gate is contacted on
# a poly head above the diffusion, and its source and drain by a licon, li and met1 strip on
# each side. Figures are the kit's periphery rules, named beside them, or choices made here.
# poly.8 endcap 0.13; licon on diff 0.06 from the gate (licon.11) and from the diff edge
# (licon.5c); poly head of 0.49 holds a licon row 0.24 from the diff (licon.9 with psdm.5a) with 0.08 of
# poly beyond it (licon.8a); npc 0.1 round the poly licons (licon.15).
SD_EXT = 0.29          # diffusion beyond the gate, for one licon column
ENDCAP = 0.13
HEAD = 0.49
STRIP = 0.30           # met1 width of a source, drain or gate strip


class Finger:
    """One drawn finger: its strips' centres (x) and the y extents of diffusion and head."""

    def __init__(self, x0, y0, w, l):
        self.x0, self.y0, self.w, self.l = x0, y0, w, l
        self.xs = snap(x0 - l / 2 - 0.145)      # source strip centre
        self.xd = snap(x0 + l / 2 + 0.145)      # drain strip centre
        self.xg = snap(x0)                      # gate strip centre
        self.ytop = snap(y0 + w)                # top of the diffusion
        self.yhead = snap(y0 + w + HEAD)        # top of the poly head
        self.left = snap(x0 - l / 2 - SD_EXT)
        self.right = snap(x0 + l / 2 + SD_EXT)


def finger(cell, x0, y0, w, l, flip=False):
    """Draw a finger with its gate centred at x0 and its diffusion from y0 to y0 + w.

    flip puts the poly head below the diffusion. Returns a Finger. The diffusion, the two
    licon/li/mcon strips and the gate head are drawn; implants, wells and met1 are the caller's.
    """
    f = Finger(x0, y0, w, l)
    gl, gr = x0 - l / 2, x0 + l / 2
    rect(cell, "diff", f.left, y0, f.right, y0 + w)
    if not flip:
        rect(cell, "poly", gl, y0 - ENDCAP, gr, y0 + w + HEAD)
        yh = y0 + w + 0.24          # bottom of the head's licon row
    else:
        rect(cell, "poly", gl, y0 - HEAD, gr, y0 + w + ENDCAP)
        yh = y0 - 0.24 - 0.17
    # source and drain strips
    for xc in (f.xs, f.xd):
        rect(cell, "li", xc - 0.085, y0, xc + 0.085, y0 + w)
        cut_col(cell, "licon", y0 + 0.08, y0 + w - 0.08, xc, 0.17, 0.17)
        cut_col(cell, "mcon", y0 + 0.03, y0 + w - 0.03, xc, 0.17, 0.19)
    # gate head: licon row, li over it, one mcon at the centre
    rect(cell, "li", gl + 0.02, yh, gr - 0.02, yh + 0.17)
    cut_row(cell, "licon", gl + 0.1, gr - 0.1, yh + 0.085, 0.17, 0.17)
    rect(cell, "npc", gl + 0.0, yh - 0.1, gr - 0.0, yh + 0.27)
    cut_row(cell, "mcon", x0 - 0.2, x0 + 0.2, yh + 0.085, 0.17, 0.19)
    f.yg = snap(yh + 0.085)         # centre of the gate contact
    return f


def strip(cell, xc, y0, y1, layer="met1", width=STRIP):
    rect(cell, layer, xc - width / 2, y0, xc + width / 2, y1)


# ---------------------------------------------------------------- taps
def tap_strip(cell, x0, x1, y0, kind):
    """A substrate (kind 'p') or well (kind 'n') tap 0.41 high from x0 to x1 at y0, with
    licon, li, mcon and met1 along it; returns the met1 rectangle. The tap encloses its licons
    by 0.12 (licon.7), and its implant encloses the tap by 0.125 (psd.5b, nsd.5b)."""
    h = 0.41
    rect(cell, "tap", x0, y0, x1, y0 + h)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + h + 0.125)
    rect(cell, "li", x0, y0 + 0.12, x1, y0 + h - 0.12)
    cut_row(cell, "licon", x0 + 0.12, x1 - 0.12, y0 + h / 2, 0.17, 0.17)
    cut_row(cell, "mcon", x0 + 0.12, x1 - 0.12, y0 + h / 2, 0.17, 0.19)
    return rect(cell, "met1", x0, y0 + h / 2 - 0.16, x1, y0 + h / 2 + 0.16)


# ---------------------------------------------------------------- poly resistor
# res_high_po: poly of width w with a body marker (66/13) of the drawn length, a head of
# 2.16 um at each end holding one 0.19 x 2.0 licon slot (licon.1c), rpm 0.2 round the whole
# (rpm.3), psdm 0.11, npc 0.095 (as the kit's own drawing of the device).
RES_HEAD = 2.16


def resistor(cell, x0, y0, w, l):
    """A vertical res_high_po of width w and body length l, its body from y0 to y0 + l,
    centred at x0. Returns the (x, y) centres of the met1 pads at its bottom and top."""
    yb, yt = y0 - RES_HEAD, y0 + l + RES_HEAD
    rect(cell, "poly", x0 - w / 2, yb, x0 + w / 2, yt)
    rect(cell, "polyres", x0 - w / 2, y0, x0 + w / 2, y0 + l)
    margin = max(0.29, (1.27 - w) / 2)      # rpm.1a, at least 1.27 wide
    rect(cell, "rpm", x0 - w / 2 - margin, yb - 0.2, x0 + w / 2 + margin, yt + 0.2)
    rect(cell, "psdm", x0 - w / 2 - 0.11, yb - 0.11, x0 + w / 2 + 0.11, yt + 0.11)
    rect(cell, "npc", x0 - w / 2 - 0.095, yb - 0.095, x0 + w / 2 + 0.095, yt + 0.095)
    pads = []
    for ya, yz in ((yb + 0.08, y0 - 0.08), (y0 + l + 0.08, yt - 0.08)):
        rect(cell, "licon", x0 - 0.095, ya, x0 + 0.095, ya + 2.0)
        rect(cell, "li", x0 - w / 2, ya - 0.08, x0 + w / 2, ya + 2.08)
        cut_col(cell, "mcon", ya, ya + 2.0, x0 - 0.0, 0.17, 0.19)
        rect(cell, "met1", x0 - 0.15, ya - 0.03, x0 + 0.15, ya + 2.03)
        pads.append((snap(x0), snap(ya + 1.0)))
    return pads


# ---------------------------------------------------------------- MIM capacitor
# cap_mim_m3_1: capm over met3, met3 0.14 beyond it (capm.3), via3 0.14 inside it (capm.4),
# met4 over the via3 array. The met3 bottom plate is the caller's. Magic counts met4 over met3
# inside the capm as wiring capacitance, about 84 aF/um2, so a strap in place of a full met4
# plate keeps 0.5 pF off each of integrator 1's nodes.
def mim(cell, x0, y0, w, l, pitch=1.0, strap=None):
    """A MIM unit of w x l with its lower left corner at (x0, y0); returns its met4 rectangle.

    With strap, met4 covers only a vertical strap of that width through the middle, over two
    columns of via3.
    """
    rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    ny = int((l - 0.28 - 0.2) // pitch) + 1
    sy = snap(y0 + (l - (ny - 1) * pitch - 0.2) / 2)
    if strap:
        xc = snap(x0 + w / 2)
        xs = [snap(xc - strap / 4 - 0.1), snap(xc + strap / 4 - 0.1)]
    else:
        nx = int((w - 0.28 - 0.2) // pitch) + 1
        sx = snap(x0 + (w - (nx - 1) * pitch - 0.2) / 2)
        xs = [snap(sx + i * pitch) for i in range(nx)]
    for x in xs:
        for j in range(ny):
            y = snap(sy + j * pitch)
            rect(cell, "via3", x, y, x + 0.2, y + 0.2)
    if strap:
        return rect(cell, "met4", xc - strap / 2, y0 + 0.1, xc + strap / 2, y0 + l - 0.1)
    return rect(cell, "met4", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
