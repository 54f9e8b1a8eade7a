# Bench measurement tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import linearity_post
import loops_post
import measure
import noise_post
import runs
import tran_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MeasureError = measure.MeasureError


# helpers

def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(gain, pole1, pole2):
    # solve |T| = 1 for the squared crossover, a quadratic
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossover = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2)), crossover


def injection_runs(loop_gain, receive_impedance, drive_impedance):
    """Probe readings for a driver of gain -A behind Zo into a receiver Zi.

    Its true loop gain is A Zi / (Zi + Zo), so A is set from the wanted gain.
    """
    total = receive_impedance + drive_impedance
    amplifier = loop_gain * total / receive_impedance
    # voltage run, unit source from drive to receive side
    v_receive = 1 / (1 + amplifier + drive_impedance / receive_impedance)
    v_drive = v_receive - 1
    # current run, unit current into the drive side
    node = 1 / (1 / receive_impedance + (1 + amplifier) / drive_impedance)
    i_receive = node / receive_impedance
    return v_receive, v_drive, i_receive


FREQ = np.logspace(3, 10, 351)


# data files

def test_read_wrdata_real_and_complex(tmp_path):
    print("reading a mixed wrdata file")
    path = runs.write_wrdata(tmp_path / "mixed.txt", "frequency", [1e3, 2e3],
                        {"v(a)": np.array([1 + 2j, 3 - 4j]), "onoise": np.array([5.0, 6.0])})
    columns = measure.read_wrdata(path)
    assert np.allclose(columns["v(a)"], [1 + 2j, 3 - 4j])
    assert np.allclose(columns["onoise"], [5.0, 6.0])
    assert not np.iscomplexobj(columns["onoise"])


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a)\n",
    " frequency v(a)\n 1e3 2.0 3.0\n",
    " frequency v(a)\n 1e3 abc\n",
    " frequency v(a)\n 1e3 nan\n",
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_and_garbled_case(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "measure_garbled.txt")


def test_transimpedance_sign_and_type(tmp_path):
    path = runs.write_wrdata(tmp_path / "zdc.txt", "frequency", [1e3],
                        {"v(outp)": np.array([3000 - 1j]), "v(outn)": np.array([-3000 + 1j])})
    assert measure.transimpedance(path) == pytest.approx(6000 - 2j)
    flat = runs.write_wrdata(tmp_path / "flat.txt", "time", [0.0], {"v(outp)": [1.0], "v(outn)": [0.0]})
    with pytest.raises(MeasureError):
        measure.transimpedance(flat)


def test_ac_current_reads_a_source_current(tmp_path):
    print("reading source currents from an AC file")
    path = runs.write_wrdata(tmp_path / "currents.txt", "frequency", [1e3, 2e3],
                             {"i(vin2p)": np.array([1e-6 + 2e-7j, 3e-6 - 1e-7j]), "i(vdd)": np.array([1e-3, 1e-3])})
    columns = measure.read_wrdata(path)
    assert np.allclose(measure.ac_current(columns, "VIN2P", path), [1e-6 + 2e-7j, 3e-6 - 1e-7j])
    with pytest.raises(MeasureError, match="not AC data"):
        measure.ac_current(columns, "vdd", path)
    with pytest.raises(MeasureError, match="no column"):
        measure.ac_current(columns, "vin2n", path)


# loop gain

def test_tian_recovers_loop_gain_for_any_impedances():
    print("checking the double-injection formula against A Zi / (Zi + Zo)")
    s = 1j * FREQ
    wanted = two_pole(FREQ, 300, 1e6, 2e8)
    receive = 1 / (1 / 5e3 + s * 1e-12)
    drive = 2e3 + s * 1e-6
    result = measure.tian_loop_gain(*injection_runs(wanted, receive, drive))
    assert np.allclose(result, wanted, rtol=1e-9)


def test_tian_sign_of_feedback():
    wanted = two_pole(FREQ, -50, 1e5, 1e8)
    result = measure.tian_loop_gain(*injection_runs(wanted, 1e4, 1e3))
    assert np.allclose(result, wanted, rtol=1e-9)
    assert result[0].real < 0


