from pathlib import Path

import numpy as np
import pytest

from bench import ramp
from model import measure

CASES = Path(__file__).parent / "cases"


def record(name):
    data = np.genfromtxt(CASES / name, delimiter=",", names=True)
    return data["time_s"], data["error_ps"], data["band"], data["lock"]


def test_peak_error_at_the_reference_edges_of_a_known_record():
    time, error, _, _ = record("ramp_record.csv")
    edges, errors = ramp.edge_errors(time, error, first=0.0, start=3e-9, stop=12e-9, period=1e-9)
    assert edges == pytest.approx(np.arange(3, 13) * 1e-9)
    assert errors * 1e12 == pytest.approx([8, 4, -6, -22, -10, 2, 6, 14, 10, 8])
    assert ramp.peak(errors) == pytest.approx(22e-12)


def test_peak_error_between_samples_is_interpolated():
    time, error, _, _ = record("ramp_record.csv")
    _, errors = ramp.edge_errors(time, error, first=0.5e-9, start=3e-9, stop=12e-9, period=1e-9)
    assert errors[0] == pytest.approx(6e-12)
    assert ramp.peak(errors) == pytest.approx(16e-12)


def test_peak_takes_the_larger_of_either_sign_in_both_orders():
    assert ramp.peak([5e-12, -9e-12, 3e-12]) == pytest.approx(9e-12)
    assert ramp.peak([-3e-12, 9e-12, -5e-12]) == pytest.approx(9e-12)


def test_truncated_error_record_fails():
    time, error, _, _ = record("ramp_record_truncated.csv")
    with pytest.raises(measure.MeasureError):
        ramp.edge_errors(time, error, first=0.0, start=3e-9, stop=12e-9, period=1e-9)


def test_garbled_error_record_fails():
    time, error, _, _ = record("ramp_record.csv")
    with pytest.raises(measure.MeasureError):
        ramp.edge_errors(time, error[:-1], first=0.0, start=3e-9, stop=12e-9, period=1e-9)
    error = error.copy()
    error[4] = np.nan
    with pytest.raises(measure.MeasureError):
        ramp.edge_errors(time, error, first=0.0, start=3e-9, stop=12e-9, period=1e-9)
    with pytest.raises(measure.MeasureError):
        ramp.peak([])


def test_band_changes_after_lock_in_both_orders():
    time, _, band, _ = record("ramp_record.csv")
    assert ramp.band_changes(time, band, after=3e-9) == 2
    assert ramp.band_changes(time, band, after=0.0) == 4
    assert ramp.band_changes([0, 1, 2], [6, 6, 7], after=0) == 1
    assert ramp.band_changes([0, 1, 2], [7, 7, 6], after=0) == 1
    assert ramp.band_changes([0, 1, 2], [7, 7, 7], after=0) == 0


def test_band_record_that_ends_before_lock_fails():
    time, _, band, _ = record("ramp_record_truncated.csv")
    with pytest.raises(measure.MeasureError):
        ramp.band_changes(time, band, after=8e-9)
    with pytest.raises(measure.MeasureError):
        ramp.band_changes(time, band[:-1], after=0.0)


def test_lock_held_to_the_end():
    time, _, _, lock = record("ramp_record.csv")
    rose, held = ramp.lock_record(time, lock, stop=12e-9)
    assert rose == pytest.approx(3e-9)
    assert held


def test_lock_that_drops_or_ends_early_is_not_held():
    time, _, _, lock = record("ramp_record.csv")
    dropped = lock.copy()
    dropped[9] = 0
    assert ramp.lock_record(time, dropped, stop=12e-9) == (pytest.approx(3e-9), False)
    time, _, _, lock = record("ramp_record_truncated.csv")
    assert not ramp.lock_record(time, lock, stop=12e-9)[1]
    assert ramp.lock_record(time, np.zeros_like(lock), stop=12e-9) == (None, False)


def square(time, f0, excess):
    phase = f0 * time + f0 * 1e-12 * excess
    return 0.35 * (1 + np.tanh(60 * np.sin(np.pi * phase)))


def test_div2_count_matches_the_phase_at_a_short_step():
    f0 = 4e9
    time = np.arange(0, 20e-9, 100e-12) + 1e-12
    excess = np.linspace(0, 300, time.size)
    slip, counted = ramp.div2_phase_slip(time, square(time, f0, excess), excess, f0, 0.35)
    assert slip == 0
    assert counted == 40


def test_div2_count_misses_edges_at_a_long_step():
    f0 = 4e9
    time = np.arange(0, 20e-9, 310e-12) + 1e-12
    excess = np.zeros(time.size)
    slip, _ = ramp.div2_phase_slip(time, square(time, f0, excess), excess, f0, 0.35)
    assert slip < 0


def test_div2_count_of_a_flat_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        ramp.div2_phase_slip(time, np.zeros(11), np.zeros(11), 4e9, 0.35)


def test_vctrl_range_after_lock():
    time, error, _, _ = record("ramp_record.csv")
    vctrl = 0.40 + error * 1e-3
    assert ramp.vctrl_range(time, vctrl, after=3e-9) == (pytest.approx(0.378), pytest.approx(0.414))
    with pytest.raises(measure.MeasureError):
        ramp.vctrl_range(time, vctrl, after=13e-9)
    with pytest.raises(measure.MeasureError):
        ramp.vctrl_range(time, vctrl[:-2], after=0.0)


def run(divide, held=True, window_left=False, error=20e-12):
    return {
        "divide": divide, "band": 6, "code": 36, "flags": [], "held": held and not window_left,
        "flag_held": held, "window_left": window_left, "lock_time": 2.49e-6, "band_changes": 0,
        "vctrl_range": (0.38, 0.45), "phase_error": error, "tracking": error / 2,
        "static_other": error / 2, "error_at_start": 10e-12, "div2_edges": 1000,
    }


def figures(lines):
    return {name: value for name, value, _ in lines}


def test_summary_takes_the_worse_run_in_both_orders():
    for runs in ([run(10, error=12e-12), run(16, error=25e-12)], [run(16, error=25e-12), run(10, error=12e-12)]):
        printed = figures(ramp.summary(runs, 125.0))
        assert printed["lock_held"] == 1
        assert printed["phase_error_ps"] == pytest.approx(25.0)
        assert printed["phase_error_n10_ps"] == pytest.approx(12.0)


def test_summary_of_a_run_that_left_the_window_or_lost_lock_has_no_phase_error():
    printed = figures(ramp.summary([run(10), run(16, window_left=True)], 125.0))
    assert printed["lock_held"] == 0
    assert printed["lock_flag_held_n16"] == 1
    assert printed["window_left_n16"] == 1
    assert "phase_error_ps" not in printed
    failed = {"divide": 16, "band": 7, "code": 0, "flags": ["search_fail"], "held": False,
              "lock_time": None, "div2_edges": 1000}
    printed = figures(ramp.summary([run(10), failed], 125.0))
    assert printed["lock_held"] == 0
    assert printed["search_fail_n16"] == 1
    assert "band_changes" not in printed and "phase_error_ps" not in printed
