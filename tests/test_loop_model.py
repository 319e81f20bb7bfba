import numpy as np
import pytest

from model import loop_model, measure

VDD = 0.7
CONTROLS = (0.30, 0.486 * VDD, 0.571 * VDD, 0.629 * VDD, 0.50)
LSB = (0.7e-6,) * 3


def linear_ring(gain=7e9, shift=0.0):
    return tuple(
        tuple(4.0e9 * 1.12 ** (band - 7) + shift + gain * (v - 0.39) for v in CONTROLS)
        for band in range(loop_model.BANDS)
    )


def blocks(**changes):
    values = dict(
        vdd=VDD, res_scale=1.0, cap_scale=1.0, controls=CONTROLS,
        ring_cold=linear_ring(), ring_hot=linear_ring(shift=-0.4e9),
        pump_controls=(0.30, 0.39, 0.50), up_cold=LSB, up_hot=LSB, down_cold=LSB, down_hot=LSB,
        regulator_tau=5e-12, divider_delays=(10e-12,) * 4, detector_delay=10e-12, reset_pulse=50e-12,
    )
    values.update(changes)
    return loop_model.Blocks(**values)


def test_frequency_passes_through_the_table_and_blends_on_temperature():
    model = blocks()
    assert model.frequency(7, 0.39, -40) == pytest.approx(4.0e9, rel=1e-9)
    assert model.frequency(7, 0.39, 125) == pytest.approx(3.6e9, rel=1e-9)
    assert model.frequency(7, 0.39, 42.5) == pytest.approx(3.8e9, rel=1e-9)
    assert model.gain(7, 0.45, -40) == pytest.approx(7e9, rel=1e-6)


def test_quartic_reproduces_curved_points():
    curve = tuple(tuple(3e9 + 5e9 * (v - 0.3) + 4e10 * (v - 0.3) ** 2 for v in CONTROLS) for _ in range(8))
    model = blocks(ring_cold=curve, ring_hot=curve)
    for v in (0.31, 0.37, 0.42, 0.49):
        assert model.frequency(3, v, 0) == pytest.approx(3e9 + 5e9 * (v - 0.3) + 4e10 * (v - 0.3) ** 2, rel=1e-9)


def test_frequency_is_straight_beyond_the_window():
    model = blocks()
    below = model.frequency(7, 0.25, -40)
    assert below == pytest.approx(4.0e9 + 7e9 * (0.25 - 0.39), rel=1e-9)


def test_lock_point_known_answer_and_out_of_band_target():
    model = blocks()
    assert model.lock_point(7, 4.0e9, -40) == pytest.approx(0.39, abs=1e-9)
    assert model.lock_point(7, 4.0e9 + 7e9 * 0.05, -40) == pytest.approx(0.44, abs=1e-9)
    with pytest.raises(loop_model.ModelError):
        model.lock_point(0, 4.0e9, -40)


def test_pump_lsb_interpolates_over_the_window_and_temperature():
    model = blocks(up_cold=(0.6e-6, 0.7e-6, 0.8e-6), down_cold=(0.8e-6, 0.7e-6, 0.6e-6),
                   up_hot=(1.2e-6,) * 3, down_hot=(1.2e-6,) * 3)
    assert model.pump_lsb(0.345, -40) == pytest.approx(0.7e-6)
    assert model.pump_lsb(0.39, 125) == pytest.approx(1.2e-6)


def test_deck_holds_every_block_and_no_unset_delay():
    text = loop_model.deck(blocks(), loop_model.Case(divide=12, temp=25, band=3, code=20, vctrl=0.4),
                           3e9, 1e-9)
    for name in ("noscillator", "npump", "adivide12", "aup", "adown", "rfilter", "cfilter1", "cfilter2", "cregulator"):
        assert f"\n{name} " in text
    for line in text.splitlines():
        if line.startswith(".model") and ("d_" in line or "bridge" in line) and "pull" not in line:
            assert "delay" in line or "t_rise" in line, line
    assert "i_count = 8" in text
    assert "abuffer_nsel0 high_level nsel0" in text and "abuffer_nsel1 low_level nsel1" in text


def test_detector_errors_from_a_known_shift():
    model = blocks()
    divide = 16
    step = 1e-12
    time = np.arange(0, 40e-9, step)
    period = 1 / 4.0e9
    lag = loop_model.feedback_lag(model, divide)

    def square(edges, width):
        value = np.zeros_like(time)
        for edge in edges:
            value[(time >= edge) & (time < edge + width)] = VDD
        return value

    ring_edges = np.arange(0.3e-9, 40e-9, period)
    divided = ring_edges[4::divide]
    reference = divided + lag - loop_model.GATE_S - 37e-12
    wave = {
        "time": time,
        "v(ring_a)": square(ring_edges, period / 2),
        "v(feedback_a)": square(divided + lag, 2e-9) / VDD,
        "v(reference)": square(reference, 2e-9),
    }
    _, errors, _ = loop_model.detector_errors(wave, model, divide)
    assert errors == pytest.approx(np.full(errors.size, 37e-12), abs=1.5e-12)

    # feedback edges that no oscillator edge clocked are a failure
    wave["v(feedback_a)"] = square(divided + lag + 100e-12, 2e-9) / VDD
    with pytest.raises(measure.MeasureError):
        loop_model.detector_errors(wave, model, divide)


