"""Baycif tuner faults of use"""

import math
import os

import numpy as np

import measure
import simulate
from tuner import PROBE_VC, figures, run_filter, write_param

CLOCK_S = 1 / 19.2e6
RELEASE_S = 2e-6
SETTLE_BAND = 0.01
BEFORE_S = 10e-6
RECOVERY_S = 70e-6
SLOPE_SCALE = 0.01

# Each fault starts and ends in the low half of a clock period, so that no clock pulse is cut short.
CLOCK_STOP_S = (math.ceil(RELEASE_S / CLOCK_S) + 1344 + 0.75) * CLOCK_S
CLOCK_START_S = CLOCK_STOP_S + 384 * CLOCK_S
AUTO_OFF_S = CLOCK_START_S + 1344 * CLOCK_S
AUTO_ON_S = AUTO_OFF_S + 384 * CLOCK_S
RESET_ON_S = AUTO_ON_S + 1344 * CLOCK_S
RESET_OFF_S = RESET_ON_S + 40 * CLOCK_S
END_S = RESET_OFF_S + RECOVERY_S
RUN_S = END_S + 1e-6

FAULTS = (("clock", CLOCK_STOP_S, CLOCK_START_S, AUTO_OFF_S),
          ("auto", AUTO_OFF_S, AUTO_ON_S, RESET_ON_S),
          ("reset", RESET_ON_S, RESET_OFF_S, END_S))


def fault_instants():
    names = {"tclk": CLOCK_S, "release": RELEASE_S, "clock_stop": CLOCK_STOP_S, "clock_start": CLOCK_START_S,
             "auto_off": AUTO_OFF_S, "auto_on": AUTO_ON_S, "reset_on": RESET_ON_S, "reset_off": RESET_OFF_S,
             "run_time": RUN_S}
    lines = [f".param {name}={value:.6e}" for name, value in names.items()]
    return "\n".join(lines + [".csparam run_time={run_time}"]) + "\n"


def fault_figures(time, vc, ready, slope, supply):
    """Hold and recovery of vc, and ready, for each fault."""
    half = supply / 2
    band = SETTLE_BAND / slope
    results = {}
    for name, start, end, stop in FAULTS:
        before = measure.window_mean(time, vc, start - BEFORE_S, start)
        low, high = measure.window_extremes(time, vc, start, end)
        hold = max(abs(low - before), abs(high - before)) / before
        final = measure.window_mean(time, vc, stop - BEFORE_S, stop)
        recover = measure.settle_time(time, vc, end, stop, final, band)
        fell = measure.crossing(time, ready, half, start - CLOCK_S, rising=False)
        rose = measure.crossing(time, ready, half, end)
        results[name] = {
            "hold_pct": 100 * hold,
            "recover_us": recover * 1e6,
            "ready_fell": fell is not None and fell < end,
            "ready_us": (rose - end) * 1e6 if rose is not None and rose < stop else float("inf"),
        }
        print(f"tuner_faults: {name}: vc {before:.4f} V before, held within {100 * hold:.3f}%, back within "
              f"1% of the cutoff after {recover * 1e6:.1f} us, ready "
              f"{'fell' if results[name]['ready_fell'] else 'stayed high'} and rose "
              f"{results[name]['ready_us']:.1f} us after the end", flush=True)
    return results


def main(directory):
    simulate.setting("SIGNOFF_HEADER")
    simulate.setting("SIGNOFF_NETLIST")
    supply = float(simulate.setting("SIGNOFF_VDD"))

    # measure the filter's load on vc
    text = run_filter(directory, PROBE_VC, "tuner_load.log", load=True)
    load_pf = figures(text, ["load_pf"], "filter load")["load_pf"]
    print(f"tuner_faults: the filter loads vc with {load_pf:.2f} pF", flush=True)

    # run the faults with clkgen in Icarus
    write_param(directory, "tuner_load.spice", f".param cload={load_pf:.4f}p\n")
    write_param(directory, "tuner_faults.spice", fault_instants())
    simulate.compile_clkgen(directory)
    simulate.run("benches/tuner_faults.sp", directory, "tuner_faults.log")
    path = os.path.join(directory, "tuner_faults.txt")
    columns = measure.read_wrdata(path)
    time = measure.increasing_scale(measure.column(columns, "time", path).real, "fault time")
    vc = measure.finite(measure.column(columns, "v(vc)", path).real, "vc")
    ready = measure.finite(measure.column(columns, "v(ready)", path).real, "ready")
    if time[-1] < RUN_S - 20e-9:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, short of {RUN_S * 1e6:.1f} us")

    # first acquisition and ready
    settled = measure.window_mean(time, vc, CLOCK_STOP_S - BEFORE_S, CLOCK_STOP_S)
    first_ready = measure.crossing(time, ready, supply / 2, RELEASE_S)
    if first_ready is None or first_ready > CLOCK_STOP_S:
        raise measure.MeasureError("ready did not rise before the first fault")

    # slope of the filter's cutoff on vc at the settled vc
    cutoffs = []
    for scale in (1 - SLOPE_SCALE, 1 + SLOPE_SCALE):
        text = run_filter(directory, settled * scale, "tuner_slope.log", cutoff=True)
        cutoffs.append(figures(text, ["f3db"], "filter beside the settled vc")["f3db"])
    slope = np.log(cutoffs[1] / cutoffs[0]) / np.log((1 + SLOPE_SCALE) / (1 - SLOPE_SCALE))
    if not slope > 0:
        raise measure.MeasureError(f"the cutoff does not rise with vc at {settled:.4f} V")
    print(f"tuner_faults: vc settled at {settled:.4f} V, the cutoff moves {slope:.3f}% for 1% of vc", flush=True)

    results = fault_figures(time, vc, ready, slope, supply)
    measure.emit("vc_v", settled)
    measure.emit("f3db_vc_slope", slope)
    measure.emit("ready_us", (first_ready - RELEASE_S) * 1e6)
    for name in ("clock", "auto", "reset"):
        measure.emit(f"{name}_hold_pct", results[name]["hold_pct"])
        measure.emit(f"{name}_recover_us", min(results[name]["recover_us"], 1000))
        measure.emit(f"{name}_ready_us", min(results[name]["ready_us"], 1000))
    measure.emit("max_ready_us", min(max(result["ready_us"] for result in results.values()), 1000))
    measure.emit("ready_stuck", sum(not result["ready_fell"] for result in results.values()))
    measure.emit("ready_margin_us", min(result["ready_us"] - result["recover_us"] for result in results.values()))


if __name__ == "__main__":
    measure.main(main)
