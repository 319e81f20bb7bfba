import numpy as np
import pytest

from bench import ring
from model import measure

CONTROLS = [0.30, 0.34, 0.40, 0.44, 0.50]


def linear_curve(band, bottom_hz, top_hz):
    frequency = bottom_hz + (top_hz - bottom_hz) * (np.array(CONTROLS) - 0.30) / 0.20
    return ring.gain_figures(band, CONTROLS, frequency, np.full(5, 1e-3), 0.0)


def eight_phases(frequency, stop, step=1e-12, duty=0.5, skew=None, order=range(8)):
    """Eight clocks, clk k delayed by k eighths of a period, with optional skew (s) per clock."""
    time = np.arange(0.0, stop, step)
    skew = np.zeros(8) if skew is None else np.asarray(skew)
    waves = {"time": time}
    for slot, index in enumerate(order):
        phase = (frequency * (time - skew[index]) - slot / 8) % 1.0
        high = phase < duty
        # 10 ps edges, so the crossings fall between samples
        edge = np.clip(np.minimum(phase, np.abs(phase - duty)) * (1 / frequency) / 10e-12, 0, 1)
        waves[f"v(clk{index})"] = np.where(high, 0.35 + 0.35 * edge, 0.35 - 0.35 * edge)
    return time, waves


def test_chosen_band_is_nearest_at_the_centre():
    centre = [2.0e9, 2.3e9, 2.6e9, 3.0e9]
    assert ring.chosen_band(centre, 2.5e9) == 2
    assert ring.chosen_band(centre, 2.4e9) == 1
    assert ring.chosen_band(centre[::-1], 2.4e9) == 2


def test_chosen_band_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        ring.chosen_band([2.0e9, np.nan, 3.0e9], 2.5e9)
    with pytest.raises(measure.MeasureError):
        ring.chosen_band([2.0e9], 2.5e9)


def test_lock_point_of_a_straight_band():
    # 3.0 to 5.0 GHz over 0.2 V is 10 GHz/V, so 4.0 GHz sits at 0.40 V
    curve = linear_curve(7, 3.0e9, 5.0e9)
    vctrl, kvco = ring.lock_point(curve, 4.0e9)
    assert vctrl == pytest.approx(0.40, abs=1e-6)
    assert kvco == pytest.approx(10e9, rel=1e-6)
    vctrl, _ = ring.lock_point(curve, 3.5e9)
    assert vctrl == pytest.approx(0.35, abs=1e-6)


def test_lock_point_of_a_curved_band():
    # f = 2 GHz + 40 GHz/V^2 * (v - 0.2)^2 has its 3.0 GHz point at 0.358 V with 12.6 GHz/V
    frequency = 2e9 + 40e9 * (np.array(CONTROLS) - 0.2) ** 2
    curve = ring.gain_figures(4, CONTROLS, frequency, np.zeros(5), 0.0)
    vctrl, kvco = ring.lock_point(curve, 3.0e9)
    assert vctrl == pytest.approx(0.2 + np.sqrt(1 / 40), abs=1e-6)
    assert kvco == pytest.approx(80e9 * np.sqrt(1 / 40), rel=1e-6)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(measure.MeasureError):
        ring.lock_point(linear_curve(7, 3.0e9, 5.0e9), 5.5e9)
    with pytest.raises(measure.MeasureError):
        ring.lock_point(linear_curve(7, 3.0e9, 5.0e9), 2.9e9)


def test_room_takes_the_nearer_edge():
    curve = linear_curve(3, 3.0e9, 4.2e9)
    # 4.0 GHz: 0.2 GHz to the top, 1.0 GHz to the bottom
    assert ring.room_pct(curve, 4.0e9) == pytest.approx(5.0)
    # 3.2 GHz: 1.0 GHz to the top, 0.2 GHz to the bottom
    assert ring.room_pct(curve, 3.2e9) == pytest.approx(6.25)


def test_room_outside_the_band_is_negative():
    curve = linear_curve(3, 3.0e9, 4.2e9)
    assert ring.room_pct(curve, 4.4e9) == pytest.approx(-100 * 0.2 / 4.4)
    assert ring.room_pct(curve, 2.5e9) == pytest.approx(-20.0)


