"""Baycif ladder model against the transistor filter"""

import dataclasses
import json
import math
import os
import sys

import numpy as np

import measure
import model_circuit
import netlist
import simulate

sys.path.insert(0, simulate.ROOT)
from model import blocks, ladder  # noqa: E402

DECK = "benches/model.sp"
FILTER = os.path.join(simulate.ROOT, "spice", "baycif.spice")
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 2.1e6
SERVO_S = 10e-3

# integrating and output nets of each ladder node
NODES = {1: ("inp", "inn"), 2: ("a2p", "a2n"), 3: ("a3p", "a3n"), "out": ("outp", "outn")}
RUN = {1: "1", 2: "2", 3: "3", "out": "o"}


def write_control(directory, vc=None):
    """The tuning search, or a fixed control voltage for the records."""
    with open(os.path.join(directory, "model_control.ctl"), "w") as handle:
        handle.write("* control voltage of the model testbench, written by benches/model_bench.py\n")
        if vc is None:
            handle.write(".include $ROOT/benches/tune.ctl\n")
        else:
            handle.write(f"alter vvc dc = {vc!r}\nsetplot const\nlet tuned_vc = {vc!r}\n")


def write_circuit(directory, netlist_path):
    """Ladder with probed copies in the run folder, and the save lists of the deck."""
    cells = netlist.read(netlist_path)
    ports = {name: cell.ports for name, cell in cells.items()}
    with open(FILTER) as handle:
        text, copies = model_circuit.write(handle.read(), ports)

    # the filter must be the ladder the model describes
    found = {name: (source, node, coefficient) for name, (source, node, coefficient, *_) in copies.items()}
    if found != ladder.COPIES:
        raise measure.MeasureError(f"copies of spice/baycif.spice {found} differ from the model's {ladder.COPIES}")

    with open(os.path.join(directory, "model_circuit.spice"), "w") as handle:
        handle.write(text)
    probes = " ".join(f"i({probe})" for *_, positive, negative in copies.values() for probe in (positive, negative))
    nodes = " ".join(f"v({net})" for pair in NODES.values() for net in pair)
    with open(os.path.join(directory, "model_vectors.ctl"), "w") as handle:
        handle.write("* vectors of the model's block runs, written by benches/model_bench.py\n")
        handle.write(f"set model_nodes = ( {nodes} )\n")
        handle.write(f"set model_probes = ( {probes} )\n")
    return copies


def read(directory, name):
    path = os.path.join(directory, name)
    return path, measure.read_wrdata(path)


def difference(columns, pair, path):
    return measure.column(columns, f"v({pair[0]})", path) - measure.column(columns, f"v({pair[1]})", path)


def node_voltage(columns, node, path):
    """Half-circuit voltage of an integrating node, so that gm and C read per half; the output's whole difference."""
    voltage = difference(columns, NODES[node], path)
    return voltage if node == "out" else voltage / 2


def delivered(columns, copy, path):
    """Differential current a copy delivers into its node, from its two probes."""
    *_, positive, negative = copy
    return (measure.column(columns, f"i({positive})", path) - measure.column(columns, f"i({negative})", path)) / 2


def ac_columns(directory, node):
    path, columns = read(directory, f"model_block{RUN[node]}.txt")
    freq = measure.column(columns, "frequency", path).real
    voltage = node_voltage(columns, node, path)
    if not np.iscomplexobj(voltage):
        raise measure.MeasureError(f"{path}: AC data expected")
    if np.any(voltage == 0):
        raise measure.MeasureError(f"{path}: node {node} does not move")
    return path, columns, freq, voltage


