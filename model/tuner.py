"""Baycif tuner model"""

import math
import re
from dataclasses import dataclass, field

from model import ladder

# reference clock and clkgen's phase cycle (ph1, dead, ph2, dead), one clock period each
CLOCK_HZ = 19.2e6
PHASE_STATES = 4
SWITCH_HZ = CLOCK_HZ / PHASE_STATES
PHASE_S = 1 / CLOCK_HZ
CYCLE_S = PHASE_STATES * PHASE_S

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TunerError(ladder.ModelError):
    pass


def _positive(what, *values):
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TunerError(f"{what} must be a positive number, not {value!r}")


def _finite(what, *values):
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise TunerError(f"{what} must be a finite number, not {value!r}")


# kit's MIM capacitor

@dataclass
class Mim:
    """Capacitance per area in F/um2 and the growth of each plate edge in um, as the kit models them."""
    density: float
    edge: float

    def capacitance(self, width, length):
        _positive("MIM width and length", width, length)
        return self.density * (width + self.edge) * (length + self.edge)


def kit_mim(text, corner_factor=1.0):
    """MIM terms of one of the kit's parameters_cap_*.spice files, at its corner.

    The Monte Carlo part after each brace is left out, because it only counts when the kit's
    process switch is on, which no corner of the project sets.
    """
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\s*\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                          text, re.M | re.I)
        if match is None:
            raise TunerError(f"kit parameters give no {name} of the form {{A+corner_factor*B}}")
        values[name] = float(match.group(1)) + corner_factor * float(match.group(2))

    # density in F/um2 and edge in m in the kit
    mim = Mim(values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6)
    if not 0 < mim.density < 1e-13 or not -1 < mim.edge < 1:
        raise TunerError(f"kit MIM terms {mim} lie outside any plausible range")
    return mim


# SPICE instances

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self, nodes=None):
        words = [self.name, *(nodes or self.nodes), self.model]
        words += [f"{key}={value:.10g}" for key, value in self.params.items()]
        return " ".join(word for word in words if word)


def _joined(text):
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TunerError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text, cell=None):
    """Element lines of one subcircuit of SPICE text, or of its top level when cell is None.

    A subcircuit defined twice is read from its first definition, as ngspice keeps it.
    """
    found = []
    current = None
    seen = done = False
    for line in _joined(text):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise TunerError(f"'{line}': nested or unnamed .subckt")
            current = words[1]
            seen = seen or current == cell
            continue
        if keyword == ".ends":
            if current is None:
                raise TunerError(".ends outside a subcircuit")
            done = done or (cell is not None and current == cell)
            current = None
            continue
        if keyword.startswith(".") or current != cell or done:
            continue

        plain = [word for word in words if "=" not in word]
        params = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    params[key] = float(value)
                except ValueError:
                    raise TunerError(f"'{line}': {key}={value} is not a plain number") from None
        if plain[0][0] == "x":
            if len(plain) < 3:
                raise TunerError(f"'{line}' has no nodes")
            found.append(Instance(plain[0], plain[1:-1], plain[-1], params))
        else:
            found.append(Instance(plain[0], plain[1:3], "", params))
    if current is not None:
        raise TunerError(f".subckt {current} has no .ends")
    if cell is not None and not seen:
        raise TunerError(f"no .subckt {cell}")
    return found


def mim_capacitance(elements, net, mim):
    """Capacitance of the MIM units whose first plate is on net, from the kit's terms."""
    units = [element for element in elements if element.model == MIM_MODEL and element.nodes[0] == net]
    if not units:
        raise TunerError(f"no MIM capacitor on {net}")
    total = 0.0
    for unit in units:
        # the project never multiplies an instance, so a multiplier is read as a mistake
        if set(unit.params) != {"w", "l"}:
            raise TunerError(f"{unit.name}: parameters {sorted(unit.params)}, only w and l are read")
        total += mim.capacitance(unit.params["w"], unit.params["l"])
    return total


def _one(devices, what):
    devices = list(devices)
    if len(devices) != 1:
        raise TunerError(f"{len(devices)} devices found for {what}, one expected")
    return devices[0]


def branch(elements, gate, drain, supply="vdd"):
    """Pair device, triode device and PMOS source of the branch whose pair has its gate and drain on these nets."""
    mos = [element for element in elements if "fet" in element.model]
    pair = _one((d for d in mos if "nfet" in d.model and d.nodes[:2] == [drain, gate]), f"the pair on {gate}")
    triode = _one((d for d in mos if "nfet" in d.model and d.nodes[0] == pair.nodes[2]),
                  f"the triode device under {pair.name}")
    source = _one((d for d in mos if "pfet" in d.model and d.nodes[0] == drain and d.nodes[2] == supply),
                  f"the source of {drain}")
    return pair, triode, source


def width_ratio(unit, master):
    """Width of the unit copy's devices over the master's, each branch given as (pair, triode, source)."""
    ratios = []
    for unit_device, master_device in zip(unit, master):
        if unit_device.params.get("l") != master_device.params.get("l"):
            raise TunerError(f"{unit_device.name} and {master_device.name} differ in length")
        ratios.append(unit_device.params["w"] / master_device.params["w"])
    if max(ratios) - min(ratios) > 1e-9 * max(ratios):
        raise TunerError(f"the master is no scaled copy: width ratios {ratios}")
    return ratios[0]


# ideal lock

def master_gm(switched, switch_hz=SWITCH_HZ):
    """The loop settles where the master's gm*dV per side equals the switched capacitor's C_s*dV*f_sw."""
    _positive("C_s and f_sw", switched, switch_hz)
    return switched * switch_hz


