"""Baycif ladder model"""

import math
from dataclasses import dataclass, field

import numpy as np

# doubly terminated ladder, Rin = Rout = 1 kOhm, middle state scaled by one half
TAU = {1: 167.95e-9, 2: 82.48e-9, 3: 167.95e-9}
R_LOAD = 12e3

# nominal coefficients of the copies, source state to destination node
# Each copy inverts, so a copy wired straight is a minus sign and a crossed one a plus.
COPIES = {
    "xint1_loss": (1, 1, -1.0),
    "xint1_half": (1, 2, 0.5),
    "xk21a": (2, 1, -1.0),
    "xk21b": (2, 1, -1.0),
    "xk32": (3, 2, -0.5),
    "xk23a": (2, 3, 1.0),
    "xk23b": (2, 3, 1.0),
    "xk33": (3, 3, -1.0),
    "xk3o": (3, "out", 1.0),
}

NODES = (1, 2, 3)

# band edges of the specification
RIPPLE_LOW_HZ = 1e3
RIPPLE_HIGH_HZ = 1.92e6
ATTENUATION_HZ = 10e6


class ModelError(Exception):
    pass


@dataclass
class Integrator:
    """One integrator: s*tau*(1 + 1/(s*tau*dc_gain))*(1 + s/(2*pi*pole_hz)) * I = sum of inputs.

    tau is C/gm of its unit copy, dc_gain is gm/G with its own loss opened (either sign), and
    pole_hz its parasitic pole (negative for a lead). offset is the current its core injects
    into its own node at zero input, in A.
    """
    tau: float
    dc_gain: float = math.inf
    pole_hz: float = math.inf
    offset: float = 0.0


@dataclass
class Copy:
    """A copy of a state into a node: coefficient * (1 + error) * I_source, plus its offset in A."""
    source: int
    node: object
    coefficient: float
    error: float = 0.0
    offset: float = 0.0

    @property
    def gain(self):
        return self.coefficient * (1 + self.error)


@dataclass
class Load:
    """Output load: resistance in parallel with a capacitance, across outp and outn."""
    resistance: float = R_LOAD
    capacitance: float = 0.0

    def impedance(self, s):
        return self.resistance / (1 + s * self.resistance * self.capacitance)