def fit_blocks(directory, copies):
    """Every integrator, copy and the load from the block runs."""
    integrators, gains, errors = {}, {}, {}
    for k in ladder.NODES:
        path, columns, freq, voltage = ac_columns(directory, k)
        own = {name: copy for name, copy in copies.items() if copy[0] == k}
        transconductance = {name: (copy[2], delivered(columns, copy, path) / voltage, copy[1] == k)
                            for name, copy in own.items()}
        # the unit drive and the integrator's own loss copy feed its node
        feed = 1 + sum(delivered(columns, copy, path) for copy in own.values() if copy[1] == k)
        integrators[k], gains[k], found = blocks.integrator(freq, feed / voltage, transconductance)
        errors.update(found)

    path, columns, freq, voltage = ac_columns(directory, "out")
    load = blocks.load(freq, voltage)
    ladder_copies = {name: ladder.Copy(copy[0], copy[1], copy[2], errors[name]) for name, copy in copies.items()}
    return ladder.Ladder(integrators, ladder_copies, load), gains


def fit_offsets(directory, model, copies, gains):
    """Offsets of every core and copy from the run with each integrating node held at zero difference."""
    path, columns = read(directory, "model_offsets.txt")
    voltage = {k: float(np.real(node_voltage(columns, k, path))[0]) for k in ladder.NODES}
    into = {k: 0.0 for k in ladder.NODES}
    for name, copy in copies.items():
        current = float(np.real(delivered(columns, copy, path))[0])
        source, node = copy[0], copy[1]
        copy_model = model.copies[name]
        copy_model.offset = current - copy_model.gain * gains[source] * voltage[source]
        if node in into:
            into[node] += current
    for k in ladder.NODES:
        integrator = model.integrators[k]
        admittance = gains[k] / integrator.dc_gain
        # each servo sinks SERVO_S times the whole difference, twice the half-circuit voltage
        integrator.offset = admittance * voltage[k] - into[k] + 2 * SERVO_S * voltage[k]


def read_noise(directory, name, column="onoise_spectrum"):
    path, columns = read(directory, name)
    freq = measure.column(columns, "frequency", path).real
    density = measure.column(columns, column, path)
    if np.iscomplexobj(density):
        raise measure.MeasureError(f"{path}: noise data expected")
    return freq, density


def fit_noise(directory, model):
    """Each node's noise density in A^2/Hz, with every node held."""
    freq = None
    for node in NODES:
        node_freq, density = read_noise(directory, f"model_noise{RUN[node]}.txt")
        if freq is None:
            freq = node_freq
        elif node_freq.shape != freq.shape or np.any(node_freq != freq):
            raise measure.MeasureError(f"noise of node {node} has other frequencies")
        model.noise[node] = density ** 2
    return freq


