"""Baycif tuner block bench"""

import os
import re

import numpy as np

import measure
import simulate

TARGET_HZ = 2.1e6
RELEASE_S = 2e-6
PERIOD_S = 208.333e-9
SETTLE_BAND = 0.01
LAST_S = 10e-6
CYCLE_WINDOW_S = 2e-6
CYCLE_SPAN_S = 40e-6
PROBE_VC = 0.9
F_SW = 19.2e6 / 4
SLOPE_STEP_V = 5e-3
FULL_SCALE_A = 20e-6
NOISE_LOW_HZ = 1e3

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.M)


def figures(text, names, what):
    """Named figures echoed by a deck, each exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise measure.MeasureError(f"{what}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{what}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{what}: no {', '.join(missing)} in the log")
    return {name: float(measure.finite(found[name], f"{what} {name}")) for name in names}


def settling(time, vc, release=RELEASE_S, period=PERIOD_S, band=SETTLE_BAND, last=LAST_S):
    """Final vc, the time after release until vc stays within the band of it, and its cycle figure.

    vc is averaged over one phase cycle first, so that the switching ripple does not count. The
    cycle figure is the peak-to-peak of the 2 us averages over the last 40 us, over the final value.
    """
    time = measure.increasing_scale(np.asarray(time, dtype=float), "vc time")
    vc = measure.finite(np.asarray(vc, dtype=float), "vc")
    if len(vc) != len(time):
        raise measure.MeasureError("vc and its time differ in length")
    end = time[-1]
    if end < release + CYCLE_SPAN_S + last:
        raise measure.MeasureError(f"run of {end * 1e6:.1f} us too short to judge settling")
    final = measure.window_mean(time, vc, end - last, end)
    if not final > 0:
        raise measure.MeasureError(f"final vc {final:.4g} V is not positive")

    # one-cycle average on the time grid
    step = np.median(np.diff(time))
    width = max(1, int(round(period / step)))
    kernel = np.ones(width) / width
    averaged = np.convolve(vc, kernel, mode="valid")
    averaged_time = time[width - 1:]

    outside = np.abs(averaged / final - 1) > band
    outside &= averaged_time >= release
    if outside.any():
        settle = averaged_time[np.nonzero(outside)[0][-1]] - release
    else:
        settle = 0.0

    windows = np.arange(end - CYCLE_SPAN_S, end - 1e-12, CYCLE_WINDOW_S)
    means = [measure.window_mean(time, vc, start, start + CYCLE_WINDOW_S) for start in windows]
    cycle_pct = 100 * (max(means) - min(means)) / final
    return final, settle, cycle_pct


def charge_error_pct(values):
    """Largest share of the cycle's swing that a phase leaves on C_s, over both sides.

    At the end of phase 1 C_s must hold what the master's gate holds, and at the end of phase 2 it
    must have reached the summing node.
    """
    errors = []
    for side, reservoir, summing in (("a", "ga", "suma"), ("b", "gb", "sumb")):
        swing = values[f"{reservoir}_ph1"] - values[f"{summing}_ph2"]
        if abs(swing) < 1e-3:
            raise measure.MeasureError(f"side {side}: switched swing {swing * 1e3:.3g} mV, no charge moved")
        errors.append(abs(values[f"cs{side}_ph1"] - values[f"{reservoir}_ph1"]) / abs(swing))
        errors.append(abs(values[f"cs{side}_ph2"] - values[f"{summing}_ph2"]) / abs(swing))
    return 100 * max(errors)


def cell_lines(text, cell, path):
    """Lines of one subcircuit of a netlist, from .subckt to .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)]
    if len(starts) != 1:
        raise measure.MeasureError(f"{path}: {len(starts)} definitions of .subckt {cell}, one expected")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[index]):
            return lines[starts[0]:index + 1]
    raise measure.MeasureError(f"{path}: .subckt {cell} has no .ends")


