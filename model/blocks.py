"""Baycif ladder parameters from block runs"""

import math

import numpy as np

from model import ladder

LOW_HZ = 1e3
LOAD_HZ = 2.1e6


class BlockError(ladder.ModelError):
    pass


def _checked(freq, *arrays, what):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 3 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(freq)):
        raise BlockError(f"{what}: frequencies not increasing or too few")
    checked = []
    for values in arrays:
        values = np.asarray(values, dtype=complex)
        if values.shape != freq.shape or not np.all(np.isfinite(values)):
            raise BlockError(f"{what}: data not finite or of another length than the frequencies")
        checked.append(values)
    if not freq[0] <= LOW_HZ * 1.001:
        raise BlockError(f"{what}: sweep starts at {freq[0]:.4g} Hz, above {LOW_HZ:.4g} Hz")
    return freq, checked


def at(freq, values, where):
    """Complex value at one frequency, linear between points."""
    if not freq[0] * 0.999 <= where <= freq[-1]:
        raise BlockError(f"{where:.4g} Hz lies outside the sweep")
    return complex(np.interp(where, freq, values.real) + 1j * np.interp(where, freq, values.imag))


def unity_gain_frequency(freq, admittance, gm):
    """Frequency where Im(Y)/gm rises through one, gm/(2 pi C) for Y = G + sC."""
    imaginary = admittance.imag / gm
    above = np.nonzero((imaginary[:-1] < 1) & (imaginary[1:] >= 1))[0]
    if imaginary[0] >= 1 or len(above) == 0:
        raise BlockError("the integrator's gain never falls through one")
    index = above[0]
    share = (1 - imaginary[index]) / (imaginary[index + 1] - imaginary[index])
    return float(freq[index] + share * (freq[index + 1] - freq[index]))


def phase_deg(value):
    return math.degrees(math.atan2(value.imag, value.real))


def pole_of(unity, lag):
    """Frequency of the single pole that lags by lag degrees at unity, negative for a lead."""
    return unity / math.tan(math.radians(lag)) if lag != 0 else math.inf


def integrator(freq, admittance, copies):
    """One integrator from its node run, with every other node held.

    admittance is the unit drive and the current of the integrator's own loss copy over the node
    voltage. copies maps each copy's name to (coefficient, transconductance, lands on its own node).
    The copies into held nodes set gm and the parasitic pole. A loss copy also carries its own
    drain's admittance, which belongs to the node, so only its real part at 1 kHz counts as its
    gain, and the rest of it goes into the node's capacitance. Returns the integrator, its gm and
    each copy's gain error.
    """
    freq, (admittance,) = _checked(freq, admittance, what="node admittance")
    for name, (coefficient, values, own) in copies.items():
        _checked(freq, values, what=f"copy {name}")
    cross = [(coefficient, values) for coefficient, values, own in copies.values() if not own]
    if not cross:
        raise BlockError("no copy into another node to set gm")
    gm = float(np.mean([at(freq, values, LOW_HZ).real / coefficient for coefficient, values in cross]))
    if not gm > 0:
        raise BlockError(f"copies read {gm:.4g} S, each of them must follow its coefficient's sign")
    errors = {name: at(freq, values, LOW_HZ).real / (coefficient * gm) - 1
              for name, (coefficient, values, own) in copies.items()}
    # one reversed copy among several still leaves gm positive
    against = sorted(name for name, error in errors.items() if not error > -1)
    if against:
        raise BlockError(f"copies {', '.join(against)} read against the sign of their coefficients")

    # unity-gain frequency, then the copies' lag there, twice over
    node = admittance
    for _ in range(2):
        unity = unity_gain_frequency(freq, node, gm)
        lag = -float(np.mean([phase_deg(at(freq, values, unity) / coefficient) for coefficient, values in cross]))
        pole = pole_of(unity, lag)
        node = admittance.copy()
        for name, (coefficient, values, own) in copies.items():
            if own:
                modelled = coefficient * (1 + errors[name]) * gm / (1 + 1j * freq / pole)
                node = node - values + modelled

    # the node's own excess phase counts in the integrator's pole
    loss = at(freq, node, LOW_HZ).real
    capacitive = at(freq, node, unity) - loss
    lag += phase_deg(capacitive) - 90
    pole = pole_of(unity, lag)
    dc_gain = gm / loss if loss != 0 else math.inf
    return ladder.Integrator(tau=1 / (2 * math.pi * unity), dc_gain=dc_gain, pole_hz=pole), gm, errors


def load(freq, impedance):
    """Output load from the output node's impedance: its resistance at 1 kHz, its capacitance at 2.1 MHz."""
    freq, (impedance,) = _checked(freq, impedance, what="output impedance")
    low = at(freq, impedance, LOW_HZ)
    if not low.real > 0:
        raise BlockError(f"output resistance {low.real:.4g} Ohm must be positive")
    capacitance = (1 / at(freq, impedance, LOAD_HZ)).imag / (2 * math.pi * LOAD_HZ)
    if capacitance < 0:
        raise BlockError(f"output capacitance {capacitance:.4g} F is negative")
    return ladder.Load(resistance=low.real, capacitance=capacitance)
