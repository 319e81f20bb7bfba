import numpy as np
import pytest

from model import loop_model, measure, spice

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


# a curved drift like the ring's at its lock points: 1.3% above the line between the ends at 25 C
def bowed(temp):
    rise = temp + 40
    return 1 + 5e-4 * rise - 2e-6 * rise**2


def straight(temp):
    return 1 - 1.5e-4 * (temp + 40)


def scaled_ring(law, temp):
    return tuple(tuple(value * law(temp) for value in band) for band in linear_ring())


def curved_blocks(law=bowed, points=3):
    values = dict(ring_cold=scaled_ring(law, -40), ring_hot=scaled_ring(law, 125))
    if points == 3:
        values["ring_room"] = scaled_ring(law, 25)
    return blocks(**values)


def test_lagrange_known_answers():
    assert loop_model.lagrange((-40, 25, 125), (1.0, 4.0, 2.0), 25) == pytest.approx(4.0)
    assert loop_model.lagrange((-40, 125), (1.0, 2.0), 42.5) == pytest.approx(1.5)
    assert loop_model.lagrange((25,), (3.0,), 90) == pytest.approx(3.0)
    # the quadratic through three points of 1 + 2 t - t^2 / 100
    law = [1 + 2 * t - t**2 / 100 for t in (-40, 25, 125)]
    assert loop_model.lagrange((-40, 25, 125), law, 70) == pytest.approx(1 + 140 - 49, rel=1e-12)
    with pytest.raises(loop_model.ModelError):
        loop_model.lagrange((-40, -40, 125), (1.0, 2.0, 3.0), 0)


def test_three_point_table_follows_the_quadratic_between_its_points():
    model = curved_blocks()
    line = curved_blocks(points=2)
    for temp in (0.0, 90.0):
        expected = 4.0e9 * bowed(temp)
        assert model.frequency(7, 0.39, temp) == pytest.approx(expected, rel=1e-3)
        assert model.frequency(2, CONTROLS[3], temp) == pytest.approx(linear_ring()[2][3] * bowed(temp), rel=1e-3)
        # a straight line between the ends misses by more than the test's tolerance
        assert abs(line.frequency(7, 0.39, temp) / expected - 1) > 5e-3
    assert model.slope(7, 0.39, -40) == pytest.approx(5e-4, rel=1e-3)
    assert line.slope(7, 0.39, -40) == pytest.approx((bowed(125) - 1) / 165, rel=1e-3)


def test_three_collinear_points_stay_straight():
    model = curved_blocks(law=straight)
    for temp in (-40.0, 0.0, 42.5, 90.0, 125.0):
        assert model.frequency(7, 0.39, temp) == pytest.approx(4.0e9 * straight(temp), rel=1e-12)
    assert model.slope(7, 0.39, 90) == pytest.approx(-1.5e-4 / straight(90), rel=1e-6)


def test_pump_and_leakage_tables_take_the_room_point():
    model = blocks(up_room=(0.9e-6,) * 3, down_room=(0.9e-6,) * 3, offset_cold=1e-12, offset_hot=3e-12,
                   offset_room=4e-12, leak_vctrl_cold=2e-9, leak_vctrl_hot=12e-9, leak_vctrl_room=3e-9)
    assert model.pump_lsb(0.39, 25) == pytest.approx(0.9e-6)
    assert model.pump_lsb(0.39, -40) == pytest.approx(0.7e-6)
    assert model.at("offset", 25) == pytest.approx(4e-12)
    assert model.at("leak_vctrl", 25) == pytest.approx(3e-9)
    assert model.at("leak_vctrl", 90) == pytest.approx(
        loop_model.lagrange((-40, 25, 125), (2e-9, 3e-9, 12e-9), 90), rel=1e-12)
    # a table without a room point stays straight, beside the ones that have it
    assert model.at("leak_vc1", 90) == 0.0
    assert model.at("taps", 90) == pytest.approx(model.taps_cold)


def test_regulator_pole_takes_the_room_point():
    model = blocks(regulator_tau=1e-9, regulator_tau_hot=3e-9, regulator_tau_room=1.5e-9)
    assert model.regulator_scale(-40) == pytest.approx(1.0)
    assert model.regulator_scale(25) == pytest.approx(1.5)
    assert model.regulator_scale(125) == pytest.approx(3.0)
    text = loop_model.deck(model, loop_model.Case(divide=10, temp=25, band=1, code=20, vctrl=0.4), 2.5e9, 1e-9)
    line = next(line for line in text.splitlines() if line.startswith("bregulator"))
    assert "(v(temp) - -40) * (v(temp) - 125) / -6500" in line
    assert "(v(temp) - -40) * (v(temp) - 25) / 16500" in line
    assert "* 0.5 " in line and "* 2)" in line
    assert "cregulator vring 0 1e-09" in text


