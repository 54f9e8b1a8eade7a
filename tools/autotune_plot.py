"""Settling of vc in auto mode"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def load_vc(path):
    """Time and vc that the autotune bench writes."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"autotune_plot: cannot read {path}: {error}")
    if data.shape[0] < 100 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise SystemExit(f"autotune_plot: {path} holds no usable waveform")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/baycif/spec/autotune")
    parser.add_argument("--out", default="doc/datasheet_autotune.png")
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # plot each corner's vc from reset
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = ROOT / args.runs / corner / "autotune_vc.txt"
        time, vc = load_vc(path)
        print(f"autotune_plot: {len(time)} points from {path.relative_to(ROOT)}")
        axes.plot(time * 1e6, vc, label=corner, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vc (V)")
    axes.set_title("vc in auto mode from power-up, reset released at 6 us (transistors)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / args.out, dpi=100)
    print(f"autotune_plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
