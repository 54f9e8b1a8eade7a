# Full-scale bench tests

import io
import re
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

import fullscale_post as post
import measure

ROOT = Path(__file__).resolve().parents[1]
MeasureError = measure.MeasureError

BIAS = 10e-6
VC = 0.9
VTH = 0.5
VDSAT = 0.2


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


def write_op(directory, bias=None, vth=None):
    bias = bias or {}
    vth = vth or {}
    columns = {"v(vc)": VC, "v(outp)": 0.9, "v(outn)": 0.9}
    for device, model in post.SATURATED:
        columns[post.vector(device, model, "id")] = bias.get(device, BIAS)
        columns[post.vector(device, model, "vds")] = 0.6
        columns[post.vector(device, model, "vdsat")] = VDSAT
    for device, model in post.TRIODE:
        columns[post.vector(device, model, "vds")] = 0.1
        columns[post.vector(device, model, "vth")] = vth.get(device, VTH)
    write_table(directory / "fullscale_op.txt", ["outp"] + list(columns), [[0.9] + list(columns.values())])


def write_tone(directory, freq, margin=None, ratio=None, triode=None, harmonic=0.01, drop=None, stop=None):
    """One tone's run with every device at its default swing and the named ones planted.

    margin, ratio and triode map a device to its least headroom (V), least
    current over bias, and largest triode Vds over overdrive.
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

    for device, model in post.SATURATED:
        # VDSAT peaks 100 mV above its bias value where Vds is lowest, so the least margin needs both waves.
        saturation = VDSAT + 0.05 * (1 - wave)
        columns[post.vector(device, model, "vds")] = saturation + margin.get(device, 0.3) + 0.1 * (1 + wave)
        columns[post.vector(device, model, "vdsat")] = saturation
        swing = 1 - ratio.get(device, 0.7)
        columns[post.vector(device, model, "id")] = BIAS * (1 + swing * wave)
    for device, model in post.TRIODE:
        most = triode.get(device, 0.3) * (VC - VTH)
        columns[post.vector(device, model, "vds")] = most - 0.02 * (1 - wave)
        columns[post.vector(device, model, "vth")] = np.full_like(time, VTH)

    if drop is not None:
        del columns[drop]
    write_table(directory / post.tone_file(freq), ["time"] + list(columns),
                np.column_stack([time] + list(columns.values())))


def write_run(directory, plants=None, **tone_options):
    write_op(directory)
    for freq in post.TONES:
        options = dict(tone_options)
        options.update((plants or {}).get(freq, {}))
        if freq != 1.8e6:
            options.setdefault("harmonic", 0.1)
        write_tone(directory, freq, **options)


def run_post(directory):
    output = io.StringIO()
    with redirect_stdout(output):
        post.report(str(directory))
    text = output.getvalue()
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values, text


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


# post script

def test_post_reads_the_planted_figures(tmp_path):
    print("80 mV headroom, 0.4 current ratio, 0.55 triode ratio and -40 dB THD planted")
    plants = {1.92e6: {"margin": {"xk32.xm2": 0.08}, "ratio": {"xint2.xm6n": 0.4},
                       "triode": {"xk12.xm4": 0.55}}}
    write_run(tmp_path, plants)
    values, text = run_post(tmp_path)
    assert values["fs_headroom_mv"] == pytest.approx(80, abs=0.1)
    assert values["fs_current_ratio"] == pytest.approx(0.4, abs=5e-4)
    assert values["fs_triode_ratio"] == pytest.approx(0.55, abs=5e-4)
    assert values["fs_thd_db"] == pytest.approx(-40, abs=0.05)
    assert "fs_headroom_mv set by xk32.xm2 at 1.92 MHz" in text
    assert "fs_current_ratio set by xint2.xm6n at 1.92 MHz" in text
    assert "fs_triode_ratio set by xk12.xm4 at 1.92 MHz" in text


def test_post_headroom_goes_negative_out_of_saturation(tmp_path):
    print("a device 30 mV short of its VDSAT")
    write_run(tmp_path, {2.2e6: {"margin": {"xint3.xm7": -0.03}}})
    values, _ = run_post(tmp_path)
    assert values["fs_headroom_mv"] == pytest.approx(-30, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.06, 0.12), (0.12, 0.06)])
def test_post_picks_the_worst_in_either_order(tmp_path, first, second):
    print(f"first device and tone at {first}, last at {second}")
    head, tail = post.SATURATED[0][0], post.SATURATED[-1][0]
    low, high = post.TRIODE[0][0], post.TRIODE[-1][0]
    plants = {post.TONES[0]: {"margin": {head: first}, "ratio": {head: first + 0.3},
                              "triode": {low: 0.5 - first}},
              post.TONES[-1]: {"margin": {tail: second}, "ratio": {tail: second + 0.3},
                               "triode": {high: 0.5 - second}}}
    write_run(tmp_path, plants)
    values, text = run_post(tmp_path)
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


def test_post_uses_each_triode_device_own_threshold(tmp_path):
    print("one triode device with a 0.7 V threshold, so 0.2 V of overdrive")
    write_run(tmp_path)
    write_op(tmp_path, vth={"xint1.xt2p": 0.7})
    values, text = run_post(tmp_path)
    assert values["fs_triode_ratio"] == pytest.approx(0.3 * 0.4 / 0.2, abs=5e-4)
    assert "set by xint1.xt2p" in text


@pytest.mark.parametrize("damage", ["tone file", "column", "garbled", "early stop", "no bias", "triode off"])
def test_post_fails_on_a_bad_run(tmp_path, damage):
    print(f"run damaged: {damage}")
    write_run(tmp_path)
    if damage == "tone file":
        (tmp_path / post.tone_file(2.2e6)).unlink()
    elif damage == "column":
        write_tone(tmp_path, 1.92e6, drop=post.vector("xk32.xm2", post.NFET, "vdsat"))
    elif damage == "garbled":
        path = tmp_path / "fullscale_op.txt"
        header, row = path.read_text().splitlines()
        path.write_text(header + "\n" + row.replace(" ", " x", 1) + "\n")
    elif damage == "early stop":
        write_tone(tmp_path, 1.8e6, stop=11.5 / 1.8e6)
    elif damage == "no bias":
        write_op(tmp_path, bias={"xk3o.xm6": 0.0})
    else:
        write_op(tmp_path, vth={"xint3.xt6n": 1.0})
    with pytest.raises(MeasureError):
        run_post(tmp_path)


def test_post_script_exits_non_zero_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "fullscale_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout


# device lists against the netlists and the deck

def mos_devices(path, subcircuit):
    devices = set()
    inside = False
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", subcircuit]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("x"):
            model = next((field for field in fields if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", field)), None)
            if model:
                devices.add((fields[0], model))
    return devices


def grouped(groups):
    return {(name, model) for model, names in groups for name in names}


def test_device_lists_match_the_netlists():
    integrator = grouped(post.INTEGRATOR_SATURATED) | grouped(post.INTEGRATOR_TRIODE)
    copy = grouped(post.COPY_SATURATED) | grouped(post.COPY_TRIODE)
    assert mos_devices("spice/integrator.spice", "integrator") == integrator
    assert mos_devices("spice/copy.spice", "copy") == copy
    assert mos_devices("spice/halfcopy.spice", "halfcopy") == copy

    instances = {"integrator": set(), "copy": set(), "halfcopy": set()}
    for line in (ROOT / "spice" / "baycif.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] in instances:
            instances[fields[-1]].add(fields[0])
    assert instances["integrator"] == set(post.INTEGRATORS)
    assert instances["copy"] | instances["halfcopy"] == set(post.COPIES)


def test_deck_saves_every_listed_device():
    saturated, triode = set(), set()
    stages = []
    for line in (ROOT / "benches" / "fullscale.sp").read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["foreach", "stage"]:
            stages = fields[2:]
        elif fields[:2] == ["foreach", "device"]:
            names = fields[2:]
        elif fields[:2] == ["set", "fs_vectors"] and "{$device}" in line:
            model = re.search(r"\.m(sky130_fd_pr__\w+)\[", line).group(1)
            found = {(f"{stage}.{name}", model) for stage in stages for name in names}
            (saturated if "[vdsat]" in line else triode).update(found)
    assert saturated == set(post.SATURATED)
    assert triode == set(post.TRIODE)
