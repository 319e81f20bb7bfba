from pathlib import Path

import numpy as np
import pytest

from bench import ramp, ring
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


def test_div2_count_ignores_a_drifting_lag_and_the_first_crossing():
    # the model's excess phase misses a slow lag of up to 0.6 cycle, and div2 starts with a
    # crossing that no even phase matches; neither is a skipped edge
    f0 = 4e9
    time = np.arange(0, 40e-9, 20e-12) + 1e-12
    lag = 0.6 * time / 40e-9
    wave = square(time, f0, 1e12 * lag / f0)
    wave[:3] = 0.0
    wave[3:8] = 0.7
    slip, _ = ramp.div2_phase_slip(time, wave, np.zeros(time.size), f0, 0.35)
    assert slip == 0


def test_div2_count_finds_one_dropped_edge():
    f0 = 4e9
    time = np.arange(0, 20e-9, 20e-12) + 1e-12
    excess = np.zeros(time.size)
    wave = square(time, f0, excess)
    gap = (time > 10.45e-9) & (time < 10.8e-9)
    wave[gap] = 0.0
    slip, counted = ramp.div2_phase_slip(time, wave, excess, f0, 0.35)
    assert slip == -1
    assert counted == 39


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
        "static": 0.4 * error, "static_other": error / 2, "error_at_start": 10e-12, "div2_edges": 1000,
    }


def figures(lines):
    return {name: value for name, value, _ in lines}


def test_summary_takes_the_worse_run_in_both_orders():
    for runs in ([run(10, error=12e-12), run(16, error=25e-12)], [run(16, error=25e-12), run(10, error=12e-12)]):
        printed = figures(ramp.summary(runs, 125.0))
        assert printed["lock_held"] == 1
        assert printed["phase_error_ps"] == pytest.approx(25.0)
        assert printed["phase_error_n10_ps"] == pytest.approx(12.0)
        assert printed["static_error_ps"] == pytest.approx(10.0)
        assert printed["static_error_n10_ps"] == pytest.approx(4.8)
        assert printed["tracking_error_ps"] == pytest.approx(12.5)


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


CONTROLS = [0.30, 0.34, 0.40, 0.44, 0.50]
LOCKS_V = (0.40, 0.42, 0.38, 0.44, 0.37, 0.40, 0.40, 0.40)
COLD_GAIN = 5e9
RISE = ramp.HOT - ramp.COLD


def ring_table(linear=-1e-3, square=-2e-6, ratio=0.8, temps=ramp.TEMPS):
    """Band b is centred near 2.0 + 0.5 b GHz, and its frequency at its cold lock point goes
    as exp(linear*(T+40) + square*(T+40)^2); its gain moves linearly to ratio times the cold
    gain at 125 C. linear, square and ratio are one for all bands or one a band."""
    linear, square, ratio = (np.broadcast_to(value, 8) for value in (linear, square, ratio))
    table = {}
    for temp in temps:
        rise = temp - ramp.COLD
        curves = {}
        for band in range(8):
            scale = np.exp(linear[band] * rise + square[band] * rise**2)
            gain = COLD_GAIN * (1 + (ratio[band] - 1) * rise / RISE)
            frequency = (2.0e9 + 0.5e9 * band) * scale + gain * (np.array(CONTROLS) - LOCKS_V[band])
            curves[band] = ring.gain_figures(band, CONTROLS, frequency, np.zeros(5), 0.0)
        table[temp] = curves
    return table


