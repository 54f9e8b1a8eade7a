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

# third-order Chebyshev, 1 dB ripple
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
    factor = {k: (s * integrator.tau + 1 / integrator.dc_gain) * (1 + s / (2 * math.pi * integrator.pole_hz))
              for k, integrator in model.integrators.items()}
    first = factor[1] - gain["xint1_loss"]
    middle = factor[2]
    last = factor[3] - gain["xk33"]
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
    expected = ladder.R_LOAD / (2 + 1 / dc_gain)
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
    expected = ladder.R_LOAD / (2 + error)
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
    expected = plain + 10 * math.log10(1 + (2 * math.pi * 10e6 * ladder.R_LOAD * 1e-12) ** 2)
    print(f"1 pF load: attenuation {attenuation:.3f} dB, {plain:.3f} dB without it")
    assert attenuation == pytest.approx(expected, abs=1e-4)


# bench reader

BLOCK_FREQ = np.logspace(3, 8, 251)
RESPONSE_FREQ = np.logspace(3, 8, 501)
NOISE_FREQ = 1e3 * 10 ** (np.arange(168) / 50)
GM = {1: 94.2e-6, 2: 93.9e-6, 3: 94.1e-6}
NODE_CM = 0.85
OUTPUT_CM = 0.9
PROBE_BIAS = 1.02e-7

# The drain of a loss copy loads its own node, and the fit books its conductance into the
# copy's gain and its capacitance into the node.
DRAIN_G = 0.4e-6
DRAIN_C = 0.2e-12

PROBED = {name: (source, node, coefficient, *(f"vk_{name}_{net}" for net in model_bench.NODES[node]))
          for name, (source, node, coefficient) in ladder.COPIES.items()}


def known_ladder():
    """A ladder off the plan everywhere, with the cross copies of each state at zero mean error."""
    model = ladder.Ladder.ideal()
    for k, (scale, dc_gain, pole_hz, offset) in {1: (1.01, 17.0, -16e9, 40e-9), 2: (1.007, -900.0, 260e6, -25e-9),
                                                 3: (0.98, 140.0, 270e6, 15e-9)}.items():
        model.integrators[k] = ladder.Integrator(ladder.TAU[k] * scale, dc_gain, pole_hz, offset)
    for name, (error, offset) in {"xint1_loss": (0.006, 0.0), "xint1_half": (0.0, 5e-9), "xk21a": (0.004, 20e-9),
                                  "xk21b": (-0.004, 0.0), "xk32": (0.003, -10e-9), "xk23a": (-0.002, 0.0),
                                  "xk23b": (0.002, -12e-9), "xk33": (-0.005, 8e-9), "xk3o": (-0.003, 30e-9)}.items():
        model.copies[name].error = error
        model.copies[name].offset = offset
    model.load = ladder.Load(12.8e3, 0.55e-12)
    model.noise = {1: (9e-12) ** 2 * (1 + 3e3 / NOISE_FREQ), 2: np.full(len(NOISE_FREQ), (5e-12) ** 2),
                   3: np.full(len(NOISE_FREQ), (6e-12) ** 2), "out": np.full(len(NOISE_FREQ), (1.5e-12) ** 2)}
    return model


def pair(differential, common=0.0):
    return differential + common, -differential + common


def node_columns(voltages, zero, levels=(0.0, 0.0)):
    """v(p) and v(n) of every node from its half voltage (the output's whole difference) and the common modes."""
    columns = {}
    for node, (positive, negative) in model_bench.NODES.items():
        value = voltages.get(node, zero)
        if node == "out":
            columns[f"v({positive})"], columns[f"v({negative})"] = pair(value / 2, levels[1])
        else:
            columns[f"v({positive})"], columns[f"v({negative})"] = pair(value, levels[0])
    return columns