def test_room_rejects_a_garbled_curve():
    curve = linear_curve(3, 3.0e9, 4.2e9)
    curve["f_hz"] = np.array([3.0e9, np.nan, 3.5e9, 3.9e9, 4.2e9])
    with pytest.raises(measure.MeasureError):
        ring.room_pct(curve, 3.5e9)
    curve["f_hz"] = np.array([3.0e9])
    with pytest.raises(measure.MeasureError):
        ring.room_pct(curve, 3.5e9)


def test_step_is_the_largest_ratio():
    centre = np.array([2.0, 2.2, 2.64, 2.9]) * 1e9
    assert ring.step_pct(centre) == pytest.approx(20.0)
    assert ring.step_pct(np.array([2.0, 2.4, 2.64, 2.9]) * 1e9) == pytest.approx(20.0)


def test_step_rejects_bands_out_of_order():
    with pytest.raises(measure.MeasureError):
        ring.step_pct(np.array([2.0, 2.64, 2.2]) * 1e9)
    with pytest.raises(measure.MeasureError):
        ring.step_pct(np.array([2.0e9]))


def test_drift_picks_the_worst_of_either_sign():
    cold = np.array([3.0, 4.0, 5.0]) * 1e9
    assert ring.drift_pct(cold, cold * [1.03, 0.95, 1.01]) == pytest.approx(-5.0)
    assert ring.drift_pct(cold, cold * [1.08, 0.95, 1.01]) == pytest.approx(8.0)
    assert ring.drift_pct(cold, cold * [0.95, 1.08, 1.01]) == pytest.approx(8.0)
    # cold and hot swapped gives the change the other way
    assert ring.drift_pct(cold * [1.08, 0.95, 1.01], cold) == pytest.approx(-100 * 0.08 / 1.08)


def test_drift_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        ring.drift_pct([3e9, 4e9], [3e9])
    with pytest.raises(measure.MeasureError):
        ring.drift_pct([3e9, np.inf], [3e9, 4e9])
    with pytest.raises(measure.MeasureError):
        ring.drift_pct([], [])


def test_tuning_is_over_the_centre_frequency():
    # 3.0 to 5.0 GHz with 4.0 GHz at the centre tap is 50%
    assert ring.tuning_pct(linear_curve(0, 3.0e9, 5.0e9)) == pytest.approx(50.0)
    assert ring.tuning_pct(linear_curve(0, 3.5e9, 4.5e9)) == pytest.approx(25.0)


def test_tuning_rejects_a_short_curve():
    curve = linear_curve(0, 3.0e9, 5.0e9)
    curve["f_hz"] = curve["f_hz"][:2]
    with pytest.raises(measure.MeasureError):
        ring.tuning_pct(curve)


def test_gain_figures_of_a_straight_band():
    curve = linear_curve(2, 3.0e9, 5.0e9)
    assert curve["kvco"] == pytest.approx(10e9, rel=1e-6)
    assert curve["curvature_pct"] == pytest.approx(0.0, abs=1e-6)
    assert curve["vmid"] == pytest.approx(0.40)


def test_sweep_raises_vctrl_and_keeps_the_band_order():
    points = [(band, vctrl) for vctrl in (0.4, 0.3) for band in (0, 1, 2)] + [(5, 0.4)]
    assert ring.sweep_segments(points) == [
        (1, 0.3), (0, 0.3), (2, 0.3), (5, 0.4), (1, 0.4), (0, 0.4), (2, 0.4),
    ]


def test_band_order_opens_few_switches():
    opened = [~ring.ORDER[index - 1] & ring.ORDER[index] & 7 for index in range(1, len(ring.ORDER))]
    assert sorted(ring.ORDER) == list(range(ring.BANDS))
    assert sum(1 for bits in opened if bits) == 2


