"""Layout plot"""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom to top, with their colours
STYLE = [
    ((64, 20), "#d8e8c8", "nwell"),
    ((65, 20), "#5aa05a", "diff"),
    ((65, 44), "#2f6f2f", "tap"),
    ((86, 20), "#e8d0e8", "rpm"),
    ((66, 20), "#c83232", "poly"),
    ((67, 20), "#a0a0ff", "li"),
    ((68, 20), "#3c64c8", "met1"),
    ((69, 20), "#c878c8", "met2"),
    ((70, 20), "#40b0b0", "met3"),
    ((89, 44), "#f0c040", "capm"),
    ((71, 20), "#8c6c30", "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    # flatten the top cell
    lib = gdstk.read_gds(args.gds)
    top = lib.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"plot: {top.name}, {len(polygons)} shapes, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # draw layer by layer
    scale = 7.0 / max(x1 - x0, y1 - y0)
    fig, ax = plt.subplots(figsize=((x1 - x0) * scale + 1.2, (y1 - y0) * scale + 0.6))
    for (layer, datatype), colour, name in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                             alpha=0.55, label=name))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(args.png, dpi=110)
    print(f"plot: wrote {args.png}")


if __name__ == "__main__":
    main()
