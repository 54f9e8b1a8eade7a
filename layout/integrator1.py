"""Integrator 1 layout"""

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import mim  # noqa: E402
from kit import rect, snap, strip, via  # noqa: E402

# ports, in the order of spice/integrator1.spice
PORTS = ["vdd", "vss", "vc", "xp", "xn", "gp", "gn", "cmo", "cmi", "lp", "ln", "hp", "hn",
         "vcm", "nbias", "pbias"]

# Nets that run between bands, each on its own met3 column of the spine. The integrating nodes
# have vss between them and the nets that the top level ties to them on their other side, so
# that the two halves see the same neighbours.
SPINE = ["vdd", "vc", "hp", "lp", "gp", "xp", "vss", "xn", "gn", "ln", "hn", "cmo", "cmi",
         "vcm", "nbias", "pbias", "s1p", "s1n", "s2p", "s2n", "s6p", "s6n", "ksp", "ksn",
         "hsp", "hsn", "cp", "fsp", "fsn", "fsr", "fsm", "fd1", "fcz"]

# finger geometry
FINGER_GAP = 0.5        # diffusion to diffusion between fingers
GROUP_GAP = 2.0
TAP_GAP = 0.6           # tap to diffusion
CHANNEL_GAP = 0.6       # poly head to the first track
TRACK_PITCH = 0.66
TRACK_WIDTH = 0.32
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.4
RES_PITCH = 2.4

# Devices of each band: width of one finger, source, gate and drain. A pattern names one
# device a finger and is symmetric, so that every device has its centroid at the middle of its
# group. "dummy" is a finger with every terminal on the band's rail.

# triode devices on vc, laid out as the saturated devices they degenerate
TRIODE = {
    "t1p": (4.4, "vss", "vc", "s1p"), "t1n": (4.4, "vss", "vc", "s1n"),
    "t2p": (4.51, "vss", "vc", "s2p"), "t2n": (4.51, "vss", "vc", "s2n"),
    "t6p": (4.4, "vss", "vc", "s6p"), "t6n": (4.4, "vss", "vc", "s6n"),
    "k3": (4.4, "vss", "vc", "ksp"), "k4": (4.4, "vss", "vc", "ksn"),
    "h3": (4.4, "vss", "vc", "hsp"), "h4": (4.4, "vss", "vc", "hsn"),
}
TRIODE_PATTERN = ["k3", "k4", "h3", "t2p", "t1p", "t6p", "t6n", "t1n", "t2n", "h4", "k4", "k3"]

# core pairs, replica pair and the copies' pairs
PAIRS = {
    "m1p": (5, "s1p", "gp", "xp"), "m1n": (5, "s1n", "gn", "xn"),
    "m2p": (5.125, "s2p", "gn", "xp"), "m2n": (5.125, "s2n", "gp", "xn"),
    "m6p": (5, "s6p", "xp", "cp"), "m6n": (5, "s6n", "xn", "cp"),
    "k3": (5, "ksp", "xp", "lp"), "k4": (5, "ksn", "xn", "ln"),
    "h3": (5, "hsp", "xp", "hp"), "h4": (5, "hsn", "xn", "hn"),
}
# the pair's names follow the triode device below each of them
PAIR_PATTERN = ["k3", "k4", "h3", "m2p", "m1p", "m6p", "m6n", "m1n", "m2n", "h4", "k4", "k3"]

# trim sinks and the CMFB's mirror, sinks and followers
TRIM = {
    "m5p": (2.4, "vss", "cmi", "xp"), "m5n": (2.4, "vss", "cmi", "xn"),
    "m10": (2.4, "vss", "fd1", "fd1"), "m11": (2.4, "vss", "fd1", "cmo"),
}
TRIM_PATTERN = ["m5p", "m10", "m5n", "m11", "m11", "m5n", "m10", "m5p"]
SINKS = {
    "m3": (4, "vss", "nbias", "fsp"), "m4": (4, "vss", "nbias", "fsn"),
    "m6": (4, "vss", "nbias", "fsr"),
}
SINK_PATTERN = ["m3", "m4", "m6", "m6", "m4", "m3"]
FOLLOWERS = {
    "m1": (10, "fsp", "xp", "vdd"), "m2": (10, "fsn", "xn", "vdd"),
    "m5": (10, "fsr", "vcm", "vdd"),
}
FOLLOWER_PATTERN = ["m1", "m2", "m5", "m1", "m2", "m5", "m5", "m2", "m1", "m5", "m2", "m1"]

