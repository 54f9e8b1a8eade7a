"""Baycif distortion against input amplitude"""

import math
import os

import measure

TONES_KHZ = (1800, 500)
PEAKS_UA = (2, 5, 10, 14, 20, 25)
SETTLE_TIME = 5.5e-6
READ_PERIODS = 2
TABLE = "thd_sweep.txt"


def window(freq):
    """Read window of whole periods after the settling time, as the deck runs it."""
    settle = math.ceil(SETTLE_TIME * freq - 1e-9)
    return settle / freq, (settle + READ_PERIODS) / freq


def distortion(directory, tone_khz, peak_ua):
    name = f"thd_sweep_{tone_khz}k_{peak_ua}u.txt"
    waves = measure.read_wrdata(os.path.join(directory, name))
    time = measure.column(waves, "time", name)
    signal = measure.column(waves, "v(outp)", name) - measure.column(waves, "v(outn)", name)
    freq = tone_khz * 1e3
    start, stop = window(freq)
    amplitude = abs(measure.tone(time, signal, freq, start, stop))
    return amplitude, measure.thd_db(time, signal, freq, start, stop)


def report(directory):
    lines = ["tone_khz peak_ua output_mv thd_db"]
    for tone_khz in TONES_KHZ:
        for peak_ua in PEAKS_UA:
            amplitude, thd = distortion(directory, tone_khz, peak_ua)
            print(f"thd_sweep: {peak_ua} uA peak at {tone_khz} kHz gives {amplitude * 1e3:.4g} mV peak, "
                  f"THD {thd:.2f} dB", flush=True)
            lines.append(f"{tone_khz} {peak_ua} {amplitude * 1e3:.6g} {thd:.6g}")
            if peak_ua == 20:
                measure.emit(f"thd_{tone_khz}k_fs_db", thd)

    # table for the datasheet
    with open(os.path.join(directory, TABLE), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"thd_sweep: wrote {TABLE}", flush=True)


if __name__ == "__main__":
    measure.main(report)