def test_tian_rejects_bad_input():
    good = np.ones(4, dtype=complex)
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(good, good, good[:3])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(good * np.nan, good, good)
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(good * 0, good, good)


def test_mode_of():
    assert measure.mode_of([3.0, -1.0], "dm") == pytest.approx(2.0)
    assert measure.mode_of([3.0, -1.0], "cm") == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.mode_of([1.0, 1.0], "both")


@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 3e6), (100, 1e5, 2e7), (30, 1e6, 3e6)])
def test_phase_margin_of_two_pole_loops(gain, pole1, pole2):
    expected, crossover = two_pole_margin(gain, pole1, pole2)
    print(f"two-pole loop, expected {expected:.2f} deg at {crossover:.4g} Hz")
    margin, found = measure.phase_margin(FREQ, two_pole(FREQ, gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)


def test_phase_margin_never_big_for_positive_feedback():
    margin, _ = measure.phase_margin(FREQ, -two_pole(FREQ, 100, 1e5, 1e9))
    assert margin < 0


def shaped_gain(points):
    """Loop gain from (frequency, level dB, phase deg) corners, linear in log f."""
    corners = np.array(points, dtype=float)
    level = np.interp(np.log10(FREQ), np.log10(corners[:, 0]), corners[:, 1])
    phase = np.interp(np.log10(FREQ), np.log10(corners[:, 0]), corners[:, 2])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    print("three crossings, lowest margin last, then first")
    last_worst = shaped_gain([(1e3, 40, -90), (1e6, 0, -100), (3e6, -6, -110),
                              (1e7, 0, -120), (2e7, 3, -130), (1e8, 0, -150), (1e10, -60, -170)])
    margin, crossover = measure.phase_margin(FREQ, last_worst)
    assert margin == pytest.approx(30, abs=0.5)
    assert crossover == pytest.approx(1e8, rel=0.02)

    first_worst = shaped_gain([(1e3, 40, -90), (1e6, 0, -160), (3e6, -6, -110),
                               (1e7, 0, -120), (2e7, 3, -130), (1e8, 0, -110), (1e10, -60, -170)])
    margin, crossover = measure.phase_margin(FREQ, first_worst)
    assert margin == pytest.approx(20, abs=0.5)
    assert crossover == pytest.approx(1e6, rel=0.02)


@pytest.mark.parametrize("loop", [
    lambda f: 0.5 / (1 + 1j * f / 1e6),
    lambda f: 100 + 0 * f,
    lambda f: 0.5 * (1 + 1j * f / 1e4) / (1 + 1j * f / 1e9),
])
def test_phase_margin_no_crossover_is_an_error(loop):
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, loop(FREQ))


def test_balanced_margin_of_a_leading_crossing():
    print("loop below 0 dB at low frequency, crossing with 76 deg of lead, then one lagging past -180 deg")
    leading = shaped_gain([(1e3, -20, 10), (1e5, 0, 76), (1e6, 6, 30), (1e7, 0, -60), (1e10, -80, -180)])
    margin, crossover, _ = measure.balanced_margin(FREQ, leading)
    assert margin == pytest.approx(104, abs=0.5)
    assert crossover == pytest.approx(1e5, rel=0.02)
    lagging = shaped_gain([(1e3, 20, -90), (1e6, 0, -200), (1e10, -80, -270)])
    margin, _ = measure.phase_margin(FREQ, lagging)
    assert margin == pytest.approx(-20, abs=0.5)


def test_balanced_margin_below_unity_everywhere():
    print("residual loop at -40 dB, then one peaking to -1 dB")
    margin, crossover, peak = measure.balanced_margin(FREQ, 0.01 / (1 + 1j * FREQ / 1e6))
    assert (margin, crossover) == (180.0, None)
    assert peak == pytest.approx(-40, abs=0.01)
    peaking = shaped_gain([(1e3, -30, 0), (1e7, -1, -90), (1e10, -80, -180)])
    margin, crossover, peak = measure.balanced_margin(FREQ, peaking)
    assert crossover is None
    assert peak == pytest.approx(-1, abs=0.05)