def test_lock_drift_of_a_known_band():
    # 3.0 GHz locks cold at 0.38 V in band 2, whose centre tap is 3.1 GHz
    figures = ramp.lock_drift(ring_table(), 3.0e9)
    assert figures["band"] == 2
    assert figures["vctrl"] == pytest.approx(0.38, abs=1e-6)
    assert figures["drift_pct"] == pytest.approx((np.exp(-1e-3 * RISE - 2e-6 * RISE**2) - 1) * 100, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(-19.704, abs=1e-3)
    # d ln f / dT is largest at 125 C: 1e-3 + 2 * 2e-6 * 165 per C
    assert figures["slope_pct_per_c"] == pytest.approx(0.166, rel=1e-6)
    assert figures["slope_cold_pct_per_c"] == pytest.approx(-0.1, rel=1e-6)
    assert figures["gain_ratio"] == pytest.approx(0.8, rel=1e-6)
    rises = np.array(ramp.TEMPS) - ramp.COLD
    gains = COLD_GAIN * (1 - 0.2 * rises / RISE)
    frequencies = 3.0e9 * np.exp(-1e-3 * rises - 2e-6 * rises**2)
    assert figures["kvco_per_f"] == pytest.approx(gains / frequencies, rel=1e-6)
    assert figures["kvco_per_f"][0] == pytest.approx(5 / 3, rel=1e-6)


def test_lock_drift_of_a_rising_band_keeps_its_sign():
    figures = ramp.lock_drift(ring_table(linear=0.5e-3, square=0.0, ratio=1.25), 2.5e9)
    assert figures["band"] == 1
    assert figures["vctrl"] == pytest.approx(0.42, abs=1e-6)
    assert figures["drift_pct"] == pytest.approx((np.exp(0.5e-3 * RISE) - 1) * 100, rel=1e-6)
    assert figures["slope_pct_per_c"] == pytest.approx(0.05, rel=1e-6)
    assert figures["slope_cold_pct_per_c"] == pytest.approx(0.05, rel=1e-6)
    assert figures["gain_ratio"] == pytest.approx(1.25, rel=1e-6)


def test_lock_drift_takes_the_temperatures_in_any_order():
    table = ring_table()
    given = ramp.lock_drift(table, 3.5e9, temps=(ramp.HOT, ramp.COLD, ramp.ROOM))
    assert given["drift_pct"] == pytest.approx(ramp.lock_drift(table, 3.5e9)["drift_pct"])
    assert given["drift_pct"] < 0 and given["gain_ratio"] < 1


def test_drift_summary_takes_the_worst_target_in_both_orders():
    # targets 2.5, 3.0, 3.5 and 4.0 GHz lock in bands 1 to 4
    linear = [0, 0.2e-3, -0.3e-3, -0.1e-3, 0.05e-3, 0, 0, 0]
    square = [0, 0, 0, 0, 2e-6, 0, 0, 0]
    ratio = [1, 1.1, 0.75, 0.9, 1.3, 1, 1, 1]
    table = ring_table(linear, square, ratio)
    expected_slope = (0.05e-3 + 4e-6 * RISE) * 100
    for targets in (ring.TARGETS_HZ, ring.TARGETS_HZ[::-1]):
        printed = figures(ramp.drift_summary(table, targets))
        assert printed["lock_targets"] == 4
        assert printed["drift_lock_pct"] == pytest.approx((np.exp(0.05e-3 * RISE + 2e-6 * RISE**2) - 1) * 100)
        assert printed["drift_lock_pct_2g5"] == pytest.approx((np.exp(0.2e-3 * RISE) - 1) * 100)
        assert printed["drift_lock_pct_3g0"] == pytest.approx((np.exp(-0.3e-3 * RISE) - 1) * 100)
        assert printed["drift_slope_pct_per_c"] == pytest.approx(expected_slope)
        assert printed["drift_slope_pct_per_c_3g0"] == pytest.approx(0.03)
        assert printed["gain_ratio_min"] == pytest.approx(0.75)
        assert printed["gain_ratio_max"] == pytest.approx(1.3)
        assert printed["gain_ratio_3g5"] == pytest.approx(0.9)
        assert printed["lock_band_4g0"] == 4

    # the most negative drift is the worst where it is the larger in size
    linear[2] = -0.6e-3
    for targets in (ring.TARGETS_HZ, ring.TARGETS_HZ[::-1]):
        printed = figures(ramp.drift_summary(ring_table(linear, square, ratio), targets))
        assert printed["drift_lock_pct"] == pytest.approx((np.exp(-0.6e-3 * RISE) - 1) * 100)


def test_kvco_per_f_spans_the_targets_and_temperatures():
    # 6 GHz/V over 2.5 GHz at 125 C is the highest, 5 GHz/V over 4.0 GHz at -40 C the lowest
    table = ring_table(linear=0.0, square=0.0, ratio=1.2)
    for targets in (ring.TARGETS_HZ, ring.TARGETS_HZ[::-1]):
        printed = figures(ramp.drift_summary(table, targets))
        assert printed["kvco_per_f_max"] == pytest.approx(2.4)
        assert printed["kvco_per_f_min"] == pytest.approx(1.25)
        assert printed["kvco_per_f_max_4g0"] == pytest.approx(1.5)
        assert printed["kvco_per_f_min_4g0"] == pytest.approx(1.25)
        assert printed["drift_lock_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_target_outside_its_band_prints_nothing_of_its_own():
    # 6.2 GHz is above band 7, which ends at 6.0 GHz
    printed = figures(ramp.drift_summary(ring_table(), (2.5e9, 6.2e9)))
    assert printed["lock_targets"] == 1
    assert "drift_lock_pct_2g5" in printed
    assert not [name for name in printed if name.endswith("_6g2")]
    assert printed["drift_lock_pct"] == pytest.approx(printed["drift_lock_pct_2g5"])


def test_no_target_with_a_lock_point_fails():
    with pytest.raises(measure.MeasureError, match="no target"):
        ramp.drift_summary(ring_table(), (1.0e9, 6.2e9))


def test_garbled_ring_table_fails():
    table = ring_table()
    short = table[ramp.HOT][2]
    table[ramp.HOT][2] = ring.gain_figures(2, CONTROLS[:3], short["f_hz"][:3], np.zeros(3), 0.0)
    with pytest.raises(measure.MeasureError, match="points"):
        ramp.drift_summary(table)

    table = ring_table()
    del table[ramp.ROOM][3]
    with pytest.raises(measure.MeasureError, match="no curve"):
        ramp.drift_summary(table)

    table = ring_table()
    del table[ramp.ROOM]
    with pytest.raises(measure.MeasureError):
        ramp.lock_drift(table, 3.0e9, temps=(ramp.COLD, ramp.HOT))

    table = ring_table()
    table[ramp.COLD][5]["f_hz"] = table[ramp.COLD][5]["f_hz"].copy()
    table[ramp.COLD][5]["f_hz"][1] = np.nan
    with pytest.raises(measure.MeasureError):
        ramp.drift_summary(table)

    table = ring_table()
    table[ramp.HOT][4]["vctrl"] = np.array(CONTROLS) + 0.01
    with pytest.raises(measure.MeasureError, match="same vctrl"):
        ramp.drift_summary(table)


def test_blocks_take_every_block_at_three_temperatures_and_the_worst_seed_at_two(monkeypatch, tmp_path):
    asked, ran = [], []

    def characterise(corner, folder, temps=None):
        asked.extend(temps)
        return {temp: {} for temp in temps}, 3.0

    def side_by_side(function, jobs):
        ran.extend(jobs)
        return [({}, 1.0) for _ in jobs]

    monkeypatch.setattr(ring, "characterise", characterise)
    monkeypatch.setattr(ramp.model, "side_by_side", side_by_side)
    monkeypatch.setattr(ramp.model, "end_offsets", lambda corner, figures, end: ({1: 2e-12, 2: -3e-12}, 0.0, 0.0))
    measured, curves, worst = ramp.measure_blocks({"temp": 25.0, "vdd": 0.7}, tmp_path, ramp.HOT)
    assert asked == [-40.0, 25.0, 125.0]
    assert sorted(curves) == [-40.0, 25.0, 125.0]
    for name in ("regulator", "edge", "pump", "preset"):
        assert sorted(temp for kind, temp, _, _ in ran if kind == name) == [-40.0, 25.0, 125.0]
    every = [group for kind, temp, _, group in ran if kind == "seeds" and temp == ramp.HOT]
    assert sorted(seed for group in every for seed in group if seed) == list(ramp.model.SEEDS)
    assert sorted(temp for kind, temp, _, group in ran if kind == "seeds" and group == [0, 2]) == [-40.0, 25.0]
    assert worst == 2
    assert measured["cpu"]["ring"] == pytest.approx(3.0)


def fitted_blocks(table, temps):
    """Model blocks whose oscillator tables come from the ring table at temps."""
    controls = tuple(CONTROLS)
    tables = {temp: tuple(ramp.model.window_table(table[temp][band], controls) for band in range(8))
              for temp in temps}
    lsb = (0.7e-6,) * 3
    values = dict(vdd=0.7, res_scale=1.0, cap_scale=1.0, controls=controls, ring_cold=tables[temps[0]],
                  ring_hot=tables[temps[-1]], pump_controls=(0.30, 0.39, 0.50), up_cold=lsb, up_hot=lsb,
                  down_cold=lsb, down_hot=lsb, tcold=temps[0], thot=temps[-1])
    if len(temps) == 3:
        values.update(ring_room=tables[temps[1]], troom=temps[1])
    return ramp.loop_model.Blocks(**values)


def test_model_slope_follows_the_curved_ring_and_the_line_does_not():
    # ln f = -1e-3 (T + 40) + 4e-6 (T + 40)^2 at the lock point: +0.06 %/C at 125 C but
    # -0.1 %/C at -40 C, where a line between the ends gives only (ln f(125) - ln f(-40))/165
    table = ring_table(linear=-1e-3, square=4e-6, ratio=1.0)
    line = (-1e-3 * RISE + 4e-6 * RISE**2) / RISE * 100
    for targets in (ring.TARGETS_HZ, ring.TARGETS_HZ[::-1]):
        printed = figures(ramp.slope_summary(table, fitted_blocks(table, ramp.TEMPS), targets))
        assert printed["ring_slope_cold_pct_per_c_3g0"] == pytest.approx(-0.1, rel=1e-6)
        assert printed["line_slope_pct_per_c_3g0"] == pytest.approx(line, rel=1e-6)
        # the model is quadratic in f, not in ln f, which differs by 2.3% here
        assert printed["model_slope_ratio_3g0"] == pytest.approx(1.0, abs=0.03)
        assert 0.97 < printed["model_slope_ratio_min"] <= printed["model_slope_ratio_max"] < 1.03

        straight = figures(ramp.slope_summary(table, fitted_blocks(table, (ramp.COLD, ramp.HOT)), targets))
        end_ratio = np.exp(-1e-3 * RISE + 4e-6 * RISE**2)
        assert straight["model_slope_cold_pct_per_c_3g0"] == pytest.approx((end_ratio - 1) / RISE * 100, rel=1e-4)
        assert straight["model_slope_ratio_max"] < 0.5


def test_model_slope_ratio_keeps_its_sign():
    # a ring rising cold against a model falling there gives a negative ratio
    rising = ring_table(linear=0.5e-3, square=0.0, ratio=1.0)
    falling = ring_table(linear=-0.5e-3, square=0.0, ratio=1.0)
    printed = figures(ramp.slope_summary(rising, fitted_blocks(falling, ramp.TEMPS), (3.0e9,)))
    assert printed["model_slope_ratio_3g0"] == pytest.approx(-1.0, rel=0.02)
    assert printed["model_slope_ratio_min"] == printed["model_slope_ratio_max"]


def test_slope_summary_without_a_lock_point_fails():
    table = ring_table()
    with pytest.raises(measure.MeasureError, match="no target"):
        ramp.slope_summary(table, fitted_blocks(table, ramp.TEMPS), (1.0e9, 6.2e9))
    del table[ramp.ROOM]
    with pytest.raises(measure.MeasureError):
        ramp.slope_summary(table, fitted_blocks(ring_table(), ramp.TEMPS), (3.0e9,))
