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
    """Largest share of the cycle's swing that a phase leaves unsettled on C_s, over both sides."""
    errors = []
    for side, reservoir, summing in (("a", "ra", "suma"), ("b", "rb", "sumb")):
        swing = values[f"{reservoir}_ph1"] - values[f"{summing}_ph2"]
        if abs(swing) < 1e-3:
            raise measure.MeasureError(f"side {side}: switched swing {swing * 1e3:.3g} mV, no charge moved")
        errors.append(abs(values[f"cs{side}_ph1"] - values[f"{reservoir}_ph1"]) / abs(swing))
        errors.append(abs(values[f"cs{side}_ph2"] - values[f"{summing}_ph2"]) / abs(swing))
    return 100 * max(errors)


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
    names = ["tuner_current", "csa_ph1", "ra_ph1", "csb_ph1", "rb_ph1", "csa_ph2", "suma_ph2", "csb_ph2",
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

    measure.emit("vc_v", final)
    measure.emit("vc_settle_us", settle * 1e6)
    measure.emit("vc_cycle_pct", cycle_pct)
    measure.emit("f3db_mhz", f3db / 1e6)
    measure.emit("f3db_err_pct", 100 * (f3db / TARGET_HZ - 1))
    measure.emit("charge_err_pct", charge_error_pct(values))
    measure.emit("load_pf", load_pf)
    supply = float(simulate.setting("SIGNOFF_VDD"))
    measure.emit("power_mw", -values["tuner_current"] * supply * 1e3)


if __name__ == "__main__":
    measure.main(main)