def test_balanced_margin_of_a_loop_that_crosses():
    print("residual loop peaking above 0 dB, then an ordinary two-pole loop")
    peaking = shaped_gain([(1e3, -30, 0), (1e6, 6, -150), (1e10, -80, -180)])
    margin, crossover, peak = measure.balanced_margin(FREQ, peaking)
    assert crossover is not None
    assert margin < 45
    assert peak == pytest.approx(6, abs=0.05)
    expected, at = two_pole_margin(100, 1e5, 2e7)
    margin, crossover, _ = measure.balanced_margin(FREQ, two_pole(FREQ, 100, 1e5, 2e7))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(at, rel=0.01)


def test_balanced_margin_of_positive_feedback_above_unity():
    margin, crossover, _ = measure.balanced_margin(FREQ, -two_pole(FREQ, 100, 1e5, 1e9))
    assert margin < 0


def test_balanced_margin_rejects_nan_and_zero():
    gain = 0.01 / (1 + 1j * FREQ / 1e6)
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        measure.balanced_margin(FREQ, broken)
    broken[5] = 0
    with pytest.raises(MeasureError):
        measure.balanced_margin(FREQ, broken)


def test_phase_margin_rejects_nan_and_bad_scale():
    gain = two_pole(FREQ, 100, 1e5, 1e8)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, broken)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ[::-1], gain)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ[:-1], gain)