def opened_tuner(lines):
    """The tuner with its output stage cut from vc onto a port of its own, and each switched
    capacitor replaced by a resistor {rsc} from its reservoir to its summing node."""
    header = lines[0].split()
    if "vc" not in header[2:]:
        raise measure.MeasureError("the tuner has no vc port")
    opened = [" ".join(["*", "tuner", "opened"]), " ".join(header[:1] + ["tuner_open"] + header[2:] + ["vc_out"])]
    cut = 0
    for line in lines[1:-1]:
        fields = line.split()
        if fields and fields[0].lower().startswith("xout_"):
            if fields[1] != "vc":
                raise measure.MeasureError(f"output stage device {fields[0]} does not drive vc")
            fields[1] = "vc_out"
            cut += 1
            line = " ".join(fields)
        opened.append(line)
    if cut != 2:
        raise measure.MeasureError(f"{cut} output stage devices on vc, a transmission gate of two expected")
    opened += ["rsc_a ra suma {rsc}", "rsc_b rb sumb {rsc}", lines[-1]]
    return "\n".join(opened) + "\n"


def switched_capacitors(lines):
    """The MIM devices of one switched capacitor, those on node csa."""
    devices = [line for line in lines[1:-1]
               if line.split() and "cap_mim" in line and line.split()[1:3] in (["csa", "vss"], ["vss", "csa"])]
    if not devices:
        raise measure.MeasureError("no MIM device on csa")
    return devices


def closed_loop_noise_rms(freq, loop, noise_freq, density, low, high):
    """RMS vc noise with the loop closed, the open-loop density over |1 + T|."""
    loop_freq = measure.increasing_scale(np.real(freq), "loop gain")
    noise_freq = measure.increasing_scale(np.real(noise_freq), "noise")
    loop = measure.finite(np.asarray(loop, dtype=complex), "loop gain")
    if loop.shape != loop_freq.shape:
        raise measure.MeasureError("loop gain and its frequencies differ in length")
    if noise_freq[0] < loop_freq[0] or noise_freq[-1] > loop_freq[-1]:
        raise measure.MeasureError("the noise sweep reaches outside the loop gain sweep")
    real = np.interp(np.log10(noise_freq), np.log10(loop_freq), loop.real)
    imag = np.interp(np.log10(noise_freq), np.log10(loop_freq), loop.imag)
    closed = np.real(density) / np.abs(1 + real + 1j * imag)
    return measure.integrated_rms(noise_freq, closed, low, high)


def write_param(directory, name, text):
    with open(os.path.join(directory, name), "w") as handle:
        handle.write(text)


