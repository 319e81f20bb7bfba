import numpy as np
import pytest

from bench import loop
from model import loop_model, loopfit, measure, spice

STEP = 50e-12
CYCLES = 60
LOOP = loopfit.Loop(r=5e3, c1=19e-12, c2=0.5e-12, tref=loop.TREF)
GAIN = 2 * np.pi * 10e6


def response(gain, delay=0.0):
    trial = loopfit.Loop(r=LOOP.r, c1=LOOP.c1, c2=LOOP.c2, tref=LOOP.tref, delay=delay)
    return loopfit.step_response(gain, trial, STEP, CYCLES)


def test_equal_responses_agree():
    time, error = response(GAIN)
    result = loop.step_agreement((time, error), (time, error + 3e-12), STEP, LOOP)
    assert result["agreement_pct"] < 0.1
    assert result["model_crossover_mhz"] == pytest.approx(loopfit.crossover(GAIN, LOOP) / 1e6, rel=1e-3)


def test_crossover_difference_is_relative_to_the_settling_run():
    time, error = response(GAIN)
    _, faster = response(1.25 * GAIN)
    expected = loopfit.crossover(1.25 * GAIN, LOOP) / loopfit.crossover(GAIN, LOOP) - 1
    forward = loop.step_agreement((time, error), (time, faster), STEP, LOOP)
    backward = loop.step_agreement((time, faster), (time, error), STEP, LOOP)
    assert forward["crossover_pct"] == pytest.approx(expected * 100, rel=0.02)
    assert backward["crossover_pct"] == pytest.approx(expected / (1 + expected) * 100, rel=0.02)
    assert forward["agreement_pct"] > backward["agreement_pct"]


def test_half_gain_is_caught():
    time, error = response(GAIN)
    _, half = response(GAIN / 2)
    result = loop.step_agreement((time, error), (time, half), STEP, LOOP)
    assert result["crossover_pct"] > 40
    assert result["agreement_pct"] > 40


def test_peak_difference_is_normalised_to_the_step():
    time, error = response(GAIN)
    bumped = error.copy()
    bumped[30] += 10e-12
    for settling, model in (((time, error), (time, bumped)), ((time, bumped), (time, error))):
        result = loop.step_agreement(settling, model, STEP, LOOP)
        assert result["peak_pct"] == pytest.approx(20.0, abs=0.5)
        assert result["agreement_pct"] == pytest.approx(result["peak_pct"])
        assert result["crossover_pct"] < 3.0


def test_larger_part_is_reported():
    time, error = response(GAIN)
    _, faster = response(1.3 * GAIN)
    bumped = error.copy()
    bumped[30] += 5e-12
    by_crossover = loop.step_agreement((time, error), (time, faster), STEP, LOOP)
    by_peak = loop.step_agreement((time, error), (time, bumped), STEP, LOOP)
    assert by_crossover["agreement_pct"] == by_crossover["crossover_pct"] > by_crossover["peak_pct"]
    assert by_peak["agreement_pct"] == by_peak["peak_pct"] > by_peak["crossover_pct"]


def test_shorter_model_response_is_compared_over_the_common_span():
    time, error = response(GAIN)
    bumped = error.copy()
    bumped[-5] += 20e-12
    result = loop.step_agreement((time, bumped), (time[:40], error[:40]), STEP, LOOP)
    assert result["peak_pct"] < 1.0


def test_swapped_sign_fails():
    time, error = response(GAIN)
    try:
        result = loop.step_agreement((time, error), (time, -error), STEP, LOOP)
    except loopfit.FitError:
        return
    assert result["agreement_pct"] > 100


def test_missing_or_garbled_response_fails():
    time, error = response(GAIN)
    with pytest.raises(loopfit.FitError):
        loop.step_agreement((time, error), (time[:0], error[:0]), STEP, LOOP)
    broken = error.copy()
    broken[7] = np.nan
    with pytest.raises(loopfit.FitError):
        loop.step_agreement((time, error), (time, broken), STEP, LOOP)
    with pytest.raises(loopfit.FitError):
        loop.step_agreement((time, error), (time * 2, error), STEP, LOOP)


