# Full-scale bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import fullscale
import measure
import runs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MeasureError = measure.MeasureError

BIAS = 10e-6
VC = 0.9
VTH = 0.5
VDSAT = 0.2

BLOCK_FILES = ["bias", "integrator", "replica", "cmfb", "copy", "halfcopy"]


# netlists as a testbench gets them

def write_netlist(directory, cell_file):
    """The cells of the filter in one file, with integrator 1 from cell_file."""
    parts = [(ROOT / "spice" / f"{name}.spice").read_text() for name in BLOCK_FILES]
    parts.append(Path(cell_file).read_text())
    path = directory / "cells.spice"
    path.write_text("\n".join(parts))
    return path


@pytest.fixture(scope="module")
def schematic_devices(tmp_path_factory):
    path = write_netlist(tmp_path_factory.mktemp("schematic"), ROOT / "spice" / "integrator1.spice")
    return fullscale.devices(path)


@pytest.fixture(scope="module")
def extracted_devices(tmp_path_factory):
    path = write_netlist(tmp_path_factory.mktemp("extracted"), CASES / "integrator1_flat.spice")
    return fullscale.devices(path)


def by_name(found):
    return {device.name: device for device in found}


# synthetic runs

def write_table(path, names, rows):
    np.savetxt(path, np.atleast_2d(rows), fmt="%.15e", header=" ".join(names), comments="")


def run_time(freq, seed=3):
    generator = np.random.default_rng(seed)
    start, stop = 9.9 / freq, 12.1 / freq
    step = 1 / (freq * 100)
    steps = step * generator.uniform(0.3, 1.0, int(4 * (stop - start) / step))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_op(directory, found, bias=None, vth=None):
    bias = bias or {}
    vth = vth or {}
    columns = {"v(vc)": VC, "v(outp)": 0.9, "v(outn)": 0.9}
    for device in found:
        if device.triode:
            columns[device.vector("vds")] = 0.1 * device.sign
            columns[device.vector("vth")] = vth.get(device.name, VTH)
        else:
            columns[device.vector("id")] = bias.get(device.name, BIAS)
            columns[device.vector("vds")] = 0.6 * device.sign
            columns[device.vector("vdsat")] = VDSAT
    write_table(directory / "fullscale_op.txt", ["outp"] + list(columns), [[0.9] + list(columns.values())])


def write_tone(directory, found, freq, margin=None, ratio=None, triode=None, harmonic=0.01, drop=None, stop=None):
    """One tone's run with every device at its default swing and the named ones planted.

    margin, ratio and triode map a device to its least headroom (V), least
    current over bias, and largest triode Vds over overdrive. A finger whose
    drain is the schematic's source gets its vds with the netlist's sign.
    """
    margin, ratio, triode = margin or {}, ratio or {}, triode or {}
    time = run_time(freq)
    if stop is not None:
        time = time[time < stop]
    wave = np.sin(2 * np.pi * freq * time)
    columns = {"v(vc)": np.full_like(time, VC)}
    amplitude = 0.1
    output = amplitude * (wave + harmonic * np.sin(3 * 2 * np.pi * freq * time))
    columns["v(outp)"] = 0.9 + output / 2
    columns["v(outn)"] = 0.9 - output / 2

    for device in found:
        if device.triode:
            most = triode.get(device.name, 0.3) * (VC - VTH)
            columns[device.vector("vds")] = device.sign * (most - 0.02 * (1 - wave))
            columns[device.vector("vth")] = np.full_like(time, VTH)
            continue
        # VDSAT peaks 100 mV above its bias value where Vds is lowest, so the least margin needs both waves.
        saturation = VDSAT + 0.05 * (1 - wave)
        columns[device.vector("vds")] = device.sign * (saturation + margin.get(device.name, 0.3) + 0.1 * (1 + wave))
        columns[device.vector("vdsat")] = saturation
        swing = 1 - ratio.get(device.name, 0.7)
        columns[device.vector("id")] = BIAS * (1 + swing * wave)

    if drop is not None:
        del columns[drop]
    write_table(directory / fullscale.tone_file(freq), ["time"] + list(columns),
                np.column_stack([time] + list(columns.values())))


def write_run(directory, found, plants=None, **tone_options):
    write_op(directory, found)
    for freq in fullscale.TONES:
        options = dict(tone_options)
        options.update((plants or {}).get(freq, {}))
        if freq != 1.8e6:
            options.setdefault("harmonic", 0.1)
        write_tone(directory, found, freq, **options)