def test_loop_margin_from_ngspice_two_pole_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("running the two-pole loop case in ngspice")
    deck = tmp_path / "loop.sp"
    shutil.copy(CASES / "measure_loop_two_pole.sp", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # stage gains and node time constants of the case
    second_stage = 50e-6 * 100e3 * 10e3
    pole_b = 1 / (2 * math.pi * 100e3 * 2e-12)
    pole_d = 1 / (2 * math.pi * 10e3 * 1e-12)
    for mode, first_stage in (("dm", 1e-3 - 0.4e-3), ("cm", 1e-3 + 0.4e-3)):
        expected, _ = two_pole_margin(first_stage * second_stage, pole_b, pole_d)
        margin, _ = measure.loop_margin(
            tmp_path / f"loop_{mode}_v.txt", tmp_path / f"loop_{mode}_i.txt",
            receive=["v(rp)", "v(rn)"], drive=["v(dp)", "v(dn)"],
            probe=["i(vprobep)", "i(vproben)"], mode=mode)
        print(f"{mode}: {margin:.2f} deg, expected {expected:.2f} deg")
        assert margin == pytest.approx(expected, abs=1.0)


# loops post script

def write_loop_runs(directory, prefix, gain, probes):
    """Write the voltage and current runs of one break for a wanted loop gain."""
    s = 1j * FREQ
    receive = 1 / (1 / 20e3 + s * 0.1e-12)
    drive = 1 / (1 / 1e6 + s * 0.2e-12)
    v_receive, v_drive, i_receive = injection_runs(gain, receive, drive)
    if len(probes[0]) == 2:
        (rp, rn), (dp, dn), (ip, in_) = probes
        sign = -1 if prefix.endswith("dm") else 1
        voltages = {rp: v_receive, rn: sign * v_receive, dp: v_drive, dn: sign * v_drive}
        currents = {ip: -i_receive, in_: -sign * i_receive}
    else:
        (receive_name,), (drive_name,), (probe_name,) = probes
        voltages = {receive_name: v_receive, drive_name: v_drive}
        currents = {probe_name: -i_receive}
    runs.write_wrdata(directory / f"{prefix}_v.txt", "frequency", FREQ, voltages)
    runs.write_wrdata(directory / f"{prefix}_i.txt", "frequency", FREQ, currents)


def write_loops_folder(directory, margins):
    expected = {}
    for k in (1, 2, 3):
        for mode in ("dm", "cm", "cmfb"):
            pole2 = margins[(k, mode)]
            gain = two_pole(FREQ, 1000, 1e5, pole2)
            expected[(k, mode)] = two_pole_margin(1000, 1e5, pole2)[0]
            if mode == "cmfb":
                write_loop_runs(directory, f"loops_cm{k}", gain,
                                ([f"v(m{k}i)"], [f"v(m{k}o)"], [f"i(vcm{k})"]))
            else:
                drive = ["v(inp)", "v(inn)"] if k == 1 else [f"v(a{k}p)", f"v(a{k}n)"]
                write_loop_runs(directory, f"loops_int{k}_{mode}", gain,
                                ([f"v(g{k}p)", f"v(g{k}n)"], drive,
                                 [f"i(vint{k}p)", f"i(vint{k}n)"]))
    return expected


@pytest.mark.parametrize("lower", ["dm", "cm"])
def test_loops_post_reports_the_lower_drive(tmp_path, lower):
    print(f"loops post script with the {lower} margin lower")
    other = "cm" if lower == "dm" else "dm"
    poles = {}
    for k in (1, 2, 3):
        poles[(k, lower)] = 1e8 * k
        poles[(k, other)] = 1e9 * k
        poles[(k, "cmfb")] = 3e8 * k
    expected = write_loops_folder(tmp_path, poles)
    values = runs.figures(loops_post.report, tmp_path)
    for k in (1, 2, 3):
        assert expected[(k, lower)] < expected[(k, other)] - 5
        assert values[f"pm_int{k}_deg"] == pytest.approx(expected[(k, lower)], abs=0.3)
        assert values[f"pm_cm{k}_deg"] == pytest.approx(expected[(k, "cmfb")], abs=0.3)
    assert values["pm_least_deg"] == pytest.approx(min(expected.values()), abs=0.3)


@pytest.mark.parametrize("worst", [(1, "dm"), (3, "cmfb")])
def test_loops_post_least_margin_in_either_place(tmp_path, worst):
    print(f"loops post script with the least margin at {worst}")
    poles = {(k, mode): 1e9 for k in (1, 2, 3) for mode in ("dm", "cm", "cmfb")}
    poles[worst] = 5e7
    expected = write_loops_folder(tmp_path, poles)
    values = runs.figures(loops_post.report, tmp_path)
    assert expected[worst] < min(value for key, value in expected.items() if key != worst) - 5
    assert values["pm_least_deg"] == pytest.approx(expected[worst], abs=0.3)


def test_loops_post_takes_a_cancelled_differential_loop_as_stable(tmp_path):
    print("loops post script with every differential loop at -60 dB")
    poles = {(k, mode): 1e9 for k in (1, 2, 3) for mode in ("dm", "cm", "cmfb")}
    expected = write_loops_folder(tmp_path, poles)
    for k in (1, 2, 3):
        drive = ["v(inp)", "v(inn)"] if k == 1 else [f"v(a{k}p)", f"v(a{k}n)"]
        write_loop_runs(tmp_path, f"loops_int{k}_dm", 1e-3 / (1 + 1j * FREQ / 1e6),
                        ([f"v(g{k}p)", f"v(g{k}n)"], drive, [f"i(vint{k}p)", f"i(vint{k}n)"]))
    values = runs.figures(loops_post.report, tmp_path)
    for k in (1, 2, 3):
        assert values[f"pm_int{k}_deg"] == pytest.approx(expected[(k, "cm")], abs=0.3)


def test_loops_post_fails_when_a_common_mode_loop_never_crosses(tmp_path):
    poles = {(k, mode): 1e9 for k in (1, 2, 3) for mode in ("dm", "cm", "cmfb")}
    write_loops_folder(tmp_path, poles)
    write_loop_runs(tmp_path, "loops_cm2", 0.3 / (1 + 1j * FREQ / 1e6),
                    (["v(m2i)"], ["v(m2o)"], ["i(vcm2)"]))
    with pytest.raises(MeasureError):
        runs.figures(loops_post.report, tmp_path)


def test_loops_post_fails_on_missing_run(tmp_path):
    write_loops_folder(tmp_path, {(k, mode): 1e8 for k in (1, 2, 3) for mode in ("dm", "cm", "cmfb")})
    (tmp_path / "loops_int2_cm_i.txt").unlink()
    with pytest.raises(MeasureError):
        runs.figures(loops_post.report, tmp_path)


# noise

def test_integrated_white_and_flicker_noise():
    freq = np.logspace(2, 7, 251)
    white = np.full_like(freq, 4e-9)
    assert measure.integrated_rms(freq, white, 1e3, 2.1e6) == pytest.approx(4e-9 * math.sqrt(2.1e6 - 1e3), rel=1e-9)

    flicker = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(2.1e6 / 1e3))
    assert measure.integrated_rms(freq, flicker, 1e3, 2.1e6) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_band_and_bad_input():
    freq = np.logspace(3, 6, 61)
    density = np.full_like(freq, 1e-9)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, density, 1e3, 2.1e6)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, -density, 1e3, 1e6)
    broken = density.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, broken, 1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq[:0], density[:0], 1e3, 1e6)


