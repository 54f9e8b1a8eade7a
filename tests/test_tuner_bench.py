"""Tuner bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import tuner  # noqa: E402

TUNER_LINES = """* tuner
.subckt tuner vdd vss vcm nbias pbias ph1 ph2 hold rst_n auto vc missing
xnor_n4 run missing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmiss_n1 missing alive1 mq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xcsa1 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsa2 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xcsb1 csb vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63
xout_n vc auto vf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xout_p vc autob vf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
.ends tuner
""".splitlines()[1:]


def step_vc(final=0.8, start=1.1, tau=5e-6, release=2e-6, end=80e-6, step=10e-9):
    time = np.arange(0, end + step / 2, step)
    vc = np.where(time < release, start, final + (start - final) * np.exp(-(time - release) / tau))
    return time, vc


def test_settling_reads_a_first_order_step():
    """A step of 0.3 V on 0.8 V enters 1% after tau * ln(0.3 / 0.008)."""
    print("settling: first-order step, tau 5 us")
    time, vc = step_vc(end=200e-6)
    final, settle, cycle = tuner.settling(time, vc)
    assert final == pytest.approx(0.8, rel=1e-6)
    assert settle == pytest.approx(5e-6 * math.log(0.3 / 0.008), rel=0.02)
    assert cycle < 1e-6


def test_settling_reads_a_limit_cycle():
    print("settling: 1 mV at 50 kHz on 0.8 V")
    time, vc = step_vc()
    vc = vc + 1e-3 * np.sin(2 * np.pi * 50e3 * time)
    _, _, cycle = tuner.settling(time, vc)
    assert cycle == pytest.approx(0.25, rel=0.1)


def test_settling_refuses_a_short_run():
    time, vc = step_vc(end=40e-6)
    with pytest.raises(measure.MeasureError, match="too short"):
        tuner.settling(time, vc)


def test_settling_refuses_a_garbled_waveform():
    time, vc = step_vc()
    vc[100] = np.nan
    with pytest.raises(measure.MeasureError):
        tuner.settling(time, vc)


def charge_values(**changes):
    values = {"csa_ph1": 1.0, "ga_ph1": 1.0, "csb_ph1": 0.8, "gb_ph1": 0.8,
              "csa_ph2": 0.9, "suma_ph2": 0.9, "csb_ph2": 0.9, "sumb_ph2": 0.9}
    values.update(changes)
    return values


def test_charge_error_reads_the_worst_phase_in_both_orders():
    """0.1 mV left on a swing of 100 mV is 0.1%, and the larger of two residues counts."""
    print("charge: residues of 0.1 mV and 0.2 mV in both orders")
    first = tuner.charge_error_pct(charge_values(csa_ph2=0.9001, csb_ph1=0.8002))
    second = tuner.charge_error_pct(charge_values(csa_ph2=0.9002, csb_ph1=0.8001))
    assert first == pytest.approx(0.2, rel=1e-3)
    assert second == pytest.approx(0.2, rel=1e-3)
    assert tuner.charge_error_pct(charge_values()) == 0


def test_charge_error_refuses_no_swing():
    with pytest.raises(measure.MeasureError, match="no charge moved"):
        tuner.charge_error_pct(charge_values(ga_ph1=0.9, csa_ph1=0.9))


def test_figures_reads_each_name_once():
    text = "note = x y\nload_pf = 30.5\nf3db = 2.1e6\n"
    assert tuner.figures(text, ["load_pf", "f3db"], "case") == {"load_pf": 30.5, "f3db": 2.1e6}
    with pytest.raises(measure.MeasureError, match="no f3db"):
        tuner.figures("load_pf = 30.5\n", ["load_pf", "f3db"], "case")
    with pytest.raises(measure.MeasureError, match="twice"):
        tuner.figures("f3db = 1\nf3db = 2\n", ["f3db"], "case")
    with pytest.raises(measure.MeasureError, match="not a number"):
        tuner.figures("f3db = abc\n", ["f3db"], "case")


def test_opened_tuner_cuts_the_output_and_holds_the_flag_low():
    print("opened tuner: output gate onto vc_out, missing flag held low")
    text = tuner.opened_tuner(TUNER_LINES)
    lines = text.splitlines()
    assert lines[1].split()[-1] == "vc_out"
    assert "xout_n vc_out auto vf vss" in text and "xout_p vc_out autob vf vdd" in text
    assert "xnor_n4 run vss vss vss" in text
    assert "xmiss_n1 missing_open alive1 mq vss" in text
    assert "rsc_a ra suma {rsc}" in text and "rsc_b rb sumb {rsc}" in text


def test_opened_tuner_refuses_a_tuner_without_its_output_gate():
    lines = [line for line in TUNER_LINES if not line.startswith("xout_p")]
    with pytest.raises(measure.MeasureError, match="transmission gate"):
        tuner.opened_tuner(lines)


def test_switched_capacitors_are_those_on_csa():
    devices = tuner.switched_capacitors(TUNER_LINES)
    assert [device.split()[0] for device in devices] == ["xcsa1", "xcsa2"]
    with pytest.raises(measure.MeasureError):
        tuner.switched_capacitors([line for line in TUNER_LINES if "csa" not in line])


def test_cell_lines_finds_one_cell():
    text = "\n".join(["* other", ".subckt other a b", ".ends other"] + TUNER_LINES)
    assert tuner.cell_lines(text, "tuner", "case")[0].startswith(".subckt tuner")
    with pytest.raises(measure.MeasureError, match="no .ends"):
        tuner.cell_lines(".subckt tuner a b\nr1 a b 1\n", "tuner", "case")
    with pytest.raises(measure.MeasureError, match="0 definitions"):
        tuner.cell_lines(".subckt other a b\n.ends\n", "tuner", "case")


def test_lock_resistor_finds_the_balance():
    """An integrator's output swings rail to rail across the resistor that balances it."""
    print("lock resistor: balance at 1.15 times nominal")

    def loop_out(rsc):
        return float(np.clip(0.8 + 1e4 * (1.15 - rsc / 40e3), 0.5, 1.5))

    rsc, out = tuner.lock_resistor(loop_out, 40e3, 0.8)
    assert rsc / 40e3 == pytest.approx(1.15, rel=1e-3)
    assert out == loop_out(rsc)
    assert abs(out - 0.8) < 0.05
    with pytest.raises(measure.MeasureError, match="misses"):
        tuner.lock_resistor(lambda rsc: 1.5, 40e3, 0.8)