def probe_columns(delivered, zero, bias=0.0):
    """Probe currents of every copy, from the differential current it delivers into its node."""
    columns = {}
    for name, (*_, positive, negative) in PROBED.items():
        current = delivered.get(name, zero)
        # each copy also carries some common-mode current, which the bench must drop
        columns[f"i({positive})"], columns[f"i({negative})"] = pair(current, 0.05 * current + bias)
    return columns


def block_run(model, k, hold=0.0):
    """Node k driven with a unit differential current and every other node held."""
    integrator = model.integrators[k]
    s = 2j * math.pi * BLOCK_FREQ
    gm = GM[k]
    lag = 1 / (1 + s / (2 * math.pi * integrator.pole_hz))
    own = [name for name, copy in model.copies.items() if copy.source == k and copy.node == k]
    passive = s * (gm * integrator.tau - len(own) * DRAIN_C + hold) + gm / integrator.dc_gain

    # transconductance of every copy of the node, a loss copy's drain included
    transfer = {}
    for name, copy in model.copies.items():
        if copy.source == k:
            transfer[name] = copy.gain * gm * lag
            if copy.node == k:
                transfer[name] = transfer[name] + DRAIN_G * lag - (DRAIN_G + s * DRAIN_C)

    voltage = 1 / (passive - sum(transfer[name] for name in own))
    return voltage, {name: value * voltage for name, value in transfer.items()}


def write_block(directory, model, k, hold=0.0, voltage_scale=1.0):
    voltage, delivered = block_run(model, k, hold)
    zero = np.zeros(len(BLOCK_FREQ), dtype=complex)
    columns = node_columns({k: voltage_scale * voltage}, zero)
    columns.update(probe_columns(delivered, zero))
    runs.write_wrdata(directory / f"model_block{model_bench.RUN[k]}.txt", "frequency", BLOCK_FREQ, columns)


def write_load(directory, model):
    impedance = model.load.impedance(2j * math.pi * BLOCK_FREQ)
    zero = np.zeros(len(BLOCK_FREQ), dtype=complex)
    columns = node_columns({"out": impedance}, zero)
    columns.update(probe_columns({}, zero))
    runs.write_wrdata(directory / "model_blocko.txt", "frequency", BLOCK_FREQ, columns)


def write_offsets(directory, model):
    """Operating point with each servo sinking SERVO_S times its node's whole difference."""
    servo = model_bench.SERVO_S
    matrix = np.zeros((3, 3))
    injected = np.zeros(3)
    for k in ladder.NODES:
        matrix[k - 1, k - 1] += GM[k] / model.integrators[k].dc_gain + 2 * servo
        injected[k - 1] += model.integrators[k].offset
    for copy in model.copies.values():
        if copy.node in ladder.NODES:
            matrix[copy.node - 1, copy.source - 1] -= copy.gain * GM[copy.source]
            injected[copy.node - 1] += copy.offset
    voltage = dict(zip(ladder.NODES, np.linalg.solve(matrix, injected)))

    delivered = {name: copy.gain * GM[copy.source] * voltage[copy.source] + copy.offset
                 for name, copy in model.copies.items()}
    voltage["out"] = model.load.resistance * delivered["xk3o"]
    voltage = {node: np.array([value]) for node, value in voltage.items()}
    delivered = {name: np.array([value]) for name, value in delivered.items()}
    columns = node_columns(voltage, np.zeros(1), levels=(NODE_CM, OUTPUT_CM))
    columns.update(probe_columns(delivered, np.zeros(1), bias=PROBE_BIAS))
    runs.write_wrdata(directory / "model_offsets.txt", "xbias.core_n", np.array([1.0686]), columns)


def write_node_noise(directory, model, freq=NOISE_FREQ):
    for node, density in model.noise.items():
        current = np.sqrt(density)
        runs.write_wrdata(directory / f"model_noise{model_bench.RUN[node]}.txt", "frequency", freq,
                          {"inoise_spectrum": 1.001 * current, "onoise_spectrum": current})


