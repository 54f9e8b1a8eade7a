# Probed ladder circuit tests

from pathlib import Path

import pytest

import measure
import model_bench
import model_circuit
import netlist

# model_bench puts the project root on the path, so the model package imports after it
from model import ladder  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICE = sorted((ROOT / "spice").glob("*.spice"))
FILTER = ROOT / "spice" / "baycif.spice"
MeasureError = measure.MeasureError


def ports():
    return {name: cell.ports for name, cell in netlist.read(SPICE).items()}


def write(text):
    return model_circuit.write(text, ports())


def topology(copies):
    return {name: (source, node, coefficient) for name, (source, node, coefficient, *_) in copies.items()}


def elements(text):
    """Element lines of the written circuit, by name."""
    found = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("*"):
            found.setdefault(line.split()[0], []).append(line.split())
    return found


def changed(line, old, new):
    """The filter's netlist with one line's nets rewired."""
    text = FILTER.read_text()
    start = text.index(line)
    end = text.index("\n", start)
    assert text[start:end].count(old) == 1
    return text[:start] + text[start:end].replace(old, new) + text[end:]


# real filter

def test_writer_finds_the_model_ladder():
    text, copies = write(FILTER.read_text())
    print(f"{len(copies)} probed copies: {topology(copies)}")
    assert len(copies) == 9
    assert topology(copies) == ladder.COPIES


def test_probes_are_zero_volt_sources_on_the_node_nets():
    text, copies = write(FILTER.read_text())
    lines = elements(text)
    for name, (source, node, coefficient, positive, negative) in copies.items():
        for probe, net in zip((positive, negative), model_bench.NODES[node]):
            assert probe.startswith("v") and len(lines[probe]) == 1
            words = lines[probe][0]
            assert words[2:] == [net, "dc", "0"]

            # Each probe sits between a copy's output and the node. Integrator 1's cell holds two
            # copies, which are named after it.
            inner = words[1]
            holders = sorted(fields[0] for group in lines.values() for fields in group if inner in fields)
            assert holders == sorted([probe, name.partition("_")[0]])


def test_every_element_of_the_loops_is_written_once():
    loops_ports, body = model_circuit.subcircuits(FILTER.read_text())[model_circuit.LOOPS]
    text, copies = write(FILTER.read_text())
    lines = elements(text)
    names = [line.split()[0].lower() for line in body]
    probes = [probe for *_, positive, negative in copies.values() for probe in (positive, negative)]
    print(f"{len(names)} elements and {len(probes)} probes")
    assert sorted(lines) == sorted(names + probes)
    assert all(len(lines[name]) == 1 for name in names)

    # the loops' ports that the filter closes inside take the names at its top
    closed = {"g1p", "g1n", "m1i", "g2p", "g2n", "m2i", "g3p", "g3n", "m3i", "vss"}
    assert not closed & set(text.lower().split())
    assert lines["xint2"][0][:8] == ["xint2", "vdd", "0", "vc", "a2p", "a2n", "a2p", "a2n"]


def test_tuner_pins_keep_their_names():
    """The loops are written at the top of the model deck, so the tuner reaches the nets that
    benches/surroundings.spice ties in manual mode."""
    text, _ = write(FILTER.read_text())
    tuners = [words for group in elements(text).values() for words in group if words[-1] == "tuner"]
    assert len(tuners) == 1
    print(" ".join(tuners[0]))
    assert {"auto", "rst_n", "ph1", "ph2", "hold"} <= set(tuners[0])
    assert "$ROOT/benches/surroundings.spice" in (ROOT / "benches" / "model.sp").read_text()


def test_bench_writes_the_circuit_and_its_vectors(tmp_path):
    copies = model_bench.write_circuit(str(tmp_path), SPICE)
    text, expected = write(FILTER.read_text())
    assert copies == expected
    assert (tmp_path / "model_circuit.spice").read_text() == text

    vectors = (tmp_path / "model_vectors.ctl").read_text()
    probes = [f"i({probe})" for *_, positive, negative in copies.values() for probe in (positive, negative)]
    print(vectors)
    assert f"set model_probes = ( {' '.join(probes)} )" in vectors
    assert "set model_nodes = ( v(inp) v(inn) v(a2p) v(a2n) v(a3p) v(a3n) v(outp) v(outn) )" in vectors


# rewired filters

CROSSED = {
    "xk23a": ("xk23a vdd", "a3n a3p", "a3p a3n"),
    "xk3o": ("xk3o vdd", "outn outp", "outp outn"),
    "xint1_half": ("xint1 vdd", "a2n a2p", "a2p a2n"),
}


@pytest.mark.parametrize("name", list(CROSSED))
def test_crossed_outputs_change_the_topology(tmp_path, monkeypatch, name):
    print(f"outputs of {name} crossed the other way")
    text = changed(*CROSSED[name])
    found = topology(write(text)[1])
    assert found != ladder.COPIES
    assert found[name][2] == -ladder.COPIES[name][2]

    # the bench stops before it writes anything
    rewired = tmp_path / "baycif.spice"
    rewired.write_text(text)
    monkeypatch.setattr(model_bench, "FILTER", str(rewired))
    with pytest.raises(MeasureError):
        model_bench.write_circuit(str(tmp_path), SPICE)
    assert not (tmp_path / "model_circuit.spice").exists()


@pytest.mark.parametrize("line, old, new", [
    ("xk32 vdd", "a3p a3n", "a3p a2n"),
    ("xk21b vdd", "a2p a2n", "a2p inn"),
    ("xk3o vdd", "a3p a3n", "outp outn"),
])
def test_copy_gates_must_sit_on_one_integrator(line, old, new):
    print(f"{line.split()[0]} with its gates on {new}")
    with pytest.raises(MeasureError, match="gates on"):
        write(changed(line, old, new))