# PMOS sources of the core (xm3 and xm4 of each half are one device here) and the CMFB tail
SOURCES = {"sp": (10, "vdd", "pbias", "xp"), "sn": (10, "vdd", "pbias", "xn")}
SOURCE_PATTERN = ["sp", "sn", "sn", "sp", "sp", "sn", "sn", "sp", "sp", "sn", "sn", "sp"]
TAIL = {"m9": (10, "vdd", "pbias", "fst")}
ERROR = {"m7": (5, "fst", "fsm", "fd1"), "m8": (5, "fst", "fsr", "cmo")}
ERROR_PATTERN = ["m7", "m8", "m8", "m7"]

# replica diode and the copies' sources on cp
MIRROR = {
    "r": (12, "vdd", "cp", "cp"),
    "k5": (12, "vdd", "cp", "lp"), "k6": (12, "vdd", "cp", "ln"),
    "h5": (12, "vdd", "cp", "hp"), "h6": (12, "vdd", "cp", "hn"),
}
MIRROR_PATTERN = ["r", "k5", "k6", "h5", "r", "k6", "k5", "h6",
                  "h6", "k5", "k6", "r", "h5", "k6", "k5", "r"]

# Resistors: width, body length, top net, bottom net. Each sits beside its own triode device in
# the schematic, and the core's are ordered as their devices.
RESISTORS = {
    "hr1": (0.69, 68, "hsp", "vss"), "kr1": (0.69, 34, "ksp", "vss"),
    "r2p": (0.69, 66.3, "s2p", "vss"), "r1p": (0.69, 68, "s1p", "vss"),
    "r6p": (0.69, 68, "s6p", "vss"), "r6n": (0.69, 68, "s6n", "vss"),
    "r1n": (0.69, 68, "s1n", "vss"), "r2n": (0.69, 66.3, "s2n", "vss"),
    "kr2": (0.69, 34, "ksn", "vss"), "hr2": (0.69, 68, "hsn", "vss"),
    "fr1a": (0.35, 53.35, "fsp", "fr1"), "fr1b": (0.35, 53.35, "fsm", "fr1"),
    "fr2b": (0.35, 53.35, "fsm", "fr2"), "fr2a": (0.35, 53.35, "fsn", "fr2"),
    "frz": (0.35, 38, "cmo", "fcz"),
}
RESISTOR_GROUPS = [
    ["hr1", "kr1", "r2p", "r1p", "r6p", "r6n", "r1n", "r2n", "kr2", "hr2"],
    ["fr1a", "fr1b", "fr2b", "fr2a", "frz"],
]


class Group:
    """Fingers of one flavour and length, drawn side by side over one implant."""

    def __init__(self, flavour, length, devices, pattern, dummies=True):
        self.flavour, self.length = flavour, length
        names = (["dummy"] if dummies else []) + pattern + (["dummy"] if dummies else [])
        self.fingers = [(name, devices.get(name)) for name in names]
        self.width = max(spec[0] for spec in devices.values())


