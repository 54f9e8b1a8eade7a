#!/usr/bin/env python3
"""Response plot"""
import sys

import numpy as np


def load_response(path):
    """Read frequency and gain columns that the tune bench writes."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_response: cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise SystemExit(f"plot_response: {path} holds no usable response")
    return data[:, 0], data[:, 1]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_response.py RESPONSE.txt OUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, gain = load_response(sys.argv[1])
    print(f"plot_response: {len(frequency)} points from {sys.argv[1]}")

    # plot relative to the lowest frequency
    relative = gain - gain[0]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency, relative, color="tab:blue")
    axis.axvline(1.92e6, color="grey", linestyle=":", linewidth=1)
    axis.axvline(2.1e6, color="grey", linestyle="--", linewidth=1)
    axis.axvline(10e6, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain relative to DC (dB)")
    axis.set_title("Baycif tuned response, tt, integrator 1 extracted")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_response: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