def write_filter(directory, model, noise_scale=1.0):
    """Response, operating point and output noise of the transistor filter, made from a ladder."""
    response = model.transimpedance(RESPONSE_FREQ)
    positive, negative = pair(response / 2, 0.01 * response)
    runs.write_wrdata(directory / "model_response.txt", "frequency", RESPONSE_FREQ,
                      {"v(outp)": positive, "v(outn)": negative})

    positive, negative = pair(np.array([model.offset_output() / 2]), OUTPUT_CM)
    runs.write_wrdata(directory / "model_filter_op.txt", "outp", positive, {"v(outp)": positive, "v(outn)": negative})

    density = noise_scale * np.sqrt(model.noise_output(NOISE_FREQ))
    runs.write_wrdata(directory / "model_filter_noise.txt", "frequency", NOISE_FREQ, {"onoise_spectrum": density})


def write_run(directory, model, transistors=None, noise_scale=1.0):
    for k in ladder.NODES:
        write_block(directory, model, k)
    write_load(directory, model)
    write_offsets(directory, model)
    write_node_noise(directory, model)
    write_filter(directory, transistors or model, noise_scale)


def run_report(directory):
    return runs.output(lambda folder: model_bench.report(folder, PROBED), directory)


def slower(model, scale):
    """The same ladder with every time constant scaled, so its response is H(scale f)."""
    model = dataclasses.replace(model)
    model.integrators = {k: dataclasses.replace(integrator, tau=integrator.tau * scale,
                                                pole_hz=integrator.pole_hz / scale)
                         for k, integrator in model.integrators.items()}
    model.load = ladder.Load(model.load.resistance, model.load.capacitance * scale)
    return model


def test_round_trip_reads_back_the_ladder(tmp_path):
    known = known_ladder()
    write_run(tmp_path, known)
    values, text = run_report(tmp_path)
    print(text)

    # The transistor response has 100 points a decade, which limits how well its figures read.
    assert values["f3db_err_pct"] < 0.03
    assert values["ripple_err_db"] < 0.01
    assert values["noise_err_pct"] < 0.001
    assert values["ios_err_na"] < 1e-3
    assert values["f3db_mhz"] == pytest.approx(known.response(ladder.sweep())["f3db_hz"] / 1e6, rel=1e-5)

    # fitted ladder
    record = json.loads((tmp_path / "model_fit.json").read_text())
    for k, integrator in known.integrators.items():
        fitted = record["integrators"][str(k)]
        assert fitted["gm"] == pytest.approx(GM[k], rel=1e-6)
        assert fitted["tau"] == pytest.approx(integrator.tau, rel=1e-4)
        assert fitted["dc_gain"] == pytest.approx(integrator.dc_gain, rel=1e-4)
        assert fitted["pole_hz"] == pytest.approx(integrator.pole_hz, rel=1e-3)
        assert fitted["offset"] == pytest.approx(integrator.offset, abs=1e-12)
    for name, copy in known.copies.items():
        fitted = record["copies"][name]
        assert fitted["error"] == pytest.approx(copy.error, abs=1e-6)
        assert fitted["offset"] == pytest.approx(copy.offset, abs=1e-12)
    assert record["load"]["resistance"] == pytest.approx(known.load.resistance, rel=1e-5)
    assert record["load"]["capacitance"] == pytest.approx(known.load.capacitance, rel=1e-4)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_round_trip_f3db_error_of_either_sign(tmp_path, scale):
    print(f"transistor filter with every time constant scaled by {scale:g}")
    known = known_ladder()
    write_run(tmp_path, known, transistors=slower(known, scale))
    assert run_report(tmp_path)[0]["f3db_err_pct"] == pytest.approx(100 * abs(scale - 1), abs=0.03)


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_round_trip_noise_error_of_either_sign(tmp_path, scale):
    print(f"transistor noise scaled by {scale:g}")
    write_run(tmp_path, known_ladder(), noise_scale=scale)
    assert run_report(tmp_path)[0]["noise_err_pct"] == pytest.approx(100 * abs(1 / scale - 1), abs=1e-3)