def test_noise_post_refers_to_the_input(tmp_path):
    print("noise post script, white output noise over 6 kOhm")
    freq = np.logspace(3, np.log10(2.2e6), 168)
    runs.write_wrdata(tmp_path / "noise_spectrum.txt", "frequency", freq,
                 {"onoise_spectrum": np.full_like(freq, 60e-9)})
    runs.write_wrdata(tmp_path / "noise_zdc.txt", "frequency", [1e3],
                 {"v(outp)": np.array([3000 + 0j]), "v(outn)": np.array([-3000 + 0j])})
    values = runs.figures(noise_post.report, tmp_path)
    expected = 60e-9 * math.sqrt(2.1e6 - 1e3) / 6000 * 1e9
    assert values["in_rms_na"] == pytest.approx(expected, rel=1e-5)


def test_noise_post_fails_on_garbled_spectrum(tmp_path):
    (tmp_path / "noise_spectrum.txt").write_text(" frequency onoise_spectrum\n 1e3 1e-8\n 2e3 oops\n")
    runs.write_wrdata(tmp_path / "noise_zdc.txt", "frequency", [1e3],
                 {"v(outp)": np.array([3000 + 0j]), "v(outn)": np.array([-3000 + 0j])})
    with pytest.raises(MeasureError):
        runs.figures(noise_post.report, tmp_path)


# tones

def uneven_time(stop, step, seed=7):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_tone_amplitude_and_phase_on_uneven_steps():
    print("two tones on uneven steps")
    time = uneven_time(40e-6, 2.5e-9)
    signal = (0.05 * np.cos(2 * np.pi * 500e3 * time + 0.3)
              + 2e-4 * np.sin(2 * np.pi * 10e6 * time) + 0.01)
    low = measure.tone(time, signal, 500e3, 36e-6, 40e-6)
    high = measure.tone(time, signal, 10e6, 36e-6, 40e-6)
    assert abs(low) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(low) == pytest.approx(0.3, abs=1e-3)
    assert abs(high) == pytest.approx(2e-4, rel=1e-2)
    assert np.angle(high) == pytest.approx(-np.pi / 2, abs=1e-2)


def test_tone_rejects_bad_windows():
    time = uneven_time(40e-6, 2.5e-9)
    signal = np.cos(2 * np.pi * 500e3 * time)
    with pytest.raises(MeasureError):
        measure.tone(time, signal, 500e3, 36e-6, 39e-6)
    with pytest.raises(MeasureError):
        measure.tone(time, signal, 500e3, 38e-6, 42e-6)
    with pytest.raises(MeasureError):
        measure.tone(time[::40], signal[::40], 10e6, 36e-6, 40e-6)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(time, broken, 500e3, 36e-6, 40e-6)