def test_reference_steps_early_after_its_index():
    feedback = np.array([0.05e-9, 0.4e-9, 4.4e-9, 8.4e-9])
    reference = loop.aligned_reference(feedback, 8, 4)
    assert reference[:3] == pytest.approx(feedback[1:])
    assert np.diff(reference[2:4]) == pytest.approx([loop.TREF])
    assert reference[4] == pytest.approx(feedback[-1] + 2 * loop.TREF - STEP)
    later = feedback[-1] + loop.TREF * np.arange(1, 6)
    errors = measure.phase_errors(reference, np.concatenate([feedback[1:], later]))
    assert errors[:4] == pytest.approx(np.zeros(4), abs=1e-15)
    assert errors[4:] == pytest.approx(np.full(4, STEP))


def test_oscillator_law_follows_the_table_through_the_regulator():
    controls = (0.30, 0.34, 0.40, 0.44, 0.50)
    cold = tuple(tuple(3e9 + 8e9 * (v - 0.4) + band * 1e8 for v in controls) for band in range(8))
    hot = tuple(tuple(f * 0.9 for f in row) for row in cold)
    blocks = loop_model.Blocks(
        vdd=0.7, res_scale=1.0, cap_scale=1.0, controls=controls, ring_cold=cold, ring_hot=hot,
        pump_controls=(0.3, 0.4, 0.5), up_cold=(1e-6,) * 3, up_hot=(1e-6,) * 3,
        down_cold=(1e-6,) * 3, down_hot=(1e-6,) * 3,
    )
    sweep = np.linspace(0.28, 0.52, 241)
    supply = 0.3 + 0.5 * sweep
    law = loop.oscillator_law(blocks, 3, 42.5, sweep, supply)
    assert law["vcenter"] == pytest.approx(0.5)
    for vctrl in (0.32, 0.40, 0.47):
        expected = blocks.frequency(3, vctrl, 42.5)
        assert np.polyval(law["fit"], 0.3 + 0.5 * vctrl - law["vcenter"]) == pytest.approx(expected, rel=1e-6)
    # the gain on vring is the table's gain over the regulator's
    slope = np.polyval(np.polyder(law["fit"]), 0.0)
    assert slope == pytest.approx(2 * blocks.gain(3, 0.4, 42.5), rel=1e-3)


def fake_runs(monkeypatch, tmp_path, logs):
    steps = []

    def simulate(deck, folder, name, osdi=(), timeout=3600):
        steps.append(deck)
        text = logs[len(steps) - 1]
        (tmp_path / f"{name}.log").write_text(text)
        if text:
            raise spice.SpiceError(f"{name}: ngspice exit 1")
        return {"time": np.zeros(2)}, 1.0

    monkeypatch.setattr(loop, "simulate", simulate)
    return steps


def test_collapsed_step_is_run_again_at_the_smaller_step(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 4e-08", ""])
    _, _, step, shunt = loop.simulate_transistors(lambda step, shunt: step, tmp_path, "cycles")
    assert steps == list(loop.TRANSISTOR_STEPS)
    assert step == loop.TRANSISTOR_STEPS[-1]
    assert shunt == loop.SHUNTS[0]
    assert "too small" in (tmp_path / f"cycles_{loop.TRANSISTOR_STEPS[0]}.log").read_text()


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["Error: unknown subckt sislok_top", ""])
    with pytest.raises(spice.SpiceError):
        loop.simulate_transistors(lambda step, shunt: step, tmp_path, "cycles")
    assert steps == [loop.TRANSISTOR_STEPS[0]]


def test_collapse_at_the_last_step_fails(monkeypatch, tmp_path):
    collapsed = "doAnalyses: TRAN:  Timestep too small"
    fake_runs(monkeypatch, tmp_path, [collapsed] * len(loop.TRANSISTOR_STEPS))
    with pytest.raises(spice.SpiceError):
        loop.simulate_transistors(lambda step, shunt: step, tmp_path, "cycles")


NO_OPERATING_POINT = (
    "Error: Transient op failed, timestep too small\n"
    "Error: The operating point could not be simulated successfully.\n"
    'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xdut.xpfd.fbb"\n'
)