@pytest.mark.parametrize("shift", [50e-9, -50e-9])
def test_round_trip_offset_error_of_either_sign(tmp_path, shift):
    print(f"transistor filter with {shift * 1e9:+.0f} nA more offset in integrator 1")
    known = known_ladder()
    transistors = dataclasses.replace(known)
    transistors.integrators = dict(known.integrators)
    transistors.integrators[1] = dataclasses.replace(known.integrators[1], offset=known.integrators[1].offset + shift)
    write_run(tmp_path, known, transistors=transistors)
    assert run_report(tmp_path)[0]["ios_err_na"] == pytest.approx(50.0, abs=0.01)


# garbled block results

def edit_columns(path, edit):
    """Rewrite a wrdata file through edit(header, rows), each a list of fields."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header, rows = edit(lines[0], lines[1:])
    path.write_text("\n".join(" ".join(fields) for fields in [header, *rows]) + "\n")


def drop_column(path, name):
    def edit(header, rows):
        keep = [index for index, field in enumerate(header) if field != name]
        return [header[index] for index in keep], [[row[index] for index in keep] for row in rows]
    edit_columns(path, edit)


def swap_probes(path, *names):
    """Read the probes of the named copies the wrong way round."""
    def edit(header, rows):
        swapped = {}
        for name in names:
            *_, positive, negative = PROBED[name]
            swapped.update({f"i({positive})": f"i({negative})", f"i({negative})": f"i({positive})"})
        return [swapped.get(field, field) for field in header], rows
    edit_columns(path, edit)


def put_nan(path, name):
    def edit(header, rows):
        rows[40][header.index(name)] = "nan"
        return header, rows
    edit_columns(path, edit)


def write_noise_file(directory, node, freq):
    current = np.full(len(freq), 5e-12)
    runs.write_wrdata(directory / f"model_noise{model_bench.RUN[node]}.txt", "frequency", freq,
                      {"inoise_spectrum": current, "onoise_spectrum": current})


GARBLES = {
    "missing block file": lambda folder: (folder / "model_block2.txt").unlink(),
    "NaN in a block file": lambda folder: put_nan(folder / "model_block3.txt", "v(a3p)"),
    "probe column missing": lambda folder: drop_column(folder / "model_block3.txt", "i(vk_xk32_a2n)"),
    "node voltage column missing": lambda folder: drop_column(folder / "model_block2.txt", "v(a2n)"),
    "driven node not moving": lambda folder: write_block(folder, known_ladder(), 2, voltage_scale=0.0),
    "driven node left held": lambda folder: write_block(folder, known_ladder(), 3, hold=1e-3),
    "noise with fewer points": lambda folder: write_noise_file(folder, 3, NOISE_FREQ[:-10]),
    "noise at other frequencies": lambda folder: write_noise_file(folder, "out", NOISE_FREQ * 1.01),
    "every copy of integrator 2 reversed": lambda folder: swap_probes(folder / "model_block2.txt", "xk21a", "xk21b",
                                                                      "xk23a", "xk23b"),
    "half copy of integrator 1 reversed": lambda folder: swap_probes(folder / "model_block1.txt", "xint1_half"),
    "one unit copy into integrator 1 reversed": lambda folder: swap_probes(folder / "model_block2.txt", "xk21a"),
    "loss copy of integrator 3 reversed": lambda folder: swap_probes(folder / "model_block3.txt", "xk33"),
    "output copy reversed": lambda folder: swap_probes(folder / "model_block3.txt", "xk3o"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_block_results_fail(tmp_path, garble):
    print(f"block results with {garble}")
    write_run(tmp_path, known_ladder())
    GARBLES[garble](tmp_path)
    with pytest.raises((MeasureError, ModelError)):
        run_report(tmp_path)
