"""Baycif automatic tuning, whole filter"""

import math
import os

import numpy as np

import measure
import simulate
from tuner import figures, write_param

TARGET_HZ = 2.1e6
SETTLED_TO_S = 131e-6
LAST_S = 10e-6
CYCLE_WINDOW_S = 2e-6
CYCLE_SPAN_S = 40e-6
TONES_S = (136e-6, 140e-6)
TONE_PEAK_A = 10e-6
SETTLE_BAND = 0.01
SLOPE_SCALE = 0.01


def limit_cycle_pct(time, vc, end, final):
    """Spread of the 2 us averages over the span before end, over the final value."""
    starts = np.arange(end - CYCLE_SPAN_S, end - 1e-12, CYCLE_WINDOW_S)
    means = [measure.window_mean(time, vc, start, start + CYCLE_WINDOW_S) for start in starts]
    return 100 * (max(means) - min(means)) / final


def manual(directory, vc, log_name):
    """Supply power, cutoff and transimpedance in manual mode at one vc."""
    write_param(directory, "autotune_vc.spice", f".param vc_set={vc:.5f}\n")
    text = simulate.run("benches/autotune_manual.sp", directory, log_name)
    return figures(text, ["manual_mw", "f3db", "zdc"], f"manual mode at vc {vc:.4f} V")


def main(directory):
    simulate.setting("SIGNOFF_HEADER")
    simulate.setting("SIGNOFF_NETLIST")
    supply = float(simulate.setting("SIGNOFF_VDD"))

    # power up and tune with clkgen in Icarus
    simulate.compile_clkgen(directory)
    print("autotune: running 140 us from power-up, clkgen in d_cosim", flush=True)
    simulate.run("benches/autotune.sp", directory, "autotune.log")
    path = os.path.join(directory, "autotune_vc.txt")
    columns = measure.read_wrdata(path)
    time = measure.increasing_scale(measure.column(columns, "time", path).real, "autotune time")
    vc = measure.finite(measure.column(columns, "v(vc)", path).real, "vc")
    ready = measure.finite(measure.column(columns, "v(ready)", path).real, "ready")
    reset = measure.finite(measure.column(columns, "v(rst_n)", path).real, "rst_n")
    power = measure.finite(measure.column(columns, "supply_power", path).real, "supply power")
    if time[-1] < TONES_S[1] * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, short of {TONES_S[1] * 1e6:.0f} us")

    # reset, ready and the settled vc
    release = measure.crossing(time, reset, supply / 2, time[0])
    if release is None:
        raise measure.MeasureError("the end of reset was not found")
    ready_at = measure.crossing(time, ready, supply / 2, time[0])
    ready_us = math.inf if ready_at is None else (ready_at - release) * 1e6
    settled = measure.window_mean(time, vc, SETTLED_TO_S - LAST_S, SETTLED_TO_S)
    settle = measure.settle_time(time, vc, release, SETTLED_TO_S, settled, SETTLE_BAND)
    cycle = limit_cycle_pct(time, vc, SETTLED_TO_S, settled)
    power_mw = measure.window_mean(time, power, SETTLED_TO_S - LAST_S, SETTLED_TO_S) * 1e3
    print(f"autotune: vc settles to {settled:.4f} V, ready {ready_us:.1f} us after reset", flush=True)

    # cutoff and power in manual mode at the settled vc, and the slope beside it
    at = manual(directory, settled, "autotune_manual.log")
    cutoffs = [manual(directory, settled * scale, "autotune_slope.log")["f3db"]
               for scale in (1 - SLOPE_SCALE, 1 + SLOPE_SCALE)]
    slope = math.log(cutoffs[1] / cutoffs[0]) / math.log((1 + SLOPE_SCALE) / (1 - SLOPE_SCALE))
    if not slope > 0:
        raise measure.MeasureError(f"the cutoff does not rise with vc at {settled:.4f} V")
    settle_cutoff = measure.settle_time(time, vc, release, SETTLED_TO_S, settled, SETTLE_BAND / slope)
    print(f"autotune: cutoff {at['f3db'] / 1e6:.4f} MHz in manual mode at the settled vc", flush=True)

    # the two tones in auto mode against the transimpedance at 1 kHz
    path = os.path.join(directory, "autotune_out.txt")
    columns = measure.read_wrdata(path)
    out_time = measure.column(columns, "time", path).real
    out = measure.column(columns, "v(outp)", path).real - measure.column(columns, "v(outn)", path).real
    # The run's longest step is 11 ns, nine to a period of 10 MHz. At tt the tone then reads 0.5 dB
    # below the tran bench's, which steps at 2 ns.
    gains = {}
    for name, freq, samples in (("gain_500k_db", 500e3, 20), ("gain_10m_db", 10e6, 8)):
        amplitude = abs(measure.tone(out_time, out, freq, *TONES_S, samples_per_period=samples))
        gains[name] = 20 * math.log10(amplitude / (TONE_PEAK_A * at["zdc"]))
        print(f"autotune: {freq / 1e6:g} MHz tone, {amplitude * 1e3:.4g} mV peak", flush=True)

    tuner_mw = power_mw - at["manual_mw"]
    measure.emit("vc_v", settled)
    measure.emit("settle_us", settle * 1e6)
    measure.emit("settle_cutoff_us", settle_cutoff * 1e6)
    measure.emit("ready_us", min(ready_us, 1000))
    measure.emit("ready_margin_us", min(ready_us, 1000) - settle_cutoff * 1e6)
    measure.emit("limit_cycle_pct", cycle)
    measure.emit("power_mw", power_mw)
    measure.emit("tuner_power_mw", tuner_mw)
    measure.emit("tuner_current_ua", tuner_mw / supply * 1e3)
    measure.emit("f3db_mhz", at["f3db"] / 1e6)
    measure.emit("f3db_err_pct", abs(at["f3db"] / TARGET_HZ - 1) * 100)
    measure.emit("f3db_vc_slope", slope)
    measure.emit("gain_500k_db", gains["gain_500k_db"])
    measure.emit("gain_10m_db", gains["gain_10m_db"])


if __name__ == "__main__":
    measure.main(main)