def run_post(directory, found):
    return runs.output(lambda folder: fullscale.report(folder, found), directory)


# window extremes

def test_window_extremes_of_a_sine():
    print("sine of 0.2 V around 0.5 V, a spike outside the window")
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.5 + 0.2 * np.sin(2 * np.pi * 1e6 * time)
    signal[100] = 5.0
    least, most = measure.window_extremes(time, signal, 1e-6, 3e-6)
    assert least == pytest.approx(0.3, abs=1e-6)
    assert most == pytest.approx(0.7, abs=1e-6)


def test_window_extremes_interpolates_the_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 3.0, 0.0])
    assert measure.window_extremes(time, signal, 0.5, 1.5) == pytest.approx((0.5, 2.0))


def test_window_extremes_rejects_short_or_broken_waves():
    time = np.linspace(0, 4e-6, 401)
    signal = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        measure.window_extremes(time, signal, 3e-6, 5e-6)
    broken = signal.copy()
    broken[200] = np.nan
    with pytest.raises(MeasureError):
        measure.window_extremes(time, broken, 1e-6, 3e-6)


# figures of a run

def test_post_reads_the_planted_figures(tmp_path, schematic_devices):
    print("80 mV headroom, 0.4 current ratio, 0.55 triode ratio and -40 dB THD planted")
    plants = {1.92e6: {"margin": {"xk32.xm2": 0.08}, "ratio": {"xint2.xm6n": 0.4},
                       "triode": {"xint1.xhalf.xm4": 0.55}}}
    write_run(tmp_path, schematic_devices, plants)
    values, text = run_post(tmp_path, schematic_devices)
    assert values["fs_headroom_mv"] == pytest.approx(80, abs=0.1)
    assert values["fs_current_ratio"] == pytest.approx(0.4, abs=5e-4)
    assert values["fs_triode_ratio"] == pytest.approx(0.55, abs=5e-4)
    assert values["fs_thd_db"] == pytest.approx(-40, abs=0.05)
    assert "fs_headroom_mv set by xk32.xm2 at 1.92 MHz" in text
    assert "fs_current_ratio set by xint2.xm6n at 1.92 MHz" in text
    assert "fs_triode_ratio set by xint1.xhalf.xm4 at 1.92 MHz" in text


def test_post_headroom_goes_negative_out_of_saturation(tmp_path, schematic_devices):
    print("a device 30 mV short of its VDSAT")
    write_run(tmp_path, schematic_devices, {2.2e6: {"margin": {"xint3.xm7": -0.03}}})
    values, _ = run_post(tmp_path, schematic_devices)
    assert values["fs_headroom_mv"] == pytest.approx(-30, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.06, 0.12), (0.12, 0.06)])
def test_post_picks_the_worst_in_either_order(tmp_path, schematic_devices, first, second):
    print(f"first device and tone at {first}, last at {second}")
    saturated = [device.name for device in schematic_devices if not device.triode]
    triode = [device.name for device in schematic_devices if device.triode]
    head, tail = saturated[0], saturated[-1]
    low, high = triode[0], triode[-1]
    plants = {fullscale.TONES[0]: {"margin": {head: first}, "ratio": {head: first + 0.3},
                                   "triode": {low: 0.5 - first}},
              fullscale.TONES[-1]: {"margin": {tail: second}, "ratio": {tail: second + 0.3},
                                    "triode": {high: 0.5 - second}}}
    write_run(tmp_path, schematic_devices, plants)
    values, text = run_post(tmp_path, schematic_devices)
    least = min(first, second)
    assert values["fs_headroom_mv"] == pytest.approx(least * 1e3, abs=0.1)
    assert values["fs_current_ratio"] == pytest.approx(least + 0.3, abs=5e-4)
    assert values["fs_triode_ratio"] == pytest.approx(0.5 - least, abs=5e-4)
    if first < second:
        assert f"fs_headroom_mv set by {head} at 1.8 MHz" in text
        assert f"fs_current_ratio set by {head} at 1.8 MHz" in text
        assert f"fs_triode_ratio set by {low} at 1.8 MHz" in text
    else:
        assert f"fs_headroom_mv set by {tail} at 2.2 MHz" in text
        assert f"fs_current_ratio set by {tail} at 2.2 MHz" in text
        assert f"fs_triode_ratio set by {high} at 2.2 MHz" in text


