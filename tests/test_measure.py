import numpy as np
import pytest

from model import measure

PERIOD = 4e-9
SHIFTS = np.array([37, -12, 5, -81, 150, 0, -3, 64, -29, 11]) * 1e-12


def test_crossings_of_a_ramp_are_exact():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.4, 1.0, 0.6, 0.1, 0.9])
    assert measure.crossings(time, value, 0.5, "rising") == pytest.approx([1 + 0.1 / 0.6, 4 + 0.4 / 0.8])
    assert measure.crossings(time, value, 0.5, "falling") == pytest.approx([3.2])
    assert measure.crossings(time, value, 0.5, "both").size == 3


def test_falling_crossing_time():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 0.8, 0.0])
    assert measure.crossings(time, value, 0.5, "falling") == pytest.approx([1.375])
    assert measure.crossings(time, value, 0.5, "rising").size == 0


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 2.5e9 * time + 0.3)
    assert measure.frequency(time, value, 0.35, 1e-9, 9e-9) == pytest.approx(2.5e9, rel=1e-5)
    assert measure.frequency(time, value, 0.35, 1e-9, 9e-9) != pytest.approx(1.25e9, rel=0.05)


def test_frequency_needs_crossings():
    time = np.linspace(0, 10e-9, 2001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 0.2e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.35, 0.0, 10e-9)


def test_phase_errors_recover_unequal_shifts():
    ref = np.arange(SHIFTS.size) * PERIOD
    fb = ref + SHIFTS
    assert measure.phase_errors(ref, fb) == pytest.approx(SHIFTS, abs=1e-18)


def test_phase_errors_in_swapped_order_are_negated():
    ref = np.arange(SHIFTS.size) * PERIOD
    fb = ref + SHIFTS
    assert measure.phase_errors(fb, ref) == pytest.approx(-SHIFTS, abs=1e-18)


def test_pair_returns_partners_in_the_order_given():
    ref = np.arange(SHIFTS.size) * PERIOD
    fb = ref + SHIFTS
    first, second = measure.pair(ref, fb)
    assert first == pytest.approx(ref, abs=1e-18)
    assert second == pytest.approx(fb, abs=1e-18)
    first, second = measure.pair(fb, ref)
    assert first == pytest.approx(fb, abs=1e-18)
    assert second == pytest.approx(ref, abs=1e-18)


def test_feedback_lagging_is_positive():
    ref = np.arange(5) * PERIOD
    assert np.all(measure.phase_errors(ref, ref + 20e-12) > 0)
    assert np.all(measure.phase_errors(ref, ref - 20e-12) < 0)


def test_phase_errors_with_missing_edges():
    ref = np.arange(6) * PERIOD
    fb = np.delete(ref + SHIFTS[:6], 3)
    errors = measure.phase_errors(ref, fb)
    assert errors[[0, 1, 2, 4, 5]] == pytest.approx(SHIFTS[[0, 1, 2, 4, 5]], abs=1e-18)
    assert errors[3] == pytest.approx(SHIFTS[2] - PERIOD, abs=1e-18)


def test_count_match_counts_each_list():
    ref = np.arange(10) * PERIOD
    fb = np.arange(12) * PERIOD * 10 / 12
    assert measure.count_match(ref, fb, (0.5 * PERIOD, 9.5 * PERIOD)) == (9, 11)
    assert measure.count_match(fb, ref, (0.5 * PERIOD, 9.5 * PERIOD)) == (11, 9)
    with pytest.raises(measure.MeasureError):
        measure.count_match(ref, fb, (1e-9, 1e-9))


def lock_sequence(wander):
    ref = np.arange(40) * PERIOD
    return ref, ref + 3e-12 + wander


def test_locked_sequence():
    wander = np.linspace(-0.9e-12, 0.9e-12, 40)
    assert measure.locked(*lock_sequence(wander))


def test_drifting_sequence_is_not_locked():
    assert not measure.locked(*lock_sequence(np.arange(40) * 0.15e-12))


def test_lock_wander_limit_is_two_picoseconds():
    step = np.zeros(40)
    step[30:] = 1.9e-12
    assert measure.locked(*lock_sequence(step))
    step[30:] = 2.1e-12
    assert not measure.locked(*lock_sequence(step))


def test_early_wander_is_outside_the_window():
    wander = np.zeros(40)
    wander[:15] = 30e-12
    assert measure.locked(*lock_sequence(wander))


def test_slipped_cycle_is_not_locked():
    ref, fb = lock_sequence(np.zeros(40))
    assert not measure.locked(ref, np.delete(fb, 30))


def test_fast_feedback_is_not_locked():
    ref = np.arange(40) * PERIOD
    fb = np.arange(42) * PERIOD * 40 / 42
    assert not measure.locked(ref, fb)


def test_locked_needs_enough_cycles():
    ref = np.arange(15) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.locked(ref, ref)
