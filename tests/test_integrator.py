# Integrator block bench tests

import math
from pathlib import Path

import numpy as np
import pytest

import integrator_post
import measure
import runs

ROOT = Path(__file__).resolve().parents[1]

MeasureError = measure.MeasureError
FREQ = np.logspace(2, 8, 601)
GM = 59.5e-6


def integrator(freq, unity, dc_gain, pole=None):
    """gm/(G + sC) with an optional parasitic pole, for a unity-gain frequency and a signed DC gain."""
    capacitance = GM / (2 * math.pi * unity)
    gain = GM / (GM / dc_gain + 2j * math.pi * freq * capacitance)
    if pole is not None:
        gain = gain / (1 + 1j * freq / pole)
    return gain


# measurement functions

@pytest.mark.parametrize("dc_gain", [150.0, -150.0, 80.0, -300.0])
def test_dc_gain_keeps_its_sign(dc_gain):
    print(f"integrator with DC gain {dc_gain:g}")
    gain = integrator(FREQ, 1.93e6, dc_gain, pole=300e6)
    assert measure.integrator_dc_gain(FREQ, gain, 1e3) == pytest.approx(dc_gain, rel=1e-3)


@pytest.mark.parametrize("unity", [0.948e6, 1.93e6, 3.86e6])
def test_unity_gain_frequency_leaves_the_loss_out(unity):
    gain = integrator(FREQ, unity, 12.0)
    # With that loss, |H| = 1 lies 0.35% below gm/(2 pi C).
    assert measure.unity_gain_frequency(FREQ, gain) == pytest.approx(unity, rel=3e-4)


@pytest.mark.parametrize("dc_gain", [100.0, -100.0])
def test_excess_phase_of_a_parasitic_pole(dc_gain):
    print(f"pole at 220 MHz, DC gain {dc_gain:g}")
    gain = integrator(FREQ, 1.93e6, dc_gain, pole=220e6)
    expected = math.degrees(math.atan(1.93e6 / 220e6))
    excess = measure.integrator_excess_phase(FREQ, gain, 1.93e6, 1e3)
    assert excess == pytest.approx(expected, abs=0.005)

    # the whole phase error also holds the loss's lead or lag
    loss = math.degrees(math.atan(1.93e6 / 1.93e6 / dc_gain))
    error = measure.integrator_phase_error(FREQ, gain, 1.93e6)
    assert error == pytest.approx(expected - loss, abs=0.01)


def test_excess_phase_of_an_ideal_integrator_is_zero():
    gain = integrator(FREQ, 1.93e6, 1e6)
    assert abs(measure.integrator_excess_phase(FREQ, gain, 1.93e6, 1e3)) < 1e-4


def test_inverted_gain_is_caught():
    gain = -integrator(FREQ, 1.93e6, 100.0, pole=220e6)
    assert abs(measure.integrator_excess_phase(FREQ, gain, 1.93e6, 1e3)) > 179
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(FREQ, gain)


def test_integrator_functions_reject_bad_input():
    gain = integrator(FREQ, 1.93e6, 100.0)
    with pytest.raises(MeasureError):
        measure.inverse_gain(FREQ, gain, 1e9)
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        measure.integrator_dc_gain(FREQ, broken, 1e3)
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(FREQ[:-1], gain)
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(FREQ, gain * 1e-6)
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(FREQ[:100], gain[:100])


# post script

PROBES = {1: "vk11", 2: "vk23", 3: "vk33"}


def write_drive(path, k, gain, servo=0.0):
    """A run of integrator k: unit drive, a servo that takes some of it, the probed copy."""
    node = 1 - servo
    columns = {
        f"i(vin{k}p)": np.full(len(FREQ), 1 + 0j), f"i(vin{k}n)": np.full(len(FREQ), -1 + 0j),
        f"i(vservo{k}p)": servo + 0 * gain, f"i(vservo{k}n)": -servo + 0 * gain,
        f"i({PROBES[k]}p)": -gain * node, f"i({PROBES[k]}n)": gain * node,
    }
    runs.write_wrdata(path, "frequency", FREQ, columns)


def write_block_runs(directory, unity=(0.948e6, 1.93e6, 0.948e6), dc_gain=(12.0, 150.0, 150.0),
                     pole=220e6, servo=None):
    for k in (1, 2, 3):
        gain = integrator(FREQ, unity[k - 1], dc_gain[k - 1], pole=pole)
        write_drive(directory / f"integrator_int{k}.txt", k, gain,
                    servo=0.0 if servo is None else servo)


def run_post(directory):
    return runs.figures(integrator_post.report, directory)


@pytest.mark.parametrize("dc_gain", [150.0, -150.0])
def test_post_figures_of_known_integrators(tmp_path, dc_gain):
    print(f"post script, integrator 2 with DC gain {dc_gain:g}")
    write_block_runs(tmp_path, dc_gain=(12.0, dc_gain, 150.0))
    values = run_post(tmp_path)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.01)
    assert values["fu_ratio"] == pytest.approx(1.93 / 0.948, rel=1e-3)
    assert values["excess_phase_deg"] == pytest.approx(math.degrees(math.atan(1.93 / 220)), abs=0.005)