def transistor_figures(directory):
    """Figures of the transistor filter, and its input noise density."""
    path, columns = read(directory, "model_response.txt")
    freq = measure.column(columns, "frequency", path).real
    response = difference(columns, NODES["out"], path)
    if not np.iscomplexobj(response):
        raise measure.MeasureError(f"{path}: AC data expected")
    figures = ladder.figures(freq, response)
    gain = float(response[0].real)

    path, columns = read(directory, "model_filter_op.txt")
    figures["offset_a"] = float(np.real(difference(columns, NODES["out"], path))[0]) / gain
    freq, density = read_noise(directory, "model_filter_noise.txt")
    density = density / abs(response[0])
    figures["noise_a"] = measure.integrated_rms(freq, density, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    return figures, density


def model_figures(model, noise_freq):
    """Figures of the model, and its input noise density."""
    model.check()
    figures = model.response(ladder.sweep())
    figures["offset_a"] = model.offset_input()
    density = np.sqrt(model.noise_output(noise_freq)) / abs(model.transimpedance([NOISE_LOW_HZ])[0])
    figures["noise_a"] = measure.integrated_rms(noise_freq, density, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    return figures, density


def describe(model, gains):
    for k in ladder.NODES:
        integrator = model.integrators[k]
        print(f"model: integrator {k}, gm {gains[k] * 1e6:.4g} uS, f_u {1 / (2 * math.pi * integrator.tau) / 1e6:.5g} MHz, "
              f"DC gain {integrator.dc_gain:.4g}, parasitic pole {integrator.pole_hz / 1e6:.4g} MHz, "
              f"offset {integrator.offset * 1e9:.4g} nA", flush=True)
    for name, copy in model.copies.items():
        print(f"model: copy {name}, {copy.coefficient:+g} from {copy.source} into {copy.node}, "
              f"gain error {copy.error * 100:+.3f}%, offset {copy.offset * 1e9:.4g} nA", flush=True)
    print(f"model: load {model.load.resistance / 1e3:.5g} kOhm, {model.load.capacitance * 1e12:.4g} pF", flush=True)
    referred = ", ".join(f"{node} {model.referral(node):.3f}" for node in NODES)
    print(f"model: node currents referred to the input at 1 kHz: {referred}", flush=True)


def write_record(directory, model, gains, predicted, measured, noise):
    """Fitted ladder, both sets of figures and both noise spectra, for the records."""
    freq, model_density, transistor_density = noise
    record = {
        "integrators": {str(k): dict(dataclasses.asdict(model.integrators[k]), gm=gains[k]) for k in ladder.NODES},
        "copies": {name: dataclasses.asdict(copy) for name, copy in model.copies.items()},
        "load": dataclasses.asdict(model.load),
        "model": predicted,
        "transistors": measured,
        "noise": {"frequency": list(freq),
                  "model_input": list(model_density),
                  "transistor_input": list(transistor_density),
                  "nodes": {str(node): list(density) for node, density in model.noise.items()}},
    }
    with open(os.path.join(directory, "model_fit.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=float)


def report(directory, copies):
    model, gains = fit_blocks(directory, copies)
    fit_offsets(directory, model, copies, gains)
    noise_freq = fit_noise(directory, model)
    describe(model, gains)

    predicted, model_density = model_figures(model, noise_freq)
    measured, transistor_density = transistor_figures(directory)
    for name, unit, scale in (("f3db_hz", "MHz", 1e-6), ("ripple_db", "dB", 1), ("atten_10m_db", "dB", 1),
                              ("dc_transimpedance", "kOhm", 1e-3), ("noise_a", "nA rms", 1e9),
                              ("offset_a", "nA", 1e9)):
        print(f"model: {name} {predicted[name] * scale:.5g} {unit} from the model, "
              f"{measured[name] * scale:.5g} {unit} from the transistors", flush=True)

    write_record(directory, model, gains, predicted, measured, (noise_freq, model_density, transistor_density))
    measure.emit("f3db_err_pct", ladder.f3db_error_pct(predicted["f3db_hz"], measured["f3db_hz"]))
    measure.emit("f3db_mhz", predicted["f3db_hz"] / 1e6)
    measure.emit("ripple_db", predicted["ripple_db"])
    measure.emit("ripple_err_db", abs(predicted["ripple_db"] - measured["ripple_db"]))
    measure.emit("noise_na", predicted["noise_a"] * 1e9)
    measure.emit("noise_err_pct", 100 * abs(predicted["noise_a"] / measured["noise_a"] - 1))
    measure.emit("ios_na", predicted["offset_a"] * 1e9)
    measure.emit("ios_err_na", abs(predicted["offset_a"] - measured["offset_a"]) * 1e9)


def fixed_vc(record):
    """Control voltage of a record run, from signoff's parameter model_vc."""
    if not record:
        return None
    text = simulate.setting("SIGNOFF_MODEL_VC")
    try:
        vc = float(text)
    except ValueError:
        raise measure.MeasureError(f"model_vc {text!r} is not a number") from None
    if not 0 < vc < 1.98:
        raise measure.MeasureError(f"model_vc {vc} V lies outside the supply")
    return vc


def main(directory, record=False):
    vc = fixed_vc(record)
    write_control(directory, vc)
    copies = write_circuit(directory, simulate.setting("SIGNOFF_NETLIST"))
    simulate.setting("SIGNOFF_HEADER")
    print(f"model: ladder written with {len(copies)} probed copies", flush=True)
    simulate.run(DECK, directory, "model.log")
    print("model: simulation done", flush=True)
    try:
        report(directory, copies)
    except ladder.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None


if __name__ == "__main__":
    RECORD = "--vc-from-parameter" in sys.argv[1:]
    sys.argv = [word for word in sys.argv if word != "--vc-from-parameter"]
    measure.main(lambda directory: main(directory, RECORD))
