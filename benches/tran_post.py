"""Baycif two-tone gains"""

import math
import os

import measure

AMPLITUDE = 10e-6
START, STOP = 36e-6, 40e-6


def report(directory):
    gain = abs(measure.transimpedance(os.path.join(directory, "tran_zdc.txt")))
    waves = measure.read_wrdata(os.path.join(directory, "tran_out.txt"))
    time = measure.column(waves, "time", "tran_out.txt")
    positive = measure.column(waves, "v(outp)", "tran_out.txt")
    negative = measure.column(waves, "v(outn)", "tran_out.txt")

    # each tone over 2 periods of 500 kHz and 40 of 10 MHz
    for name, freq in (("gain_500k_db", 500e3), ("gain_10m_db", 10e6)):
        amplitude = abs(measure.tone(time, positive - negative, freq, START, STOP))
        print(f"tran: {freq / 1e6:g} MHz tone, {amplitude * 1e3:.4g} mV peak", flush=True)
        measure.emit(name, 20 * math.log10(amplitude / (AMPLITUDE * gain)))

    common = measure.window_mean(time, (positive + negative) / 2, START, STOP)
    measure.emit("out_cm_v", common)

    # output common mode against its divider, half the supply
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasureError("SIGNOFF_VDD is not set, so the common mode has no reference")
    supply = float(os.environ["SIGNOFF_VDD"])
    measure.emit("out_cm_error_mv", (common - supply / 2) * 1e3)


if __name__ == "__main__":
    measure.main(report)