@dataclass
class Ladder:
    """The three integrators, the copies between them and the load. noise maps a node (1, 2, 3 or
    "out") to its noise density in A^2/Hz over the frequencies given to noise_output."""
    integrators: dict
    copies: dict
    load: Load = field(default_factory=Load)
    noise: dict = field(default_factory=dict)

    @classmethod
    def ideal(cls):
        integrators = {k: Integrator(tau=TAU[k]) for k in NODES}
        copies = {name: Copy(source, node, coefficient) for name, (source, node, coefficient) in COPIES.items()}
        return cls(integrators, copies, Load())

    @classmethod
    def from_record(cls, record):
        """A ladder from the record that the model testbench writes (model_fit.json)."""
        try:
            integrators = {k: Integrator(**{name: float(record["integrators"][str(k)][name])
                                            for name in ("tau", "dc_gain", "pole_hz", "offset")}) for k in NODES}
            copies = {}
            for name, entry in record["copies"].items():
                node = entry["node"] if entry["node"] == "out" else int(entry["node"])
                copies[name] = Copy(int(entry["source"]), node, float(entry["coefficient"]),
                                    float(entry["error"]), float(entry["offset"]))
            load = Load(float(record["load"]["resistance"]), float(record["load"]["capacitance"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"record has no usable ladder ({error!r})") from None
        model = cls(integrators, copies, load)
        model.check()
        return model

    def check(self):
        for k in NODES:
            if k not in self.integrators:
                raise ModelError(f"integrator {k} missing")
            integrator = self.integrators[k]
            for name in ("tau", "dc_gain", "pole_hz", "offset"):
                value = getattr(integrator, name)
                if math.isnan(value):
                    raise ModelError(f"integrator {k}: {name} is not a number")
            if not integrator.tau > 0 or math.isinf(integrator.tau):
                raise ModelError(f"integrator {k}: tau {integrator.tau} s must be positive")
            if integrator.dc_gain == 0 or integrator.pole_hz == 0:
                raise ModelError(f"integrator {k}: zero DC gain or parasitic pole")
        if set(self.copies) != set(COPIES):
            raise ModelError(f"copies {sorted(self.copies)} differ from the ladder's {sorted(COPIES)}")
        for name, copy in self.copies.items():
            if not all(math.isfinite(value) for value in (copy.coefficient, copy.error, copy.offset)):
                raise ModelError(f"copy {name}: a figure is not finite")
        if not self.load.resistance > 0 or not self.load.capacitance >= 0:
            raise ModelError("output load must have a positive resistance and no negative capacitance")

    # state equations

    def node_factor(self, k, s):
        """Left side of integrator k's state equation over its state current."""
        integrator = self.integrators[k]
        factor = s * integrator.tau + 1 / integrator.dc_gain
        return factor * (1 + s / (2 * math.pi * integrator.pole_hz))

    def solve(self, s, injected):
        """States I1, I2s, I3 and the output voltage for currents injected at the nodes.

        injected maps a node (1, 2, 3 or "out") to a current, or to an array over s.
        """
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        matrix = np.zeros((len(s), 3, 3), dtype=complex)
        right = np.zeros((len(s), 3), dtype=complex)
        for row, k in enumerate(NODES):
            matrix[:, row, row] += self.node_factor(k, s)
            right[:, row] += np.broadcast_to(injected.get(k, 0), s.shape)
        for copy in self.copies.values():
            if copy.node in NODES:
                matrix[:, NODES.index(copy.node), NODES.index(copy.source)] -= copy.gain
        states = np.linalg.solve(matrix, right[..., None])[..., 0]
        output_current = np.broadcast_to(injected.get("out", 0), s.shape).astype(complex)
        for copy in self.copies.values():
            if copy.node == "out":
                output_current = output_current + copy.gain * states[:, NODES.index(copy.source)]
        return states, self.load.impedance(s) * output_current

    def transimpedance(self, freq):
        """Output voltage per unit input current into integrator 1."""
        return self.solve(2j * math.pi * np.asarray(freq, dtype=float), {1: 1.0})[1]

    def injection(self, freq, node):
        """Output voltage per unit current injected at a node."""
        return self.solve(2j * math.pi * np.asarray(freq, dtype=float), {node: 1.0})[1]

    def referral(self, node, freq=RIPPLE_LOW_HZ):
        """Magnitude of a node's current referred to the input, at a low frequency."""
        return float(abs(self.injection([freq], node)[0] / self.transimpedance([freq])[0]))

    # figures

    def response(self, freq):
        return figures(freq, self.transimpedance(freq))

    def offset_output(self):
        """DC output voltage from the offsets of the cores and copies."""
        injected = {k: self.integrators[k].offset for k in NODES}
        injected["out"] = 0.0
        for copy in self.copies.values():
            injected[copy.node] = injected.get(copy.node, 0.0) + copy.offset
        return float(self.solve([0.0], injected)[1][0].real)

    def offset_input(self):
        """Offset referred to the input through the signed transimpedance at 1 kHz, in A."""
        return self.offset_output() / float(self.transimpedance([RIPPLE_LOW_HZ])[0].real)

    def noise_output(self, freq):
        """Output noise density in V^2/Hz from each node's density, the nodes uncorrelated."""
        freq = np.asarray(freq, dtype=float)
        total = np.zeros(len(freq))
        for node, density in self.noise.items():
            density = np.asarray(density, dtype=float)
            if density.shape != freq.shape:
                raise ModelError(f"noise of node {node}: {density.shape} points against {freq.shape}")
            if np.any(density < 0) or not np.all(np.isfinite(density)):
                raise ModelError(f"noise of node {node}: negative or not finite")
            total += density * np.abs(self.injection(freq, node)) ** 2
        return total


def sweep():
    """Frequency grid of the model's figures, with the band edges on it."""
    grid = np.logspace(3, 8, 2001)
    return np.unique(np.concatenate([grid, [RIPPLE_HIGH_HZ, ATTENUATION_HZ]]))


def figures(freq, transimpedance):
    """-3 dB frequency, ripple and 10 MHz attenuation of a response, as the tune bench reads them."""
    freq = np.asarray(freq, dtype=float)
    gain = 20 * np.log10(np.abs(np.asarray(transimpedance)))
    if freq[0] > RIPPLE_LOW_HZ * 1.001 or freq[-1] < ATTENUATION_HZ:
        raise ModelError(f"response from {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover 1 kHz to 10 MHz")
    if not np.all(np.isfinite(gain)):
        raise ModelError("response has a zero or a value that is not finite")
    drop = gain - gain[0] + 3
    below = np.nonzero((drop[:-1] > 0) & (drop[1:] <= 0))[0]
    if len(below) == 0:
        raise ModelError("no -3 dB point")
    index = below[0]
    share = drop[index] / (drop[index] - drop[index + 1])
    f3db = math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
    # the band edge falls between points of a sweep, so it is read between them
    band = gain[(freq >= RIPPLE_LOW_HZ * 0.999) & (freq <= RIPPLE_HIGH_HZ)]
    band = np.append(band, np.interp(RIPPLE_HIGH_HZ, freq, gain))
    ripple = float(band.max() - band.min())
    attenuation = float(gain[0] - np.interp(ATTENUATION_HZ, freq, gain))
    return {"f3db_hz": f3db, "ripple_db": ripple, "atten_10m_db": attenuation,
            "dc_transimpedance": float(abs(np.asarray(transimpedance)[0]))}


def f3db_error_pct(model_hz, transistor_hz):
    """Magnitude of the percentage difference of two -3 dB frequencies."""
    if not (model_hz > 0 and transistor_hz > 0):
        raise ModelError(f"-3 dB frequencies {model_hz:.4g} and {transistor_hz:.4g} Hz must be positive")
    return 100 * abs(model_hz / transistor_hz - 1)
