"""Baycif bench measurements"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ngspice data files

def read_wrdata(path):
    """Read a file from wrdata (wr_vecnames, wr_singlescale) into named columns.

    A complex vector is written as two columns under the same name and is
    returned as one complex array.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")

    columns = {header[0]: table[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} repeated")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name, path="data"):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}") from None


def ac_current(columns, source, path="data"):
    """Complex current through a voltage source, from an AC run."""
    values = column(columns, f"i({source})", path)
    if not np.iscomplexobj(values):
        raise MeasureError(f"{path}: i({source}) is not AC data")
    return values


def increasing_scale(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: NaN in the scale")
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{what}: scale not increasing")
    return values


def finite(values, what):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{what}: empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: NaN or infinite value")
    return values


# loop gain and phase margin

def tian_loop_gain(v_receive, v_drive, i_receive):
    """Loop gain from a voltage and a current injection at one break.

    v_receive and v_drive are the voltages on the two sides of the probe
    source in the voltage run, and i_receive the current into the receiving
    side in the current run, for a unit injected current.
    """
    v_receive = finite(v_receive, "receive voltage")
    v_drive = finite(v_drive, "drive voltage")
    i_receive = finite(i_receive, "receive current")
    if not v_receive.shape == v_drive.shape == i_receive.shape:
        raise MeasureError("injection runs differ in length")
    if np.any(v_receive == 0) or np.any(i_receive == 0):
        raise MeasureError("zero response at the probe")
    voltage_gain = -v_drive / v_receive
    current_gain = (1 - i_receive) / i_receive
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def mode_of(pair, mode):
    """Differential or common-mode part of a (p, n) pair driven +-1 or +1 +1."""
    positive, negative = (np.asarray(half) for half in pair)
    if mode == "dm":
        return (positive - negative) / 2
    if mode == "cm":
        return (positive + negative) / 2
    raise MeasureError(f"unknown drive {mode}")


def _loop_level_phase(freq, gain):
    freq = increasing_scale(freq, "loop gain")
    gain = finite(gain, "loop gain")
    if gain.shape != freq.shape:
        raise MeasureError("loop gain and frequency differ in length")
    if np.any(freq <= 0) or np.any(gain == 0):
        raise MeasureError("loop gain has a zero frequency or a zero value")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # A loop with positive feedback at its lowest frequency starts at -180 degrees, so that
    # it never reads as a large margin.
    if np.real(gain[0]) < 0 and phase[0] > 90:
        phase = phase - 360
    return freq, level, phase


def _crossing_margins(freq, level, phase):
    """Margin at every 0 dB crossing, the phase distance from -1 along the unwrapped phase.

    A lag counts from -180 degrees and a lead from +180 degrees, so a loop that leads at
    its crossing is not mistaken for one that lags past -180 degrees.
    """
    results = []
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        log_freq = np.log10(freq[index]) + share * np.log10(freq[index + 1] / freq[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + angle if angle <= 0 else 180 - angle
        results.append((float(margin), 10 ** log_freq))
    return results


def phase_margin(freq, gain):
    """Lowest phase margin over every 0 dB crossing, with its frequency.

    The phase is unwrapped from the lowest frequency.
    """
    freq, level, phase = _loop_level_phase(freq, gain)
    if level[0] <= 0:
        raise MeasureError(f"loop gain {level[0]:.2f} dB at {freq[0]:.4g} Hz, no crossover")
    results = _crossing_margins(freq, level, phase)
    if not results:
        raise MeasureError("loop gain never crosses 0 dB")
    return min(results)


def balanced_margin(freq, gain):
    """Phase margin of a loop whose gain may stay below 0 dB, with its peak level.

    The differential loop of the mutual-feedback core cancels to a small
    residual. A loop gain below 0 dB at every frequency cannot encircle -1,
    so its margin is 180 degrees; otherwise the lowest margin over its
    crossings counts, as in phase_margin.
    """
    freq, level, phase = _loop_level_phase(freq, gain)
    peak = float(level.max())
    if peak < 0:
        return 180.0, None, peak
    results = _crossing_margins(freq, level, phase)
    if not results:
        raise MeasureError(f"loop gain {level[0]:.2f} dB at {freq[0]:.4g} Hz never crosses 0 dB")
    margin, crossover = min(results)
    return margin, crossover, peak


def loop_gain(voltage_file, current_file, receive, drive, probe, mode="single"):
    """Frequency and loop gain from the two runs of one break (one or two probes)."""
    voltage_run = read_wrdata(voltage_file)
    current_run = read_wrdata(current_file)
    freq = column(voltage_run, "frequency", voltage_file)
    other = column(current_run, "frequency", current_file)
    if freq.shape != other.shape or not np.allclose(freq, other, rtol=1e-9):
        raise MeasureError(f"{voltage_file} and {current_file} have different sweeps")
    freq = np.real(freq)

    def pick(columns, names, path):
        values = [column(columns, name, path) for name in names]
        if mode == "single":
            if len(values) != 1:
                raise MeasureError("one probe expected")
            return values[0]
        if len(values) != 2:
            raise MeasureError("two probes expected")
        return mode_of(values, mode)

    v_receive = pick(voltage_run, receive, voltage_file)
    v_drive = pick(voltage_run, drive, voltage_file)
    # The probe current flows from the receiving side into the source.
    i_receive = -pick(current_run, probe, current_file)
    return freq, tian_loop_gain(v_receive, v_drive, i_receive)


def loop_margin(voltage_file, current_file, receive, drive, probe, mode="single"):
    """Phase margin and crossover from the two runs of one break."""
    return phase_margin(*loop_gain(voltage_file, current_file, receive, drive, probe, mode))


# noise

def integrated_rms(freq, density, low, high):
    """RMS value of an amplitude density from low to high.

    The power density is taken as a power law between points, which is exact
    for white and 1/f segments. The band must lie inside the data.
    """
    freq = increasing_scale(freq, "noise density")
    density = finite(np.real(density), "noise density")
    if density.shape != freq.shape:
        raise MeasureError("noise density and frequency differ in length")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not 0 < low < high:
        raise MeasureError("bad integration band")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"data {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")

    power = density ** 2
    total = 0.0
    for index in range(len(freq) - 1):
        f1, f2 = freq[index], freq[index + 1]
        p1, p2 = power[index], power[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if p1 <= 0 or p2 <= 0:
            slope = (p2 - p1) / (f2 - f1)
            total += (p1 + slope * (start - f1) + p1 + slope * (stop - f1)) / 2 * (stop - start)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        scale = p1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return math.sqrt(total)


# tones from a transient

def _window(time, signal, start, stop):
    time = increasing_scale(time, "waveform")
    signal = finite(np.real(signal), "waveform")
    if signal.shape != time.shape:
        raise MeasureError("waveform and time differ in length")
    if not start < stop:
        raise MeasureError("empty window")
    span = stop - start
    if time[0] > start + 1e-9 * span or time[-1] < stop - 1e-9 * span:
        raise MeasureError(f"waveform {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    keep = np.diff(window_time, prepend=-np.inf) > 0
    return window_time[keep], window_signal[keep]


def window_mean(time, signal, start, stop):
    """Time average over the window, linear between samples."""
    window_time, window_signal = _window(time, signal, start, stop)
    area = np.sum(np.diff(window_time) * (window_signal[1:] + window_signal[:-1]) / 2)
    return area / (stop - start)


def window_extremes(time, signal, start, stop):
    """Least and greatest value over a window, linear between samples."""
    window_time, window_signal = _window(time, signal, start, stop)
    return float(window_signal.min()), float(window_signal.max())


def crossing(time, signal, level, after, rising=True):
    """First time after the given one at which the signal crosses the level in one direction, or None."""
    above = np.real(signal) > level
    later = np.asarray(time) > after
    changes = np.nonzero(later[1:] & (above[1:] != above[:-1]) & (above[1:] == rising))[0]
    return None if len(changes) == 0 else float(time[changes[0] + 1])


def settle_time(time, signal, start, stop, final, band):
    """Time after start until the signal stays within a relative band of final, up to stop.

    A signal still outside the band at the last sample of the window never settled, and reads inf.
    """
    time = increasing_scale(time, "waveform")
    signal = finite(np.real(signal), "waveform")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no sample from {start:.4g} to {stop:.4g} s")
    outside = inside & (np.abs(signal / final - 1) > band)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last >= np.nonzero(inside)[0][-1]:
        return math.inf
    return float(time[last + 1] - start)


def tone(time, signal, freq, start, stop, samples_per_period=20):
    """Complex peak amplitude of one tone over a window of whole periods.

    The waveform is taken as linear between samples and the Fourier integral
    is done exactly on each segment, so uneven transient steps do not leak
    one tone into another.
    """
    if freq <= 0:
        raise MeasureError("tone frequency must be positive")
    periods = (stop - start) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"window of {stop - start:.6g} s holds {periods:.6g} periods of {freq:.6g} Hz")
    window_time, window_signal = _window(time, signal, start, stop)
    step = np.diff(window_time)
    if step.max() > 1 / (freq * samples_per_period):
        raise MeasureError(f"step {step.max():.3g} s too coarse for {freq:.6g} Hz")

    omega = 2 * np.pi * freq
    a = 1j * omega
    phase = np.exp(-a * window_time[:-1])
    turn = np.exp(-a * step)
    # Each segment integrates (x0 + slope * u) * exp(-a (t0 + u)) over its step.
    # Short steps (breakpoints) use the series to avoid cancellation.
    product = a * step
    short = np.abs(product) < 1e-3
    safe = np.where(short, 1.0, product)
    base = np.where(short, step * (1 - product / 2 + product ** 2 / 6), (1 - turn) / a)
    ramp = np.where(short, step * (0.5 - product / 3 + product ** 2 / 8),
                    step * ((1 - turn) / safe ** 2 - turn / safe))
    x0 = window_signal[:-1]
    rise = window_signal[1:] - x0
    integral = np.sum(phase * (x0 * base + rise * ramp))
    return 2 * integral / (stop - start)


def thd_db(time, signal, fundamental, start, stop, highest=5):
    """Harmonics 2 to highest against the fundamental, in dB."""
    first = abs(tone(time, signal, fundamental, start, stop))
    if first == 0:
        raise MeasureError("no fundamental")
    power = sum(abs(tone(time, signal, k * fundamental, start, stop)) ** 2
                for k in range(2, highest + 1))
    if power == 0:
        raise MeasureError("harmonics are exactly zero")
    return 10 * math.log10(power) - 20 * math.log10(first)


def transimpedance(path, positive="v(outp)", negative="v(outn)"):
    """Complex output voltage per unit input current at the first point of an AC file."""
    columns = read_wrdata(path)
    positive_side = column(columns, positive, path)
    negative_side = column(columns, negative, path)
    if not (np.iscomplexobj(positive_side) and np.iscomplexobj(negative_side)):
        raise MeasureError(f"{path}: AC data expected")
    value = positive_side[0] - negative_side[0]
    if abs(value) == 0:
        raise MeasureError(f"{path}: zero transimpedance")
    return complex(value)


# post-script support

def run_directory():
    directory = os.environ.get("SIGNOFF_DIR", "")
    if len(sys.argv) > 1:
        directory = sys.argv[1]
    if not directory or not os.path.isdir(directory):
        raise MeasureError("no run folder (argument or SIGNOFF_DIR)")
    return directory


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a post script body, turning any measurement failure into exit 1."""
    try:
        body(run_directory())
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


# integrator block

def _current_gain(freq, gain):
    freq = increasing_scale(np.real(freq), "current gain")
    gain = finite(gain, "current gain")
    if gain.shape != freq.shape:
        raise MeasureError("current gain and frequency differ in length")
    if np.any(gain == 0):
        raise MeasureError("zero current gain")
    return freq, gain


def inverse_gain(freq, gain, at):
    """1/H at one frequency, linear in frequency between points.

    For an integrator H = gm/(G + sC) the inverse is linear in frequency, so
    the interpolation is exact for it.
    """
    freq, gain = _current_gain(freq, gain)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    inverse = 1 / gain
    return complex(np.interp(at, freq, inverse.real) + 1j * np.interp(at, freq, inverse.imag))


def integrator_dc_gain(freq, gain, at):
    """Signed DC gain gm/G from the real part of 1/H, read below the integrator's pole."""
    real = inverse_gain(freq, gain, at).real
    if real == 0:
        raise MeasureError(f"no loss at all at {at:.4g} Hz")
    return 1 / real


def integrator_phase_error(freq, gain, at):
    """Phase of H at one frequency away from -90 degrees, positive for a lag."""
    angle = -np.degrees(np.angle(1 / inverse_gain(freq, gain, at))) - 90
    return float((angle + 180) % 360 - 180)


def integrator_excess_phase(freq, gain, at, low):
    """Phase lag beyond -90 degrees at one frequency, with the loss read at low taken out.

    The loss G/gm is the real part of 1/H at low. Taking it out of 1/H leaves
    jwC/gm turned by the parasitic poles, whose angle is the excess phase.
    """
    loss = inverse_gain(freq, gain, low).real
    capacitive = inverse_gain(freq, gain, at) - loss
    angle = np.degrees(np.angle(capacitive)) - 90
    return float((angle + 180) % 360 - 180)


def unity_gain_frequency(freq, gain):
    """Frequency where Im(1/H) first rises through one, gm/(2 pi C) for H = gm/(G + sC).

    The loss is kept out, so a lossy integrator reads its gm/C.
    """
    freq, gain = _current_gain(freq, gain)
    imaginary = (1 / gain).imag
    if imaginary[0] >= 1:
        raise MeasureError(f"current gain below one already at {freq[0]:.4g} Hz")
    above = np.nonzero((imaginary[:-1] < 1) & (imaginary[1:] >= 1))[0]
    if len(above) == 0:
        raise MeasureError("current gain never falls to one")
    index = above[0]
    share = (1 - imaginary[index]) / (imaginary[index + 1] - imaginary[index])
    return float(freq[index] + share * (freq[index + 1] - freq[index]))