def test_failed_operating_point_is_run_again_with_the_next_shunt(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [NO_OPERATING_POINT, ""])
    _, _, step, shunt = loop.simulate_transistors(lambda step, shunt: (step, shunt), tmp_path, "trim1")
    assert decks == [(loop.TRANSISTOR_STEPS[0], loop.SHUNTS[0]), (loop.TRANSISTOR_STEPS[0], loop.SHUNTS[1])]
    assert (step, shunt) == (loop.TRANSISTOR_STEPS[0], loop.SHUNTS[1])
    assert "operating point" in (tmp_path / f"trim1_{loop.SHUNTS[0]}.log").read_text()


def test_no_operating_point_with_any_shunt_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [NO_OPERATING_POINT] * len(loop.SHUNTS))
    with pytest.raises(spice.SpiceError, match="no operating point"):
        loop.simulate_transistors(lambda step, shunt: (step, shunt), tmp_path, "trim1")
    assert [shunt for _, shunt in decks] == list(loop.SHUNTS)


def clock_waves(frequency, vdd=0.7):
    time = np.linspace(0, loop.TRIM_S, 6001)
    return {
        "time": time,
        "v(clk0)": vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time)),
        "v(div_out)": vdd / 2 * (1 + np.sin(2 * np.pi * frequency / loop.DIVIDE * time)),
        "v(xdut.vring)": np.full(time.size, 0.53),
    }


def test_later_trims_start_from_the_shunt_and_step_that_ran(monkeypatch, tmp_path):
    offered = []
    frequencies = iter([3.9e9, 4.0e9])

    def simulate_transistors(make_deck, folder, name, shunts=loop.SHUNTS, steps=loop.TRANSISTOR_STEPS):
        offered.append((tuple(shunts), tuple(steps)))
        return clock_waves(next(frequencies)), 1.0, loop.TRANSISTOR_STEPS[1], loop.SHUNTS[1]

    monkeypatch.setattr(loop, "simulate_transistors", simulate_transistors)
    trimmed = loop.trim({"vdd": 0.7}, tmp_path, 5, 0.40, 8e9)
    assert trimmed["trims"] == 2
    assert offered == [(loop.SHUNTS, loop.TRANSISTOR_STEPS), (loop.SHUNTS[1:], loop.TRANSISTOR_STEPS[1:])]
    assert (trimmed["shunt"], trimmed["step"]) == (loop.SHUNTS[1], loop.TRANSISTOR_STEPS[1])


def test_given_shunts_and_steps_are_tried_in_order(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [NO_OPERATING_POINT, ""])
    _, _, step, shunt = loop.simulate_transistors(
        lambda step, shunt: (step, shunt), tmp_path, "cycles",
        loop.onward(loop.SHUNTS, loop.SHUNTS[1]), loop.onward(loop.TRANSISTOR_STEPS, loop.TRANSISTOR_STEPS[1]),
    )
    assert decks == [(loop.TRANSISTOR_STEPS[1], loop.SHUNTS[1]), (loop.TRANSISTOR_STEPS[1], loop.SHUNTS[2])]
    assert (step, shunt) == (loop.TRANSISTOR_STEPS[1], loop.SHUNTS[2])


def test_collapse_at_a_carried_step_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small", ""])
    with pytest.raises(spice.SpiceError):
        loop.simulate_transistors(lambda step, shunt: step, tmp_path, "cycles", steps=loop.TRANSISTOR_STEPS[1:])


def test_release_switches_preset_and_pump_at_one_edge():
    corner = {"vdd": 0.7}
    held = loop.control_sources(corner, 5, 43, False)
    released = loop.control_sources(corner, 5, 43, False, release=20e-9)
    lines = dict(line.split(" ", 1) for line in released.splitlines())
    assert lines["vpre_en"] == "pre_en 0 pwl(0 0.7 2.000000e-08 0.7 2.005000e-08 0)"
    assert lines["vcp_en"] == "cp_en 0 pwl(0 0 2.000000e-08 0 2.005000e-08 0.7)"
    others = {name: text for name, text in lines.items() if name not in ("vpre_en", "vcp_en")}
    assert others == {name: text for name, text in (line.split(" ", 1) for line in held.splitlines())
                      if name not in ("vpre_en", "vcp_en")}
