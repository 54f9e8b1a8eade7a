# Ladder model tests

import dataclasses
import json
import math

import numpy as np
import pytest

import measure
import model_bench
import runs

# model_bench puts the project root on the path, so the model package imports after it
from model import ladder  # noqa: E402

MeasureError = measure.MeasureError
ModelError = ladder.ModelError

# third-order Chebyshev with 1 dB ripple, as planned
F3DB_HZ = 2.099e6
EPSILON = math.sqrt(10 ** 0.1 - 1)
EDGE_HZ = F3DB_HZ / math.cosh(math.acosh(1 / EPSILON) / 3)
RIPPLE_TO_SPEC_EDGE_DB = 1.02
DC_TRANSIMPEDANCE = 6e3

# At DC the ladder is Rin parallel to Rout, so half the input current reaches the load,
# while a current at node 2 or at the output reaches it whole.
REFERRAL = {1: 1.0, 2: 2.0, 3: 1.0, "out": 2.0}


def elimination(freq, model):
    """Transimpedance of the three state equations, solved by eliminating I2s and I1."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    gain = {name: copy.gain for name, copy in model.copies.items()}
    own = {}
    for k, integrator in model.integrators.items():
        own[k] = (s * integrator.tau + 1 / integrator.dc_gain) * (1 + s / (2 * math.pi * integrator.pole_hz))
    first = own[1] - gain["xint1_loss"]
    middle = own[2]
    last = own[3] - gain["xk33"]
    back_to_1 = -(gain["xk21a"] + gain["xk21b"])
    back_to_2 = -gain["xk32"]
    forward_to_3 = gain["xk23a"] + gain["xk23b"]
    forward_to_2 = gain["xint1_half"]

    state_3 = forward_to_2 * forward_to_3 / (first * (middle * last + back_to_2 * forward_to_3)
                                            + back_to_1 * forward_to_2 * last)
    return model.load.impedance(s) * gain["xk3o"] * state_3


def gain_db(values):
    return 20 * np.log10(np.abs(values))


# ideal ladder

def test_ideal_ladder_is_the_planned_chebyshev():
    model = ladder.Ladder.ideal()
    figures = model.response(ladder.sweep())
    print(f"ideal ladder: {figures}")
    assert figures["f3db_hz"] == pytest.approx(F3DB_HZ, abs=1e3)
    assert figures["dc_transimpedance"] == pytest.approx(DC_TRANSIMPEDANCE, rel=1e-5)
    assert figures["ripple_db"] == pytest.approx(RIPPLE_TO_SPEC_EDGE_DB, abs=0.005)

    # ripple inside the ladder's own 1 dB band
    band = gain_db(model.transimpedance(np.linspace(1e3, EDGE_HZ, 20001)))
    print(f"1 dB edge {EDGE_HZ / 1e6:.4f} MHz, ripple {band.max() - band.min():.4f} dB")
    assert band.max() - band.min() == pytest.approx(1.0, abs=0.01)

    # the band edge of the specification lies just past the 1 dB edge
    assert EDGE_HZ < ladder.RIPPLE_HIGH_HZ < 1.002 * EDGE_HZ


@pytest.mark.parametrize("node", [1, 2, 3, "out"])
def test_ideal_referral_of_node_currents(node):
    model = ladder.Ladder.ideal()
    print(f"node {node} referred to the input: {model.referral(node):.6f}")
    assert model.referral(node) == pytest.approx(REFERRAL[node], rel=1e-5)


def test_solve_agrees_with_the_elimination():
    model = ladder.Ladder.ideal()
    for k, (dc_gain, pole_hz) in {1: (17.0, -16e9), 2: (-900.0, 260e6), 3: (140.0, 270e6)}.items():
        model.integrators[k].dc_gain = dc_gain
        model.integrators[k].pole_hz = pole_hz
    for index, name in enumerate(ladder.COPIES):
        model.copies[name].error = 0.01 * (index - 4)
    model.load = ladder.Load(12.8e3, 0.55e-12)

    freq = np.logspace(3, 8, 101)
    assert np.allclose(model.transimpedance(freq), elimination(freq, model), rtol=1e-9, atol=0)


# figure errors

@pytest.mark.parametrize("share", [0.8, 1.2])
def test_f3db_error_reads_the_magnitude(share):
    print(f"model at {share:g} of the transistors' -3 dB frequency")
    assert ladder.f3db_error_pct(share * 2.1e6, 2.1e6) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("model_hz, transistor_hz", [(0.0, 2.1e6), (2.1e6, 0.0), (-2.1e6, 2.1e6),
                                                     (2.1e6, -2.1e6), (math.nan, 2.1e6)])
def test_f3db_error_rejects_a_missing_frequency(model_hz, transistor_hz):
    with pytest.raises(ModelError):
        ladder.f3db_error_pct(model_hz, transistor_hz)


# known errors

@pytest.mark.parametrize("dc_gain", [100.0, -100.0])
def test_dc_gain_of_integrator_2(dc_gain):
    model = ladder.Ladder.ideal()
    model.integrators[2].dc_gain = dc_gain
    figures = model.response(ladder.sweep())

    # At DC, I3 = 2 I2s and I1 = I3, so 0.5 Iin = I3 (1 + 1/(2 A2)).
    expected = 12e3 / (2 + 1 / dc_gain)
    print(f"A2 {dc_gain:g}: {figures['dc_transimpedance']:.2f} Ohm, ripple {figures['ripple_db']:.4f} dB")
    assert figures["dc_transimpedance"] == pytest.approx(expected, rel=1e-6)

    freq = ladder.sweep()
    band = gain_db(elimination(freq[freq <= ladder.RIPPLE_HIGH_HZ], model))
    assert figures["ripple_db"] == pytest.approx(band.max() - band.min(), abs=1e-6)
    assert figures["ripple_db"] > RIPPLE_TO_SPEC_EDGE_DB + 0.05


@pytest.mark.parametrize("error", [0.05, -0.05])
def test_copy_error_into_integrator_1_moves_the_dc_gain(error):
    model = ladder.Ladder.ideal()
    model.copies["xk21a"].error = error
    model.copies["xk21b"].error = error

    # At DC, I3 = 2 I2s and I1 = I3, so Iin = I3 + 2 (1 + error) I2s = (2 + error) I3.
    expected = 12e3 / (2 + error)
    found = model.response(ladder.sweep())["dc_transimpedance"]
    print(f"copies into integrator 1 off by {error:+.0%}: {found:.2f} Ohm")
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("source, node", [
    (1, 1), (2, 2), (3, 3),
    ("xint1_loss", 1), ("xk21a", 1), ("xint1_half", 2), ("xk32", 2), ("xk23b", 3), ("xk33", 3), ("xk3o", "out"),
])
def test_offsets_refer_to_the_input_by_node(source, node):
    model = ladder.Ladder.ideal()
    if source in model.integrators:
        model.integrators[source].offset = 100e-9
    else:
        model.copies[source].offset = 100e-9
    print(f"100 nA from {source} into node {node}: {model.offset_input() * 1e9:.4f} nA at the input")
    assert model.offset_input() == pytest.approx(REFERRAL[node] * 100e-9, rel=1e-5)


@pytest.mark.parametrize("node", [1, 2, 3, "out"])
def test_node_noise_refers_by_the_square(node):
    model = ladder.Ladder.ideal()
    model.noise = {node: np.array([4e-24])}
    referred = model.noise_output([1e3])[0] / abs(model.transimpedance([1e3])[0]) ** 2
    assert referred == pytest.approx(REFERRAL[node] ** 2 * 4e-24, rel=1e-5)


def test_output_capacitance_moves_the_attenuation():
    model = ladder.Ladder.ideal()
    model.load.capacitance = 1e-12
    attenuation = model.response(ladder.sweep())["atten_10m_db"]

    # the ladder's own attenuation, and the load's pole on top
    ideal = ladder.Ladder.ideal()
    plain = 20 * math.log10(abs(elimination([1e3], ideal)[0] / elimination([10e6], ideal)[0]))
    expected = plain + 10 * math.log10(1 + (2 * math.pi * 10e6 * 12e3 * 1e-12) ** 2)
    print(f"1 pF load: attenuation {attenuation:.3f} dB, {plain:.3f} dB without it")
    assert attenuation == pytest.approx(expected, abs=1e-4)
