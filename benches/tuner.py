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
    """The tuner with its output stage cut from vc onto a port of its own, each switched capacitor
    replaced by a resistor {rsc} from its reservoir to its summing node, and its missing-clock flag
    held low."""
    header = lines[0].split()
    if "vc" not in header[2:]:
        raise measure.MeasureError("the tuner has no vc port")
    opened = [" ".join(["*", "tuner", "opened"]), " ".join(header[:1] + ["tuner_open"] + header[2:] + ["vc_out"])]
    cut = 0
    flags = 0
    for line in lines[1:-1]:
        fields = line.split()

        # Hold the missing-clock flag low, because ph2 stays open in this run.
        if "missing" in fields[1:]:
            if fields[1] == "missing":
                fields[1] = "missing_open"
                flags += 1
            fields = [("vss" if field == "missing" else field) for field in fields]
            line = " ".join(fields)
        if fields and fields[0].lower().startswith("xout_"):
            if fields[1] != "vc":
                raise measure.MeasureError(f"output stage device {fields[0]} does not drive vc")
            fields[1] = "vc_out"
            cut += 1
            line = " ".join(fields)
        opened.append(line)
    if cut != 2:
        raise measure.MeasureError(f"{cut} output stage devices on vc, a transmission gate of two expected")
    if not flags:
        raise measure.MeasureError("no device drives the tuner's missing-clock flag")
    opened += ["rsc_a ra suma {rsc}", "rsc_b rb sumb {rsc}", lines[-1]]
    return "\n".join(opened) + "\n"


def switched_capacitors(lines):
    """The MIM devices of one switched capacitor, those on node csa."""
    devices = [line for line in lines[1:-1]
               if line.split() and "cap_mim" in line and line.split()[1:3] in (["csa", "vss"], ["vss", "csa"])]
    if not devices:
        raise measure.MeasureError("no MIM device on csa")
    return devices


def lock_resistor(loop_out, nominal, target, span=2.0, steps=40, band=0.05):
    """Resistor in place of the switched capacitor that balances the loop amplifier with vc held, and
    the amplifier's output with it.

    The amplifier integrates, so its output swings from rail to rail across the balance; it falls
    as the resistor rises, and the search halves a span of nominal/span to nominal*span in log steps
    until the output sits within the band of the target, away from the clamps.
    """
    low, high = np.log(nominal / span), np.log(nominal * span)
    out_low, out_high = loop_out(np.exp(low)), loop_out(np.exp(high))
    if not out_high < target < out_low:
        raise measure.MeasureError(f"the opened loop's output runs from {out_high:.4f} to {out_low:.4f} V over "
                                   f"the resistor's span, which misses the settled {target:.4f} V")
    for _ in range(steps):
        middle = (low + high) / 2
        out = loop_out(np.exp(middle))
        if abs(out - target) < band:
            return np.exp(middle), out
        if out > target:
            low = middle
        else:
            high = middle
    raise measure.MeasureError(f"no resistor balances the loop amplifier within {band} V after {steps} halvings")


def closed_loop_noise_rms(freq, loop, noise_freq, density, low, high):
    """RMS vc noise with the loop closed, over the band."""
    noise_freq = measure.increasing_scale(np.real(noise_freq), "noise")
    return measure.integrated_rms(noise_freq, closed_loop_density(freq, loop, noise_freq, density), low, high)


def closed_loop_density(freq, loop, noise_freq, density):
    """vc noise density with the loop closed, the open-loop density over |1 + T|."""
    noise_freq = measure.increasing_scale(np.real(noise_freq), "noise")
    return np.real(density) / np.abs(1 + interpolated(freq, loop, noise_freq, "loop gain"))