def test_first_rise_after_a_time():
    time = np.linspace(0, 10, 101)
    value = ((time > 2) & (time < 4) | (time > 6)).astype(float)
    assert loop_model.first_rise(time, value, 0) == pytest.approx(2.05)
    assert loop_model.first_rise(time, value, 3) == pytest.approx(6.05)
    assert loop_model.first_rise(time, value, 7) is None


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    # offset and leakage hold a static error, from which the step must start
    model = blocks(offset_cold=3e-12, offset_hot=3e-12, leak_vctrl_cold=20e-9, leak_vctrl_hot=20e-9)
    case = loop_model.Case(divide=16, temp=-40, band=7, code=41, stop=240e-9, max_step=1e-12)
    return loop_model.step_run(model, case, tmp_path_factory.mktemp("step"))


def test_fitted_step_matches_the_deck(step):
    assert step["static"] == pytest.approx(-(3e-12 + 20e-9 * 4e-9 / (41 * 0.7e-6)), rel=1e-9)
    assert step["errors"][0] - step["static"] == pytest.approx(50e-12, rel=0.02)
    assert step["offset"] == pytest.approx(step["static"], abs=1e-12)
    assert step["crossover"] == pytest.approx(step["crossover_nominal"], rel=0.02)
    assert step["gain"] == pytest.approx(step["gain_nominal"], rel=0.02)
    assert step["residual"] < 0.5e-12


def test_regulator_pole_follows_the_temperature_input():
    single = loop_model.deck(blocks(regulator_tau=1e-9), loop_model.Case(divide=10, temp=25, band=1, code=20,
                                                                          vctrl=0.4), 2.5e9, 1e-9)
    assert "cregulator vring 0 1e-09" in single and "gregulator 0 vring vctrl 0 1" in single
    model = blocks(regulator_tau=1e-9, regulator_tau_hot=3e-9)
    assert model.regulator_ends() == (1e-9, 3e-9)
    text = loop_model.deck(model, loop_model.Case(divide=10, temp=25, band=1, code=20, vctrl=0.4), 2.5e9, 1e-9)
    line = next(line for line in text.splitlines() if line.startswith("bregulator"))
    assert "(v(temp) - -40) / 165" in line and "* 2)" in line
    assert "cregulator vring 0 1e-09" in text and "gregulator" not in text


def test_static_phase_balances_offset_mismatch_and_leakage():
    model = blocks(offset_cold=2e-12, offset_hot=2e-12, leak_vctrl_cold=7e-9, leak_vctrl_hot=7e-9,
                   leak_vc1_cold=3e-9, leak_vc1_hot=3e-9)
    assert model.static_phase(40, 0.39, 25) == pytest.approx(-(2e-12 + 10e-9 * 4e-9 / (40 * 0.7e-6)), rel=1e-9)
    skewed = blocks(up_cold=(0.72e-6,) * 3, up_hot=(0.72e-6,) * 3, down_cold=(0.68e-6,) * 3,
                    down_hot=(0.68e-6,) * 3)
    assert skewed.static_phase(40, 0.39, 25) == pytest.approx(-0.04 / 0.70 * 50e-12, rel=1e-9)
    turned = blocks(up_cold=(0.68e-6,) * 3, up_hot=(0.68e-6,) * 3, down_cold=(0.72e-6,) * 3,
                    down_hot=(0.72e-6,) * 3)
    assert turned.static_phase(40, 0.39, 25) == pytest.approx(0.04 / 0.70 * 50e-12, rel=1e-9)


def test_runs_with_the_logic_stop_at_lock_and_where_asked_at_a_failure():
    text = loop_model.deck(blocks(), loop_model.Case(divide=10, temp=25, logic=True), 2.5e9, 1e-9, "logic.vvp")
    assert "stop when v(lock_a) > 0.5" in text and "search_fail_a) >" not in text
    text = loop_model.deck(blocks(), loop_model.Case(divide=10, temp=25, logic=True, stop_on_failure=True),
                           2.5e9, 1e-9, "logic.vvp")
    for flag in ("lock", "search_fail", "cal_fail", "lock_fail", "osc_fail"):
        assert f"stop when v({flag}_a) > 0.5" in text
    static = loop_model.deck(blocks(), loop_model.Case(divide=10, temp=25, stop_on_failure=True), 2.5e9, 1e-9)
    assert "stop when" not in static