def test_schedule_waits_for_bands_and_vctrl():
    spans = ring.schedule([(7, 0.30), (6, 0.30), (5, 0.30), (5, 0.34)])
    assert spans[0][1] == pytest.approx(ring.START_S)
    # 7 to 6 closes the switch of bit 0, 6 to 5 opens that switch again
    assert spans[1][1] - spans[0][2] == pytest.approx(ring.SETTLE_CLOSE_S)
    assert spans[2][1] - spans[1][2] == pytest.approx(ring.SETTLE_OPEN_S)
    # one band alone after a vctrl step waits until GROUP_S has passed since the step
    assert spans[3][2] - spans[2][2] == pytest.approx(ring.GROUP_S)
    assert spans[3][2] - spans[3][1] == pytest.approx(ring.HOLD_S)
    # a slow band is held longer
    assert ring.schedule([(0, 0.30)])[0][2] - ring.START_S == pytest.approx(ring.HOLD_SLOW_S)


def test_band_settle_grows_with_the_closing_capacitor():
    assert ring.band_settle(0b111, 0b110) == pytest.approx(ring.SETTLE_CLOSE_S)
    assert ring.band_settle(0b111, 0b011) == pytest.approx(3 * ring.SETTLE_CLOSE_S)
    assert ring.band_settle(0b100, 0b000) == pytest.approx(3 * ring.SETTLE_CLOSE_S)
    assert ring.band_settle(0b000, 0b001) == pytest.approx(ring.SETTLE_OPEN_S)
    assert ring.band_settle(0b101, 0b011) == pytest.approx(ring.SETTLE_OPEN_S)


def test_schedule_of_a_run_above_the_window_bottom():
    spans = ring.schedule([(7, 0.40)])
    assert spans[0][2] == pytest.approx(ring.START_S + ring.GROUP_S)


def test_schedule_of_a_long_step_waits_the_least():
    segments = [(band, 0.30) for band in ring.ORDER] + [(band, 0.34) for band in ring.ORDER]
    spans = ring.schedule(segments)
    assert spans[8][1] - spans[7][2] == pytest.approx(ring.SETTLE_VCTRL_S)


def settling_run(slope_per_v=4.0, lag_v=2e-3):
    """Two bands at three vctrl steps, f = a exp(k vring), the first band of each step lagging in vring."""
    segments = [(band, vctrl) for vctrl in (0.30, 0.40, 0.50) for band in (7, 0)]
    scale = {7: 3e9, 0: 1.5e9}
    final = {0.30: 0.47, 0.40: 0.52, 0.50: 0.57}
    vring = np.array([final[vctrl] - (lag_v if band == 7 else 0.0) for band, vctrl in segments])
    frequency = np.array([
        scale[band] * np.exp(slope_per_v * (volts - 0.47)) for (band, _), volts in zip(segments, vring)
    ])
    expected = np.array([scale[band] * np.exp(slope_per_v * (final[vctrl] - 0.47)) for band, vctrl in segments])
    return segments, frequency, vring, expected


def test_settled_moves_early_bands_to_the_end_of_their_step():
    segments, frequency, vring, expected = settling_run()
    moved = ring.settled(segments, frequency, vring)
    assert np.allclose(moved, expected, rtol=2e-4)
    # the early band was read 0.8% low, and the last band of each step is not moved
    assert frequency[0] / expected[0] == pytest.approx(np.exp(-0.008), rel=1e-6)
    assert np.allclose(moved[1::2], frequency[1::2])


def test_settled_gives_a_lone_band_the_slope_of_the_others():
    segments, frequency, vring, _ = settling_run()
    segments = segments + [(3, 0.50), (2, 0.50)]
    frequency = np.append(frequency, [2e9 * np.exp(4.0 * 0.098), 1e9])
    vring = np.append(vring, [0.568, 0.57])
    moved = ring.settled(segments, frequency, vring)
    assert moved[-2] == pytest.approx(2e9 * np.exp(4.0 * 0.1), rel=1e-3)


def test_settled_leaves_a_single_step_alone():
    segments = [(7, 0.40), (0, 0.40)]
    assert np.allclose(ring.settled(segments, [3e9, 1.5e9], [0.50, 0.52]), [3e9, 1.5e9])


def test_settled_rejects_garbled_input():
    segments, frequency, vring, _ = settling_run()
    with pytest.raises(measure.MeasureError):
        ring.settled(segments, frequency[:-1], vring)
    frequency[2] = np.nan
    with pytest.raises(measure.MeasureError):
        ring.settled(segments, frequency, vring)
    segments, frequency, vring, _ = settling_run()
    # vring that falls as vctrl rises
    with pytest.raises(measure.MeasureError):
        ring.settled(segments, frequency, vring[::-1])


