"""Auto-mode bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import autotune  # noqa: E402
import measure  # noqa: E402
import tuner_faults  # noqa: E402


def step(final=0.8, start=1.0, tau=5e-6, release=6e-6, end=100e-6, grid=10e-9):
    time = np.arange(0, end + grid / 2, grid)
    wave = np.where(time < release, start, final + (start - final) * np.exp(-(time - release) / tau))
    return time, wave


def test_settle_time_of_a_first_order_step():
    print("settle: first-order step, tau 5 us, 1% band")
    time, wave = step()
    settle = measure.settle_time(time, wave, 6e-6, 100e-6, 0.8, 0.01)
    assert settle == pytest.approx(5e-6 * math.log(0.2 / 0.008), abs=20e-9)


def test_settle_time_never_inside_reads_inf():
    time, wave = step(tau=200e-6)
    assert measure.settle_time(time, wave, 6e-6, 100e-6, 0.8, 0.01) == math.inf


def test_settle_time_needs_samples_in_its_window():
    time, wave = step()
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, wave, 200e-6, 300e-6, 0.8, 0.01)


def test_crossings_are_found_in_their_direction():
    time = np.arange(0, 10e-6, 10e-9)
    wave = np.where((time > 2e-6) & (time < 5e-6), 1.8, 0.0)
    assert measure.crossing(time, wave, 0.9, 0) == pytest.approx(2e-6, abs=20e-9)
    assert measure.crossing(time, wave, 0.9, 0, rising=False) == pytest.approx(5e-6, abs=20e-9)
    assert measure.crossing(time, wave, 0.9, 3e-6) is None
    assert measure.crossing(time, np.zeros_like(time), 0.9, 0) is None


def test_limit_cycle_of_a_ripple_that_averages_out():
    """A ripple of whole periods in every 2 us window leaves no spread."""
    time = np.arange(0, 100e-6, 10e-9)
    vc = 0.8 + 1e-3 * np.sin(2 * np.pi * 500e3 * time)
    assert autotune.limit_cycle_pct(time, vc, 91e-6, 0.8) < 1e-4


def test_limit_cycle_of_a_slow_drift():
    time = np.arange(0, 100e-6, 10e-9)
    vc = 0.8 + 8e-3 * time / 100e-6
    assert autotune.limit_cycle_pct(time, vc, 91e-6, 0.8) == pytest.approx(0.38, rel=0.02)


def test_faults_start_and_end_in_the_low_half_of_a_clock_period():
    for instant in (tuner_faults.CLOCK_STOP_S, tuner_faults.CLOCK_START_S):
        phase = (instant / tuner_faults.CLOCK_S) % 1
        assert 0.5 < phase < 1


def test_each_fault_leaves_room_for_ready_to_return():
    """ready returns 1152 cycles after the phases, 60 us, so every window must be longer."""
    for name, start, end, stop in tuner_faults.FAULTS:
        print(f"{name}: {(stop - end) * 1e6:.1f} us after the fault")
        assert stop - end > 65e-6
    assert tuner_faults.RUN_S > tuner_faults.FAULTS[-1][3]