class Layout:
    def __init__(self, lib):
        self.lib = lib
        self.cell = lib.new_cell("integrator1")
        self.spine_x = {net: snap(0.6 + i * SPINE_PITCH) for i, net in enumerate(SPINE)}
        self.x_start = snap(0.6 + len(SPINE) * SPINE_PITCH + 2.0)
        self.spine_y = {}          # net -> list of y where the column is tapped
        self.right = 0.0

    # ------------------------------------------------------------ connections
    def tracks(self, y0, strips):
        """Draw one channel of met2 tracks from y0 up; strips is a list of (net, x, y_from)."""
        nets = []
        for net, _, _ in strips:
            if net not in nets:
                nets.append(net)
        y_of = {net: snap(y0 + TRACK_WIDTH / 2 + i * TRACK_PITCH) for i, net in enumerate(nets)}
        for net in nets:
            xs = [x for n, x, _ in strips if n == net]
            yt = y_of[net]
            x_left = self.spine_x[net] if net in self.spine_x else min(xs)
            rect(self.cell, "met2", x_left - 0.2, yt - TRACK_WIDTH / 2, max(xs) + 0.16,
                 yt + TRACK_WIDTH / 2)
            if net in self.spine_x:
                via(self.cell, self.spine_x[net], yt, "met2", "met3")
                self.spine_y.setdefault(net, []).append(yt)
        for net, x, y_from in strips:
            strip(self.cell, x, y_from, y_of[net] + 0.16)
            via(self.cell, x, y_of[net], "met1", "met2")
        return snap(y0 + len(nets) * TRACK_PITCH)

    def rail(self, net, met1_rect):
        """Tie a met1 rail (a tap or a resistor rail) to its spine column."""
        x0, y0, x1, y1 = met1_rect
        yc = snap((y0 + y1) / 2)
        rect(self.cell, "met1", self.spine_x[net] - 0.2, y0, x0 + 0.5, y1)
        via(self.cell, self.spine_x[net], yc, "met1", "met3")
        self.spine_y.setdefault(net, []).append(yc)

    # ------------------------------------------------------------ transistors
    def band(self, y0, kind, groups):
        """Draw a band of transistor groups over its tap strip; returns the band's top."""
        cell = self.cell
        rail = "vss" if kind == "n" else "vdd"
        wmax = max(g.width for g in groups)
        yd = snap(y0 + 0.41 + TAP_GAP)
        strips = []
        x = self.x_start
        down = []                       # strips that drop to the tap
        extents = []
        for group in groups:
            gx0 = x
            for name, spec in group.fingers:
                w, s, g, d = spec if spec else (group.width, rail, rail, rail)
                x0 = snap(x + group.length / 2 + kit.SD_EXT)
                f = kit.finger(cell, x0, yd, w, group.length)
                for net, xc in ((s, f.xs), (d, f.xd)):
                    if net == rail:
                        down.append((xc, yd + w))
                    else:
                        strips.append((net, xc, yd - 0.03))
                strips.append((g, f.xg, f.yg - 0.115))
                x = snap(f.right + FINGER_GAP)
            gx1 = snap(x - FINGER_GAP)
            implant = "nsdm" if kind == "n" else "psdm"
            rect(cell, implant, gx0 - 0.125, yd - 0.125, gx1 + 0.125, yd + group.width + 0.125)
            if group.flavour.endswith("lvt"):
                rect(cell, "lvtn", gx0 - 0.18, yd - 0.18, gx1 + 0.18, yd + group.width + 0.18)
            extents.append((gx0, gx1))
            x = snap(gx1 + GROUP_GAP)
        band_x1 = extents[-1][1]

        # tap under the whole band, with the rail's strips dropped onto it
        tap = kit.tap_strip(cell, self.x_start, band_x1, y0, "p" if kind == "n" else "n")
        for xc, ytop in down:
            strip(cell, xc, tap[1], ytop)
        self.rail(rail, tap)
        if kind == "p":
            rect(cell, "nwell", self.x_start - 0.4, y0 - 0.4, band_x1 + 0.4,
                 yd + wmax + kit.HEAD + 0.3)

        ychan = snap(yd + wmax + kit.HEAD + CHANNEL_GAP)
        top = self.tracks(ychan, strips)
        self.right = max(self.right, band_x1)
        return snap(top + 0.8)

    # ------------------------------------------------------------ resistors
    def resistors(self, y0):
        """Draw the resistor band from y0; returns its top."""
        cell = self.cell
        y_body = snap(y0 + 0.5 + kit.RES_HEAD + 0.5)
        strips = []
        rail_pads = []
        x = self.x_start + 1.0
        for group in RESISTOR_GROUPS:
            width, dummy_length = RESISTORS[group[0]][:2]
            names = ["dummy"] + group + ["dummy"]
            for name in names:
                w, length, top, bottom = RESISTORS.get(name, (width, dummy_length, "vss", "vss"))
                bottom_pad, top_pad = kit.resistor(cell, x, y_body, w, length)
                strips.append((top, x, top_pad[1] - 1.03))
                if bottom == "vss":
                    rail_pads.append((x, bottom_pad[1]))
                else:
                    # return strip beside the body, up to the channel
                    xr = snap(x + 0.8)
                    rect(cell, "met1", x - 0.15, bottom_pad[1] - 0.15, xr + 0.15,
                         bottom_pad[1] + 0.15)
                    strips.append((bottom, xr, bottom_pad[1] - 0.15))
                x = snap(x + RES_PITCH)
            x = snap(x + GROUP_GAP)
        x_end = snap(x - GROUP_GAP - RES_PITCH + 1.0)

        # rail under the bottom pads
        y_rail = snap(y0 + 0.16)
        rail = rect(cell, "met1", self.x_start, y_rail - 0.16, x_end, y_rail + 0.16)
        for xc, yc in rail_pads:
            strip(cell, xc, y_rail, yc)
        self.rail("vss", rail)

        ytop = max(y_body + RESISTORS[n][1] for g in RESISTOR_GROUPS for n in g) + kit.RES_HEAD
        top = self.tracks(snap(ytop + CHANNEL_GAP), strips)
        self.right = max(self.right, x_end)
        return snap(top + 0.8)

    # ------------------------------------------------------------ capacitors
    def capacitors(self, y_top):
        """Place the capacitor array below y_top and run its met4 bars to the spine."""
        caps, terminals = mim.capacitors(self.lib)
        (_, y0), (x1, y1) = caps.bounding_box()
        x = self.x_start
        y = snap(y_top - 2.0 - y1)
        self.cell.add(gdstk.Reference(caps, (x, y)))
        for name, (middle, height) in terminals.items():
            net = "fcz" if name == "cz" else name
            yc = snap(y + middle)
            rect(self.cell, "met4", self.spine_x[net] - 0.3, yc - height / 2, x + 1.0,
                 yc + height / 2)
            via(self.cell, self.spine_x[net], yc, "met3", "met4")
            self.spine_y.setdefault(net, []).append(yc)
        self.right = max(self.right, x + x1)
        return snap(y + y0)

    # ------------------------------------------------------------ spine
    def spine(self, y_top):
        for net, ys in self.spine_y.items():
            x = self.spine_x[net]
            y_low = min(ys) - 0.3
            y_high = max(max(ys) + 0.3, y_top) if net in PORTS else max(ys) + 0.3
            rect(self.cell, "met3", x - SPINE_WIDTH / 2, y_low, x + SPINE_WIDTH / 2, y_high)
        for net in PORTS:
            x = self.spine_x[net]
            kit.label(self.cell, "met3", net, x - SPINE_WIDTH / 2, y_top - 1.0,
                      x + SPINE_WIDTH / 2, y_top)


