"""Baycif integrator block figures"""

import math
import os

import numpy as np

import measure

# read frequencies
LOW_HZ = 1e3
EXCESS_HZ = 1.93e6

# opened copy of each integrator under test
PROBES = {1: "vk11", 2: "vk23", 3: "vk33"}


def current_gain(path, k):
    """Current sunk by the opened copy over the current into the integrating nodes."""
    columns = measure.read_wrdata(path)
    freq = measure.column(columns, "frequency", path).real

    def current(name):
        return measure.ac_current(columns, name, path)

    # The servo's current leaves the node, so it comes off the drive.
    into_p = current(f"vin{k}p") - current(f"vservo{k}p")
    into_n = current(f"vin{k}n") - current(f"vservo{k}n")
    drive = measure.mode_of([into_p, into_n], "dm")
    sunk = measure.mode_of([-current(f"{PROBES[k]}p"), -current(f"{PROBES[k]}n")], "dm")
    if np.any(drive == 0):
        raise measure.MeasureError(f"{path}: no drive current")
    return freq, sunk / drive


def report(directory):
    unity = {}
    for k in (1, 2, 3):
        freq, gain = current_gain(os.path.join(directory, f"integrator_int{k}.txt"), k)
        unity[k] = measure.unity_gain_frequency(freq, gain)
        dc_gain = measure.integrator_dc_gain(freq, gain, LOW_HZ)
        print(f"integrator: integrator {k}, DC gain {dc_gain:.4g} at {LOW_HZ:.4g} Hz, "
              f"f_u {unity[k] / 1e6:.4f} MHz", flush=True)
        if k == 2:
            excess = measure.integrator_excess_phase(freq, gain, EXCESS_HZ, LOW_HZ)
            error = measure.integrator_phase_error(freq, gain, EXCESS_HZ)
            print(f"integrator: integrator 2 at {EXCESS_HZ / 1e6:.4g} MHz, {error:.3f} deg from -90 "
                  f"(lag positive), {excess:.3f} deg of it beyond the loss", flush=True)
            measure.emit("dc_gain_db", 20 * math.log10(abs(dc_gain)))
            measure.emit("excess_phase_deg", abs(excess))
            measure.emit("phase_error_deg", abs(error))

    print(f"integrator: f_u3/f_u1 {unity[3] / unity[1]:.4f}", flush=True)
    measure.emit("fu_ratio", unity[2] / unity[1])


if __name__ == "__main__":
    measure.main(report)