def main(directory):
    simulate.setting("SIGNOFF_HEADER")
    simulate.setting("SIGNOFF_NETLIST")

    # measure the filter's load on vc
    write_param(directory, "tuner_vc.spice", f".param vc_set={PROBE_VC}\n")
    text = simulate.run("benches/tuner_filter.sp", directory, "tuner_load.log")
    load_pf = figures(text, ["load_pf"], "filter load")["load_pf"]
    if not 1 < load_pf < 1000:
        raise measure.MeasureError(f"filter load on vc {load_pf:.4g} pF is out of range")
    print(f"tuner: the filter loads vc with {load_pf:.2f} pF", flush=True)

    # tune from reset with the block
    write_param(directory, "tuner_load.spice", f".param cload={load_pf:.4f}p\n")
    text = simulate.run("benches/tuner_block.sp", directory, "tuner_block.log")
    names = ["tuner_current", "csa_ph1", "ga_ph1", "csb_ph1", "gb_ph1", "csa_ph2", "suma_ph2", "csb_ph2",
             "sumb_ph2"]
    values = figures(text, names, "tuner block")
    path = os.path.join(directory, "tuner_vc.txt")
    columns = measure.read_wrdata(path)
    time = measure.column(columns, "time", path).real
    vc = measure.column(columns, "v(vc)", path).real
    final, settle, cycle_pct = settling(time, vc)
    print(f"tuner: vc settles to {final:.4f} V", flush=True)

    # cutoff of the filter at the settled vc
    write_param(directory, "tuner_vc.spice", f".param vc_set={final:.5f}\n")
    text = simulate.run("benches/tuner_filter.sp", directory, "tuner_filter.log")
    f3db = figures(text, ["load_pf", "f3db"], "filter at the settled vc")["f3db"]
    print(f"tuner: cutoff {f3db / 1e6:.4f} MHz at the settled vc", flush=True)

    # switched capacitor and the loop broken at vc, a continuous-time estimate
    netlist_path = simulate.setting("SIGNOFF_NETLIST")
    with open(netlist_path) as handle:
        lines = cell_lines(handle.read(), "tuner", netlist_path)
    write_param(directory, "tuner_cs.spice",
                "\n".join([".subckt tuner_cs csa vss"] + switched_capacitors(lines) + [".ends tuner_cs"]) + "\n")
    text = simulate.run("benches/tuner_cs.sp", directory, "tuner_cs.log")
    cs_pf = figures(text, ["cs_pf"], "switched capacitor")["cs_pf"]
    write_param(directory, "tuner_open.spice", opened_tuner(lines))
    write_param(directory, "tuner_loop.spice",
                f".param cload={load_pf:.4f}p\n.param rsc={1 / (cs_pf * 1e-12 * F_SW):.2f}\n")
    text = simulate.run("benches/tuner_loop.sp", directory, "tuner_loop.log")
    vc_loop = figures(text, ["vc_op"], "tuner loop")["vc_op"]
    path = os.path.join(directory, "tuner_loop.txt")
    columns = measure.read_wrdata(path)
    loop_freq = measure.column(columns, "frequency", path).real
    loop = measure.column(columns, "loop", path)
    margin, crossover = measure.phase_margin(loop_freq, loop)
    path = os.path.join(directory, "tuner_noise.txt")
    columns = measure.read_wrdata(path)
    noise_freq = measure.column(columns, "frequency", path).real
    density = measure.column(columns, "onoise_spectrum", path).real
    vc_noise = closed_loop_noise_rms(loop_freq, loop, noise_freq, density, NOISE_LOW_HZ, TARGET_HZ)
    print(f"tuner: C_s {cs_pf:.4f} pF, loop margin {margin:.1f} deg at {crossover / 1e3:.1f} kHz, "
          f"vc {vc_loop:.4f} V in the opened loop", flush=True)

    # slope of the cutoff on vc, for the noise referred to the input
    cutoffs = []
    for step in (-SLOPE_STEP_V, SLOPE_STEP_V):
        write_param(directory, "tuner_vc.spice", f".param vc_set={final + step:.5f}\n")
        text = simulate.run("benches/tuner_filter.sp", directory, "tuner_slope.log")
        cutoffs.append(figures(text, ["load_pf", "f3db"], "filter beside the settled vc")["f3db"])
    slope = (cutoffs[1] - cutoffs[0]) / (2 * SLOPE_STEP_V) / f3db
    noise_a = FULL_SCALE_A / np.sqrt(2) * abs(slope) * vc_noise

    measure.emit("vc_v", final)
    measure.emit("vc_settle_us", settle * 1e6)
    measure.emit("vc_cycle_pct", cycle_pct)
    measure.emit("f3db_mhz", f3db / 1e6)
    measure.emit("f3db_err_pct", 100 * (f3db / TARGET_HZ - 1))
    measure.emit("charge_err_pct", charge_error_pct(values))
    measure.emit("load_pf", load_pf)
    measure.emit("cs_pf", cs_pf)
    measure.emit("loop_pm_deg", margin)
    measure.emit("loop_fc_khz", crossover / 1e3)
    measure.emit("vc_loop_v", vc_loop)
    measure.emit("vc_noise_uv", vc_noise * 1e6)
    measure.emit("slope_per_v", slope)
    measure.emit("noise_na", noise_a * 1e9)
    supply = float(simulate.setting("SIGNOFF_VDD"))
    measure.emit("power_mw", -values["tuner_current"] * supply * 1e3)


if __name__ == "__main__":
    measure.main(main)