def test_post_ratio_follows_a_doubled_capacitor(tmp_path):
    write_block_runs(tmp_path, unity=(0.948e6, 0.965e6, 0.948e6))
    assert run_post(tmp_path)["fu_ratio"] == pytest.approx(0.965 / 0.948, rel=1e-3)
    write_block_runs(tmp_path, unity=(1.896e6, 1.93e6, 0.948e6))
    assert run_post(tmp_path)["fu_ratio"] == pytest.approx(1.93 / 1.896, rel=1e-3)


def test_post_counts_the_servo_current(tmp_path):
    print("servo taking a fifth of the drive")
    write_block_runs(tmp_path, servo=0.2)
    values = run_post(tmp_path)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.01)
    assert values["fu_ratio"] == pytest.approx(1.93 / 0.948, rel=1e-3)


def test_post_fails_on_swapped_probes(tmp_path):
    write_block_runs(tmp_path)
    gain = integrator(FREQ, 1.93e6, 150.0, pole=220e6)
    write_drive(tmp_path / "integrator_int2.txt", 2, -gain)
    with pytest.raises(MeasureError):
        run_post(tmp_path)


def test_post_fails_on_missing_or_garbled_runs(tmp_path):
    write_block_runs(tmp_path)
    (tmp_path / "integrator_int3.txt").unlink()
    with pytest.raises(MeasureError):
        run_post(tmp_path)

    write_block_runs(tmp_path)
    path = tmp_path / "integrator_int1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        run_post(tmp_path)


def test_post_fails_on_a_transient_file(tmp_path):
    write_block_runs(tmp_path)
    path = tmp_path / "integrator_int2.txt"
    names = ["time", "i(vin2p)", "i(vin2n)", "i(vservo2p)", "i(vservo2n)", "i(vk23p)", "i(vk23n)"]
    path.write_text(" ".join(names) + "\n" + " ".join(["1.0"] * 7) + "\n" + " ".join(["2.0"] * 7) + "\n")
    with pytest.raises(MeasureError):
        run_post(tmp_path)


# block circuit against the filter

def instances(path, start, end=None):
    """Instance lines of one subcircuit (or a whole file), by lower-case name, continuations joined."""
    lines, inside, header = [], start is None, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if start is not None and line.lower().startswith(f".subckt {start} "):
            inside = header = True
            continue
        if inside and line.lower().startswith(".ends"):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not header:
                lines[-1] += " " + line[1:]
            continue
        header = False
        lines.append(line)
    table = {}
    for line in lines:
        if line.startswith("."):
            continue
        fields = line.lower().split()
        table[fields[0]] = fields
    return table


def sizes(fields):
    """Model or subcircuit, value and parameters of an instance, without its nodes."""
    if fields[0][0] == "x":
        params = [field for field in fields if "=" in field]
        plain = [field for field in fields[1:] if "=" not in field]
        return plain[-1], len(plain) - 1, sorted(params)
    return fields[0][0], 2, fields[3:]


def test_block_circuit_follows_the_filter():
    filter_instances = instances(ROOT / "spice" / "baycif.spice", "baycif_loops")
    filter_instances.update(instances(ROOT / "benches" / "surroundings.spice", None))
    blocks = instances(ROOT / "benches" / "integrator_blocks.spice", "integrator_blocks")
    print(f"{len(blocks)} block instances against {len(filter_instances)} filter instances")
    assert len(blocks) > 50

    for name, fields in blocks.items():
        base = name.split("_")[0]
        assert base in filter_instances, f"{name} stands for no instance of the filter"
        assert sizes(fields) == sizes(filter_instances[base]), f"{name} differs from {base}"


def test_block_circuit_holds_integrator_2_and_its_copies():
    blocks = instances(ROOT / "benches" / "integrator_blocks.spice", "integrator_blocks")
    for name in ("xint1", "xint2", "xcm2", "xc2p", "xc2n", "xk32", "xk21a", "xk21b", "xk23a", "xk23b",
                 "xk33", "cwx2p", "cwx2n", "cwc2"):
        assert name in blocks, f"{name} is missing"
    # integrator 2's copies read its nodes and its own replica
    for name in ("xk21a", "xk21b", "xk23a", "xk23b"):
        assert blocks[name][4:7] == ["a2p", "a2n", "cp2"]


def test_block_circuit_tests_the_drawn_integrator_1():
    """Integrator 1 under test is the drawn cell, its loss copy opened and its half copy into integrator 2."""
    filter_instances = instances(ROOT / "spice" / "baycif.spice", "baycif_loops")
    blocks = instances(ROOT / "benches" / "integrator_blocks.spice", "integrator_blocks")
    cell = instances(ROOT / "spice" / "integrator1.spice", "integrator1")
    print(f"integrator 1 holds {len(cell)} instances")
    assert {"xcore", "xcm", "xloss", "xhalf"} <= set(cell)
    assert filter_instances["xint1"][-1] == blocks["xint1"][-1] == "integrator1"
    # ports: vdd vss vc xp xn gp gn cmo cmi lp ln hp hn vcm nbias pbias
    assert blocks["xint1"][4:14] == ["inp", "inn", "inp", "inn", "m1", "m1", "k11p", "k11n", "a2n", "a2p"]
    assert filter_instances["xint1"][10:14] == ["inp", "inn", "a2n", "a2p"]
    assert not [name for name in blocks if name.split("_")[0] in ("xk11", "xk12", "xcm1", "xc1p", "xc1n")]