def test_closed_loop_density_divides_by_one_plus_the_loop():
    freq = np.logspace(2, 7, 51)
    loop = 1e5 / (1j * freq)
    density = np.ones(11) * 1e-6
    noise_freq = np.logspace(3, 6, 11)
    closed = tuner.closed_loop_density(freq, loop, noise_freq, density)
    assert closed[0] == pytest.approx(1e-6 / abs(1 + 1e5 / (1j * 1e3)), rel=1e-3)
    assert closed[-1] == pytest.approx(1e-6 / abs(1 + 1e5 / (1j * 1e6)), rel=1e-3)
    with pytest.raises(measure.MeasureError, match="loop gain does not cover"):
        tuner.closed_loop_density(freq, loop, np.logspace(1, 6, 11), density)
    with pytest.raises(measure.MeasureError, match="differ in length"):
        tuner.closed_loop_density(freq, loop[:-1], noise_freq, density)


def test_input_referred_noise_scales_with_the_transfer():
    """A flat 1 uV/rtHz on vc through a transfer of 1e-3 of the transimpedance is 1 pA/rtHz."""
    freq = np.logspace(2, 7, 51)
    loop = np.full(51, 1e-9 + 0j)
    noise_freq = np.logspace(3, 6.5, 36)
    density = np.full(36, 1e-6)
    zin = (freq, np.full(51, 6e3 + 0j))
    hvc = (freq, np.full(51, 6.0 + 0j))
    rms = tuner.input_referred_rms(freq, loop, noise_freq, density, hvc, zin, 1e3, 2.1e6)
    assert rms == pytest.approx(1e-6 * 1e-3 * math.sqrt(2.1e6 - 1e3), rel=1e-3)


def test_run_filter_asks_only_for_the_sweeps_it_needs(tmp_path, monkeypatch):
    print("filter runs: switches for the load, the cutoff and the transfers")
    decks = []

    def run(deck, directory, log_name):
        decks.append(deck)
        return ""

    monkeypatch.setattr(tuner.simulate, "run", run)
    tuner.run_filter(tmp_path, 0.9, "tuner_load.log", load=True)
    assert (tmp_path / "tuner_vc.spice").read_text() == (
        ".param vc_set=0.90000\n.param load_sweep=1 cutoff_sweep=0 transfer_sweeps=0\n")
    tuner.run_filter(tmp_path, 0.776498, "tuner_filter.log", cutoff=True, transfers=True)
    assert (tmp_path / "tuner_vc.spice").read_text() == (
        ".param vc_set=0.77650\n.param load_sweep=0 cutoff_sweep=1 transfer_sweeps=1\n")
    assert decks == ["benches/tuner_filter.sp"] * 2
