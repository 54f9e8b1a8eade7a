"""Baycif input-referred noise"""

import os

import measure


def report(directory):
    spectrum = measure.read_wrdata(os.path.join(directory, "noise_spectrum.txt"))
    freq = measure.column(spectrum, "frequency", "noise_spectrum.txt")
    density = measure.column(spectrum, "onoise_spectrum", "noise_spectrum.txt")
    output_rms = measure.integrated_rms(freq, density, 1e3, 2.1e6)

    # refer to the input through the DC transimpedance
    gain = abs(measure.transimpedance(os.path.join(directory, "noise_zdc.txt")))
    print(f"noise: {output_rms * 1e6:.4g} uV rms at the output, {gain:.5g} Ohm at 1 kHz", flush=True)
    measure.emit("in_rms_na", output_rms / gain * 1e9)


if __name__ == "__main__":
    measure.main(report)