def test_post_uses_each_triode_device_own_threshold(tmp_path, schematic_devices):
    print("one triode device with a 0.7 V threshold, so 0.2 V of overdrive")
    write_run(tmp_path, schematic_devices)
    write_op(tmp_path, schematic_devices, vth={"xint1.xcore.xt2p": 0.7})
    values, text = run_post(tmp_path, schematic_devices)
    assert values["fs_triode_ratio"] == pytest.approx(0.3 * 0.4 / 0.2, abs=5e-4)
    assert "set by xint1.xcore.xt2p" in text


@pytest.mark.parametrize("damage", ["tone file", "column", "garbled", "early stop", "no bias", "triode off"])
def test_post_fails_on_a_bad_run(tmp_path, schematic_devices, damage):
    print(f"run damaged: {damage}")
    found = schematic_devices
    write_run(tmp_path, found)
    if damage == "tone file":
        (tmp_path / fullscale.tone_file(2.2e6)).unlink()
    elif damage == "column":
        write_tone(tmp_path, found, 1.92e6, drop=by_name(found)["xk32.xm2"].vector("vdsat"))
    elif damage == "garbled":
        path = tmp_path / "fullscale_op.txt"
        header, row = path.read_text().splitlines()
        path.write_text(header + "\n" + row.replace(" ", " x", 1) + "\n")
    elif damage == "early stop":
        write_tone(tmp_path, found, 1.8e6, stop=11.5 / 1.8e6)
    elif damage == "no bias":
        write_op(tmp_path, found, bias={"xk3o.xm6": 0.0})
    else:
        write_op(tmp_path, found, vth={"xint3.xt6n": 1.0})
    with pytest.raises(MeasureError):
        run_post(tmp_path, found)


def test_post_turns_a_reversed_finger_back(tmp_path, extracted_devices):
    found = by_name(extracted_devices)
    swapped = found["xint1.x1"]
    print(f"{swapped.label} with its netlist drain on the schematic's source, 70 mV of headroom planted")
    assert swapped.sign == -1
    write_run(tmp_path, extracted_devices, {1.8e6: {"margin": {swapped.name: 0.07}}})
    values, text = run_post(tmp_path, extracted_devices)
    assert values["fs_headroom_mv"] == pytest.approx(70, abs=0.1)
    assert "fs_headroom_mv set by xint1.x1 (xint1.xcore.xm1p) at 1.8 MHz" in text


def test_post_judges_the_fingers_of_the_drawn_cell(tmp_path, extracted_devices):
    print("one finger of the half copy's triode device at 0.6 of its overdrive")
    found = by_name(extracted_devices)
    finger = next(device for device in extracted_devices if device.realises == "xint1.xhalf.xm3")
    write_run(tmp_path, extracted_devices, {2.2e6: {"triode": {finger.name: 0.6}, "ratio": {"xint1.x1": 0.2}}})
    values, text = run_post(tmp_path, extracted_devices)
    assert values["fs_triode_ratio"] == pytest.approx(0.6, abs=5e-4)
    assert values["fs_current_ratio"] == pytest.approx(0.2, abs=5e-4)
    assert f"fs_triode_ratio set by {finger.label} at 2.2 MHz" in text
    assert found["xint1.x1"].realises == "xint1.xcore.xm1p"


def test_script_exits_non_zero_when_the_simulation_fails(tmp_path):
    print("a header with no models, so ngspice cannot read the deck")
    netlist = write_netlist(tmp_path, ROOT / "spice" / "integrator1.spice")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fullscale.py")], capture_output=True,
                            text=True, env=environment, timeout=300)
    print(result.stderr)
    assert result.returncode == 1
    assert " = " not in result.stdout


# device lists from the netlists