def oscillator_deck(cards, temps, phase=False):
    """Each oscillator card at each temperature, band 7 at 0.39 V, run for 1 ns with f0 at 4 GHz.

    The excess phase rises at 1e12 (f - f0)/f0 per second, so f comes from its value at 1 ns.
    """
    lines = ["oscillator tables over temperature", "vctrl vctrl 0 0.39", "vhigh high 0 1", "vlow low 0 0"]
    names = []
    for index, card in enumerate(cards):
        lines.append(card.replace(".model oscillator ", f".model oscillator{index} "))
        for temp in temps:
            name = f"c{index}t{temp:g}".replace("-", "m")
            names.append((index, temp, name))
            lines.append(f"vtemp{name} temp{name} 0 {temp:g}")
            if phase:
                lines.append(f"N{name} vctrl high high high temp{name} low div2{name} ref{name} up{name} "
                             f"down{name} error{name} excess{name} slip{name} oscillator{index}")
            else:
                lines.append(f"N{name} vctrl high high high temp{name} out{name} excess{name} oscillator{index}")
    lines.append(".ic " + " ".join(f"v(excess{name})=0" for _, _, name in names))
    lines += [".tran 1p 1n 0 10p uic", ".control", "run"]
    for _, _, name in names:
        lines += [f"meas tran x{name} find v(excess{name}) at=1n", f"echo excess_{name} = $&x{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def oscillator_frequencies(folder, source, cards, temps, phase=False):
    osdi = spice.compile_va(source, folder)
    text, names = oscillator_deck(cards, temps, phase)
    log, _ = spice.run(text, folder, "tables", osdi=[osdi])
    found = spice.measures(log, [f"excess_{name}" for _, _, name in names])
    return {(index, temp): 4.0e9 * (1 + found[f"excess_{name}"] / 1e3) for index, temp, name in names}


@pytest.mark.parametrize("phase", [False, True], ids=["vco", "vcophase"])
def test_verilog_a_oscillator_follows_the_quadratic(tmp_path, phase):
    tables = [curved_blocks(), curved_blocks(law=straight), curved_blocks(points=2)]
    if phase:
        source = loop_model.PHASE_OSCILLATOR
        cards = [loop_model.phase_oscillator_model(model, 4.0e9, 0.0, loop_model.CYCLE_STEP) for model in tables]
    else:
        source = loop_model.OSCILLATOR
        cards = [loop_model.oscillator_model(model, 4.0e9) for model in tables]
    assert "points=3" in cards[0] and "points=3" not in cards[2]
    temps = (-40.0, 0.0, 90.0)
    found = oscillator_frequencies(tmp_path, source, cards, temps, phase)
    for temp in temps:
        assert found[(0, temp)] == pytest.approx(4.0e9 * bowed(temp), rel=1e-3)
        assert found[(1, temp)] == pytest.approx(4.0e9 * straight(temp), rel=1e-4)
        assert found[(2, temp)] == pytest.approx(tables[2].frequency(7, 0.39, temp), rel=1e-4)
    assert abs(found[(2, 0.0)] / (4.0e9 * bowed(0.0)) - 1) > 5e-3


def test_verilog_a_pump_takes_the_room_point(tmp_path):
    model = blocks(up_cold=(0.6e-6,) * 3, up_room=(0.9e-6,) * 3, up_hot=(0.7e-6,) * 3,
                   leak_vctrl_cold=2e-9, leak_vctrl_room=3e-9, leak_vctrl_hot=12e-9,
                   leak_vc1_cold=-1e-9, leak_vc1_hot=-4e-9)
    card = loop_model.pump_model(model)
    assert "points=3" in card
    lines = ["pump tables over temperature", card, "vhigh high 0 1", "vlow low 0 0"]
    temps = (0.0, 90.0)
    for temp in temps:
        # leakage alone, then one code step of up current as well
        for name, enable in ((f"leak{temp:g}", "low"), (f"up{temp:g}", "high")):
            lines.append(f"vtemp{name} temp{name} 0 {temp:g}")
            lines.append(f"vctrl{name} vctrl{name} 0 0.39")
            lines.append(f"vc1{name} vc1{name} 0 0.39")
            lines.append(f"N{name} vctrl{name} vc1{name} high low low low low low low high {enable} low low low "
                         f"temp{name} pump")
    lines += [".control", "op"]
    for temp in temps:
        for name in (f"leak{temp:g}", f"up{temp:g}"):
            lines += [f"let i{name} = i(vctrl{name})", f"echo vctrl_{name} = $&i{name}"]
            lines += [f"let j{name} = i(vc1{name})", f"echo vc1_{name} = $&j{name}"]
    lines += [".endc", ".end", ""]
    osdi = spice.compile_va(loop_model.PUMP, tmp_path)
    log, _ = spice.run("\n".join(lines), tmp_path, "pump", osdi=[osdi])
    found = spice.measures(log, [f"{node}_{kind}{temp:g}" for node in ("vctrl", "vc1")
                                 for kind in ("leak", "up") for temp in temps])
    for temp in temps:
        # current that the pump drives into a node flows on through its source to ground
        leak = loop_model.lagrange((-40, 25, 125), (2e-9, 3e-9, 12e-9), temp)
        up = loop_model.lagrange((-40, 25, 125), (0.6e-6, 0.9e-6, 0.7e-6), temp)
        assert found[f"vctrl_leak{temp:g}"] == pytest.approx(leak, rel=1e-4)
        assert found[f"vctrl_up{temp:g}"] - found[f"vctrl_leak{temp:g}"] == pytest.approx(up, rel=1e-4)
        assert found[f"vc1_leak{temp:g}"] == pytest.approx(-1e-9 - 3e-9 * (temp + 40) / 165, rel=1e-4)
