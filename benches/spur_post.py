"""Baycif reference spur"""

import math
import os

import measure

SIGNAL = 500e3
SWITCHING = 19.2e6 / 4
START, STOP = 62e-6, 82e-6
SPURS = {
    "spur_fsw_dbc": SWITCHING,
    "spur_low_dbc": SWITCHING - SIGNAL,
    "spur_high_dbc": SWITCHING + SIGNAL,
}


def spur_levels(time, differential, start=START, stop=STOP):
    """Each spur and the worst of them, in dB against the signal tone."""
    signal = abs(measure.tone(time, differential, SIGNAL, start, stop))
    if signal == 0:
        raise measure.MeasureError(f"no tone at {SIGNAL / 1e3:g} kHz")
    print(f"spur: {SIGNAL / 1e3:g} kHz tone, {signal * 1e3:.4g} mV peak", flush=True)
    levels = {}
    for name, freq in SPURS.items():
        amplitude = abs(measure.tone(time, differential, freq, start, stop))
        if amplitude == 0:
            raise measure.MeasureError(f"the tone at {freq / 1e6:g} MHz is exactly zero")
        levels[name] = 20 * math.log10(amplitude / signal)
        print(f"spur: {freq / 1e6:g} MHz tone, {amplitude * 1e6:.4g} uV peak", flush=True)
    levels["spur_worst_dbc"] = max(levels.values())
    return levels


def report(directory):
    path = os.path.join(directory, "spur_out.txt")
    waves = measure.read_wrdata(path)
    time = measure.column(waves, "time", path)
    control = measure.column(waves, "v(vc)", path)
    positive = measure.column(waves, "v(outp)", path)
    negative = measure.column(waves, "v(outn)", path)

    # vc over the window, to show that the tuner has settled
    low, high = measure.window_extremes(time, control, START, STOP)
    print(f"spur: vc from {low:.5g} V to {high:.5g} V over the window", flush=True)
    measure.emit("vc_v", measure.window_mean(time, control, START, STOP))

    # tones of the differential output over whole periods of all four
    for name, value in spur_levels(time, positive - negative).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(report)