def test_schematic_lists_every_integrator_and_copy(schematic_devices):
    found = by_name(schematic_devices)
    integrator = {"xm1p", "xm1n", "xm2p", "xm2n", "xm5p", "xm5n", "xm6p", "xm6n", "xm3p", "xm4p", "xm3n", "xm4n",
                  "xm7"}
    integrator_triode = {"xt1p", "xt1n", "xt2p", "xt2n", "xt6p", "xt6n"}
    copy, copy_triode = {"xm1", "xm2", "xm5", "xm6"}, {"xm3", "xm4"}
    expected = {}
    for stage in ("xint1.xcore", "xint2", "xint3"):
        expected |= {f"{stage}.{name}": False for name in integrator}
        expected |= {f"{stage}.{name}": True for name in integrator_triode}
    for stage in ("xint1.xloss", "xint1.xhalf", "xk21a", "xk21b", "xk32", "xk23a", "xk23b", "xk33", "xk3o"):
        expected |= {f"{stage}.{name}": False for name in copy}
        expected |= {f"{stage}.{name}": True for name in copy_triode}
    expected |= {"xrep2.xm6p": False, "xrep2.xm6n": False, "xrep2.xm7": False,
                 "xrep2.xt6p": True, "xrep2.xt6n": True}
    print(f"{len(found)} devices listed, {len(expected)} expected")
    assert {name: device.triode for name, device in found.items()} == expected
    assert all(device.sign == 1 and not device.realises for device in schematic_devices)
    assert not [name for name in found if ".xcm" in name or name.startswith("xbias")]
    assert found["xint2.xm3p"].vector("id") == "@m.xfilter.xloops.xint2.xm3p.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_extracted_cell_lists_every_finger(schematic_devices, extracted_devices):
    drawn = [device for device in extracted_devices if device.name.startswith("xint1.")]
    schematic = {device.name for device in schematic_devices if device.name.startswith("xint1.")}
    print(f"{len(drawn)} fingers of integrator 1 for {len(schematic)} schematic devices")
    assert len(drawn) == len(schematic) + 2
    assert {name for device in drawn for name in device.realises.split("/")} == schematic

    found = by_name(extracted_devices)
    assert found["xint1.x0"].realises == found["xint1.x1"].realises == "xint1.xcore.xm1p"
    assert (found["xint1.x0"].sign, found["xint1.x1"].sign) == (1, -1)
    assert found["xint1.x11"].triode and found["xint1.x11"].sign == -1
    assert found["xint1.x14"].realises == "xint1.xcore.xm3p/xint1.xcore.xm4p"
    # dummies and the CMFB are left out
    assert "xint1.x3" not in found and "xint1.x18" not in found
    assert not [device for device in drawn if ".xcm." in device.realises]
    assert found["xint1.x0"].vector("vds") == "@m.xfilter.xloops.xint1.x0.msky130_fd_pr__nfet_01v8[vds]"

    # the undrawn blocks are as in the schematic
    assert {name: device for name, device in found.items() if not name.startswith("xint1.")} == \
        {name: device for name, device in by_name(schematic_devices).items() if not name.startswith("xint1.")}


@pytest.mark.parametrize("damage", ["lost device", "stray finger", "cut net"])
def test_extracted_cell_that_does_not_match_fails(tmp_path, damage):
    text = (CASES / "integrator1_flat.spice").read_text()
    if damage == "lost device":
        # xloss.xm2 is the only device from ln to xloss_sn
        text = re.sub(r"(?m)^X\d+ ln xn xloss_sn .*\n", "", text)
    elif damage == "stray finger":
        text = text.replace(".ends integrator1", "X99 xp vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1\n.ends integrator1")
    else:
        text = re.sub(r"(?m)^(X\d+) xcore_s1n vc vss vss", r"\1 xcore_s1n vc open vss", text)
    print(f"extracted cell damaged: {damage}")
    cell = tmp_path / "integrator1_flat.spice"
    cell.write_text(text)
    with pytest.raises(MeasureError):
        fullscale.devices(write_netlist(tmp_path, cell))


def test_vectors_file_saves_every_listed_device(tmp_path, extracted_devices):
    fullscale.write_vectors(tmp_path, extracted_devices)
    lines = (tmp_path / fullscale.VECTORS).read_text().splitlines()
    saved = set()
    for line in lines[1:]:
        match = re.fullmatch(r"set fs_vectors = \( (\$fs_vectors )?(.*) \)", line)
        assert match, line
        saved.update(match.group(2).split())
    expected = {"v(vc)", "v(outp)", "v(outn)"}
    for device in extracted_devices:
        expected |= {device.vector(q) for q in (("vds", "vth") if device.triode else ("id", "vds", "vdsat"))}
    assert saved == expected


def test_deck_reads_the_vectors_file():
    deck = (ROOT / "benches" / "fullscale.sp").read_text()
    assert f".include $SIGNOFF_DIR/{fullscale.VECTORS}" in deck
    assert "wrdata fullscale_op.txt $fs_vectors" in deck
    assert "wrdata fullscale_{$tone}k.txt $fs_vectors" in deck
    assert [round(float(tone) * 1e3) for tone in re.search(r"foreach tone ([\d ]+)", deck).group(1).split()] == \
        [round(freq) for freq in fullscale.TONES]