def interpolated(freq, values, at, what="transfer"):
    """Complex values at other frequencies, linear in log frequency."""
    freq = measure.increasing_scale(np.real(freq), what)
    values = measure.finite(np.asarray(values, dtype=complex), what)
    if values.shape != freq.shape:
        raise measure.MeasureError(f"the {what} and its frequencies differ in length")
    if at[0] < freq[0] * (1 - 1e-9) or at[-1] > freq[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the {what} does not cover the noise sweep")
    log_at = np.log10(at)
    return (np.interp(log_at, np.log10(freq), values.real) + 1j * np.interp(log_at, np.log10(freq), values.imag))


def input_referred_rms(freq, loop, noise_freq, density, hvc, zin, low, high):
    """RMS input current that the closed-loop vc noise makes at the filter's output, over the band."""
    noise_freq = measure.increasing_scale(np.real(noise_freq), "noise")
    vc_density = closed_loop_density(freq, loop, noise_freq, density)
    gain = np.abs(interpolated(*hvc, noise_freq) / interpolated(*zin, noise_freq))
    return measure.integrated_rms(noise_freq, vc_density * gain, low, high)


def write_param(directory, name, text):
    with open(os.path.join(directory, name), "w") as handle:
        handle.write(text)


def run_filter(directory, vc, log_name, load=False, cutoff=False, transfers=False):
    """Run the filter deck at one vc, making only the sweeps asked for."""
    switches = f"load_sweep={int(load)} cutoff_sweep={int(cutoff)} transfer_sweeps={int(transfers)}"
    write_param(directory, "tuner_vc.spice", f".param vc_set={vc:.5f}\n.param {switches}\n")
    return simulate.run("benches/tuner_filter.sp", directory, log_name)


def main(directory):
    simulate.setting("SIGNOFF_HEADER")
    simulate.setting("SIGNOFF_NETLIST")

    # measure the filter's load on vc
    text = run_filter(directory, PROBE_VC, "tuner_load.log", load=True)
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
    text = run_filter(directory, final, "tuner_filter.log", cutoff=True, transfers=True)
    f3db = figures(text, ["f3db"], "filter at the settled vc")["f3db"]
    print(f"tuner: cutoff {f3db / 1e6:.4f} MHz at the settled vc", flush=True)
    transfer = {}
    for name in ("z", "hvc"):
        path = os.path.join(directory, f"tuner_{name}.txt")
        columns = measure.read_wrdata(path)
        transfer[name] = (measure.column(columns, "frequency", path).real, measure.column(columns, name if name == "hvc" else "zin", path))

    # switched capacitor and the loop broken at vc, a continuous-time estimate
    netlist_path = simulate.setting("SIGNOFF_NETLIST")
    with open(netlist_path) as handle:
        lines = cell_lines(handle.read(), "tuner", netlist_path)
    write_param(directory, "tuner_cs.spice",
                "\n".join([".subckt tuner_cs csa vss"] + switched_capacitors(lines) + [".ends tuner_cs"]) + "\n")
    text = simulate.run("benches/tuner_cs.sp", directory, "tuner_cs.log")
    cs_pf = figures(text, ["cs_pf"], "switched capacitor")["cs_pf"]
    write_param(directory, "tuner_open.spice", opened_tuner(lines))

    def write_loop(rsc):
        write_param(directory, "tuner_loop.spice",
                    f".param cload={load_pf:.4f}p\n.param rsc={rsc:.4f}\n.param vc_set={final:.5f}\n")

    def loop_out(rsc):
        write_loop(rsc)
        text = simulate.run("benches/tuner_loop_op.sp", directory, "tuner_loop_op.log")
        return figures(text, ["vc_out_op"], "tuner loop operating point")["vc_out_op"]

    # The sawtooth on the summing nodes moves the lock, so the resistor is searched for the one that
    # balances the loop amplifier at the vc of the transient.
    rsc, vc_loop = lock_resistor(loop_out, 1 / (cs_pf * 1e-12 * F_SW), final)
    write_loop(rsc)
    text = simulate.run("benches/tuner_loop.sp", directory, "tuner_loop.log")
    if abs(figures(text, ["vc_out_op"], "tuner loop")["vc_out_op"] - vc_loop) > 1e-6:
        raise measure.MeasureError("the loop run and its search disagree on the operating point")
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
    input_noise = input_referred_rms(loop_freq, loop, noise_freq, density, transfer["hvc"], transfer["z"],
                                     NOISE_LOW_HZ, TARGET_HZ)
    print(f"tuner: C_s {cs_pf:.4f} pF, loop margin {margin:.1f} deg at {crossover / 1e3:.1f} kHz, "
          f"output {vc_loop:.4f} V in the opened loop", flush=True)

    # slope of the cutoff on vc, for the noise referred to the input
    cutoffs = []
    for step in (-SLOPE_STEP_V, SLOPE_STEP_V):
        text = run_filter(directory, final + step, "tuner_slope.log", cutoff=True)
        cutoffs.append(figures(text, ["f3db"], "filter beside the settled vc")["f3db"])
    slope = (cutoffs[1] - cutoffs[0]) / (2 * SLOPE_STEP_V) / f3db
    am_dbc = 20 * np.log10(abs(slope) * vc_noise)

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
    measure.emit("loop_out_v", vc_loop)
    measure.emit("rsc_ratio", rsc * cs_pf * 1e-12 * F_SW)
    measure.emit("vc_noise_uv", vc_noise * 1e6)
    measure.emit("slope_per_v", slope)
    measure.emit("noise_na", input_noise * 1e9)
    measure.emit("am_noise_dbc", am_dbc)
    supply = float(simulate.setting("SIGNOFF_VDD"))
    measure.emit("power_mw", -values["tuner_current"] * supply * 1e3)


if __name__ == "__main__":
    measure.main(main)
