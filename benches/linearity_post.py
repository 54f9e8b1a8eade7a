"""Baycif full-scale gain and distortion"""

import math
import os

import measure

FREQ = 500e3
START, STOP = 12e-6, 16e-6


def differential(directory, name):
    waves = measure.read_wrdata(os.path.join(directory, name))
    time = measure.column(waves, "time", name)
    return time, measure.column(waves, "v(outp)", name) - measure.column(waves, "v(outn)", name)


def report(directory):
    gain = abs(measure.transimpedance(os.path.join(directory, "linearity_zdc.txt")))

    # full-scale gain against DC
    time, signal = differential(directory, "linearity_20u.txt")
    amplitude = abs(measure.tone(time, signal, FREQ, START, STOP))
    print(f"linearity: 20 uA peak gives {amplitude * 1e3:.4g} mV peak", flush=True)
    measure.emit("gain_fs_db", 20 * math.log10(amplitude / (20e-6 * gain)))

    # harmonics 2 to 5 at 14 uA
    time, signal = differential(directory, "linearity_14u.txt")
    measure.emit("thd_db", measure.thd_db(time, signal, FREQ, START, STOP))


if __name__ == "__main__":
    measure.main(report)