def sawtooth_ratio(switched, summing, phase=PHASE_S, cycle=CYCLE_S):
    """Resistor that draws what the switched capacitor draws, in units of 1/(C_s*f_sw).

    The loop amplifier integrates, so it holds the cycle average of each summing node at vcm, while
    the charge balance is set at the end of ph2. Take one side with C_s (switched) charged to dV
    above vcm and the summing node of capacitance C_p (summing). ph2 shares the charge of the two,
    and the master's current I ramps them down together at I/(C_s + C_p) for the phase's share
    d = phase/cycle of the cycle T. C_s then leaves at V2 and the summing node ramps on alone at
    I/C_p for (1 - d)*T. The charge per cycle is I*T = C_s*(dV - V2), and the cycle average lies
    below V2 by

        I*T*((1 - d)**2/(2*C_p) - d**2/(2*(C_s + C_p))) = k*(dV - V2)

    with k = C_s*((1 - d)**2/(2*C_p) - d**2/(2*(C_s + C_p))). An average of vcm puts V2 at
    k*dV/(1 + k) above vcm, so I = C_s*f_sw*dV/(1 + k), and the ratio is 1 + k.
    """
    _positive("C_s, the summing node's capacitance, the phase and the cycle", switched, summing, phase, cycle)
    if not phase < cycle:
        raise TunerError(f"phase of {phase:.4g} s fills the whole cycle of {cycle:.4g} s")
    share = phase / cycle
    return 1 + switched * ((1 - share) ** 2 / (2 * summing) - share ** 2 / (2 * (switched + summing)))


def locked_gm(switched, summing):
    """gm at which the master settles, with the summing nodes' cycle average at vcm."""
    return master_gm(switched) / sawtooth_ratio(switched, summing)


def unity_gain_hz(switched, ratio, integrating, switch_hz=SWITCH_HZ):
    """f_u of an integrator on its capacitance, whose unit copy is ratio times the master."""
    _positive("width ratio and integrating capacitance", ratio, integrating)
    return ratio * master_gm(switched, switch_hz) / (2 * math.pi * integrating)


def ladder_cutoff(unity_2):
    """-3 dB frequency of the ideal ladder whose integrator 2 runs at unity_2, the others in proportion."""
    _positive("f_u2", unity_2)
    model = ladder.Ladder.ideal()
    scale = 1 / (2 * math.pi * ladder.TAU[2] * unity_2)
    for integrator in model.integrators.values():
        integrator.tau *= scale
    return model.response(ladder.sweep())["f3db_hz"]


def ideal_cutoff(switched, ratio, integrating, switch_hz=SWITCH_HZ):
    """Cutoff of the ideal lock, from C_s, f_sw, the width ratio and integrator 2's MIM capacitance."""
    return ladder_cutoff(unity_gain_hz(switched, ratio, integrating, switch_hz))


# error terms, each a factor on the cutoff

def master_offset_term(offset, gm, dv):
    """The master's output offset current, in the direction of its signal, over its signal gm*dV."""
    _finite("master offset", offset)
    _positive("gm and dV", gm, dv)
    return 1 - offset / (gm * dv)


def amplifier_offset_term(offset, dv):
    """The loop amplifier's differential input offset, half of it on each summing node, over dV."""
    _finite("amplifier offset", offset)
    _positive("dV", dv)
    return 1 - offset / 2 / dv


def charge_term(error):
    """Charge moved per cycle against C_s*dV, as its relative error."""
    _finite("charge error", error)
    if not error > -1:
        raise TunerError(f"charge error {error} leaves no charge")
    return 1 + error


def sawtooth_term(ratio):
    """The summing nodes' sawtooth, as the resistor ratio of the switched capacitor."""
    _positive("sawtooth ratio", ratio)
    return 1 / ratio


def non_mim_term(share):
    """Share of the integrating capacitance that is not MIM, which C_s does not track."""
    _finite("non-MIM share", share)
    if not 0 <= share < 1:
        raise TunerError(f"non-MIM share {share} lies outside 0 to 1")
    return 1 - share


def steering_term(at_vcm, past_switches):
    """The master's gm over +-dV with its drains at vcm, over its gm with its drains where the steering
    switches' drop leaves them, which its output conductance turns into a loss."""
    _positive("gm at vcm and past the switches", at_vcm, past_switches)
    return at_vcm / past_switches


def large_signal_term(small, large):
    """Small-signal gm of the copies over the large-signal gm over +-dV that the loop locks."""
    _positive("small-signal and large-signal gm", small, large)
    return small / large


def copy_ratio_term(measured, ratio):
    """The unit copy's gm over the master's, against the width ratio."""
    _positive("measured and width ratio", measured, ratio)
    return measured / ratio


def ladder_term(filter_hz, ladder_hz):
    """The filter's cutoff over the ideal ladder's at the same f_u2."""
    _positive("filter and ladder cutoffs", filter_hz, ladder_hz)
    return filter_hz / ladder_hz


def predicted_cutoff(ideal, terms):
    """Auto-mode cutoff, the ideal lock times every error term."""
    _positive("ideal cutoff", ideal)
    if not terms:
        raise TunerError("no error terms")
    product = 1.0
    for name, factor in terms.items():
        _positive(f"term {name}", factor)
        product *= factor
    return ideal * product


def dominant(terms):
    """Name of the term farthest from one, the largest error of the cutoff."""
    if not terms:
        raise TunerError("no error terms")
    for name, factor in terms.items():
        _positive(f"term {name}", factor)
    return max(terms, key=lambda name: abs(terms[name] - 1))


def error_pct(factor):
    return 100 * (factor - 1)