def draw(lib):
    lay = Layout(lib)
    y = 0.0
    y = lay.resistors(y)
    y = lay.band(y, "n", [Group("nfet_lvt", 8, TRIODE, TRIODE_PATTERN + TRIODE_PATTERN[::-1])])
    y = lay.band(y, "n", [Group("nfet", 4, PAIRS, PAIR_PATTERN + PAIR_PATTERN[::-1])])
    y = lay.band(y, "n", [Group("nfet_lvt", 8, TRIM, TRIM_PATTERN),
                          Group("nfet", 4, SINKS, SINK_PATTERN),
                          Group("nfet_lvt", 1, FOLLOWERS, FOLLOWER_PATTERN)])
    y = lay.band(y, "p", [Group("pfet_lvt", 8, SOURCES, SOURCE_PATTERN),
                          Group("pfet_lvt", 8, TAIL, ["m9", "m9"]),
                          Group("pfet_lvt", 1, ERROR, ERROR_PATTERN)])
    y = lay.band(y, "p", [Group("pfet_lvt", 8, MIRROR, MIRROR_PATTERN)])
    y_bottom = lay.capacitors(-1.0)
    lay.spine(y)
    rect(lay.cell, "boundary", 0, y_bottom - 1.0, lay.right + 1.0, y + 0.5)
    return lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/integrator1.gds")
    args = parser.parse_args()
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lay = draw(lib)
    os.makedirs(os.path.dirname(args.gds), exist_ok=True)
    lib.write_gds(args.gds)
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"layout: wrote {args.gds}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