def test_window_edges_and_taps():
    controls = ring.window(0.70)
    assert controls[0] == pytest.approx(0.30)
    assert controls[2] == pytest.approx(0.3997)
    assert controls[-1] == pytest.approx(0.50)


def test_period_of_eight_phases():
    time, waves = eight_phases(2.5e9, 4e-9)
    assert ring.period(time, waves, 0.35, 0.5e-9, 3.5e-9) == pytest.approx(0.4e-9, rel=1e-4)


def test_period_shorter_than_the_hold():
    # at 1.2 GHz a hold of 0.4 ns holds under half a period of each clock
    time, waves = eight_phases(1.2e9, 4e-9)
    period = ring.period(time, waves, 0.35, 1.0e-9, 1.4e-9)
    assert period == pytest.approx(1 / 1.2e9, rel=1e-3)


def test_period_ignores_a_duty_error():
    time, waves = eight_phases(2.5e9, 4e-9, duty=0.45)
    assert ring.period(time, waves, 0.35, 1.0e-9, 1.3e-9) == pytest.approx(0.4e-9, rel=1e-3)


def test_period_with_unequal_phase_skew_in_both_orders():
    # 2 ps of skew on every other clock moves the period by far less than 1%
    skew = np.array([0, 2, 0, 2, 0, 2, 0, 2]) * 1e-12
    time, waves = eight_phases(2.0e9, 4e-9, skew=skew)
    first = ring.period(time, waves, 0.35, 1.0e-9, 1.5e-9)
    time, waves = eight_phases(2.0e9, 4e-9, skew=skew[::-1])
    second = ring.period(time, waves, 0.35, 1.0e-9, 1.5e-9)
    assert first == pytest.approx(0.5e-9, rel=2e-3)
    assert second == pytest.approx(0.5e-9, rel=2e-3)


def test_period_of_phases_in_reverse_order_fails():
    time, waves = eight_phases(2.5e9, 4e-9, order=range(7, -1, -1))
    with pytest.raises(measure.MeasureError):
        ring.period(time, waves, 0.35, 0.5e-9, 3.5e-9)


def test_period_of_a_stopped_clock_fails():
    time, waves = eight_phases(2.5e9, 4e-9)
    waves["v(clk3)"] = np.full(time.size, 0.7)
    with pytest.raises(measure.MeasureError):
        ring.period(time, waves, 0.35, 0.5e-9, 3.5e-9)


def test_period_of_a_missing_clock_fails():
    time, waves = eight_phases(2.5e9, 4e-9)
    del waves["v(clk5)"]
    with pytest.raises(measure.MeasureError):
        ring.period(time, waves, 0.35, 0.5e-9, 3.5e-9)


def test_period_with_too_few_edges_fails():
    time, waves = eight_phases(1.2e9, 4e-9)
    with pytest.raises(measure.MeasureError):
        ring.period(time, waves, 0.35, 1.0e-9, 1.2e-9)


def test_characterise_sorts_points_into_bands(monkeypatch, tmp_path):
    def fake(corner, folder, name, segments, temp=None):
        frequency = np.array([1e9 * (1 + band) + 1e10 * vctrl + temp * 1e6 for band, vctrl in segments])
        return frequency, np.zeros(len(segments)), np.ones(len(segments)), 2.0

    monkeypatch.setattr(ring, "simulate", fake)
    monkeypatch.setenv("SISLOK_RING_JOBS", "1")
    corner = {"vdd": 0.70, "temp": 25.0}
    table, cpu = ring.characterise(corner, tmp_path, temps=[ring.COLD, ring.HOT], bands=[0, 3])
    assert cpu == pytest.approx(4.0)
    assert sorted(table) == [ring.COLD, ring.HOT]
    curve = table[ring.HOT][3]
    assert np.allclose(curve["vctrl"], ring.window(0.70))
    assert np.allclose(curve["f_hz"], 4e9 + 1e10 * np.array(ring.window(0.70)) + 125e6)
    assert curve["kvco"] == pytest.approx(1e10)
    assert table[ring.COLD][0]["f_hz"][0] == pytest.approx(1e9 + 3e9 - 40e6)