def test_thd_of_known_harmonics():
    time = uneven_time(16e-6, 2e-9)
    omega = 2 * np.pi * 500e3
    # the sixth harmonic lies outside the sum
    signal = (np.cos(omega * time) + 0.01 * np.cos(2 * omega * time) + 0.005 * np.sin(3 * omega * time)
              + 0.008 * np.cos(5 * omega * time) + 0.05 * np.cos(6 * omega * time))
    expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2 + 0.008 ** 2)
    assert measure.thd_db(time, signal, 500e3, 12e-6, 16e-6) == pytest.approx(expected, abs=0.01)
    with pytest.raises(MeasureError):
        measure.thd_db(time, 0 * signal, 500e3, 12e-6, 16e-6)


def test_window_mean():
    time = uneven_time(4e-6, 2e-9)
    signal = 0.6 + 0.1 * np.sin(2 * np.pi * 500e3 * time)
    assert measure.window_mean(time, signal, 0, 4e-6) == pytest.approx(0.6, abs=1e-6)


def write_outputs(path, time, differential, common):
    runs.write_wrdata(path, "time", time, {"v(outp)": common + differential / 2,
                                      "v(outn)": common - differential / 2})


def write_zdc(path, value):
    runs.write_wrdata(path, "frequency", [1e3], {"v(outp)": np.array([value / 2 + 0j]),
                                            "v(outn)": np.array([-value / 2 + 0j])})


def test_tran_post_gains_and_common_mode(tmp_path, monkeypatch):
    print("tran post script, -0.5 dB and -48 dB over 6 kOhm")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = uneven_time(40e-6, 2e-9)
    time = time[time >= 35e-6]
    swing = 10e-6 * 6000
    differential = (swing * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 500e3 * time)
                    + swing * 10 ** (-48 / 20) * np.cos(2 * np.pi * 10e6 * time))
    write_outputs(tmp_path / "tran_out.txt", time, differential, 0.62)
    write_zdc(tmp_path / "tran_zdc.txt", -6000)
    values = runs.figures(tran_post.report, tmp_path)
    assert values["gain_500k_db"] == pytest.approx(-0.5, abs=0.01)
    assert values["gain_10m_db"] == pytest.approx(-48, abs=0.05)
    assert values["out_cm_v"] == pytest.approx(0.62, abs=1e-6)
    assert values["out_cm_error_mv"] == pytest.approx(-280, abs=1e-3)


def test_tran_post_common_mode_needs_the_supply(tmp_path, monkeypatch):
    print("tran post script without SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time = uneven_time(40e-6, 2e-9)
    time = time[time >= 35e-6]
    write_outputs(tmp_path / "tran_out.txt", time, 0.06 * np.sin(2 * np.pi * 500e3 * time), 0.9)
    write_zdc(tmp_path / "tran_zdc.txt", 6000)
    with pytest.raises(MeasureError):
        runs.figures(tran_post.report, tmp_path)


def test_tran_post_fails_when_the_run_stopped_early(tmp_path):
    time = uneven_time(38e-6, 2e-9)
    write_outputs(tmp_path / "tran_out.txt", time, np.sin(2 * np.pi * 500e3 * time), 0.6)
    write_zdc(tmp_path / "tran_zdc.txt", 6000)
    with pytest.raises(MeasureError):
        runs.figures(tran_post.report, tmp_path)


def test_linearity_post(tmp_path):
    print("linearity post script, -1 dB full scale and -45 dB THD")
    time = uneven_time(16e-6, 2e-9)
    omega = 2 * np.pi * 500e3
    full = 20e-6 * 6000 * 10 ** (-1 / 20) * np.sin(omega * time)
    small = 14e-6 * 6000 * (np.sin(omega * time) + 10 ** (-45 / 20) * np.sin(3 * omega * time))
    write_outputs(tmp_path / "linearity_20u.txt", time, full, 0.6)
    write_outputs(tmp_path / "linearity_14u.txt", time, small, 0.6)
    write_zdc(tmp_path / "linearity_zdc.txt", 6000)
    values = runs.figures(linearity_post.report, tmp_path)
    assert values["gain_fs_db"] == pytest.approx(-1, abs=0.01)
    assert values["thd_db"] == pytest.approx(-45, abs=0.05)


def test_post_script_exits_non_zero_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "linearity_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout
