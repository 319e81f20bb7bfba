from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bench import logic

CASES = Path(__file__).resolve().parent / "cases"


def test_reset_figure_of_a_known_log():
    log = (CASES / "logic_reset.log").read_text()
    assert logic.reset_figure(log) == 3


def test_clean_runs_give_zero():
    lines = [f"run {index}: 0 unknown output bits" for index in range(logic.RESET_RUNS)]
    assert logic.reset_figure("\n".join(lines + ["reset_unknowns = 0"])) == 0


def test_truncated_log_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_figure((CASES / "logic_reset_truncated.log").read_text())


def test_total_that_disagrees_with_its_runs_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_figure((CASES / "logic_reset_garbled.log").read_text())


def test_missing_runs_fail():
    log = (CASES / "logic_reset.log").read_text()
    with pytest.raises(logic.LogicError):
        logic.reset_figure(log, runs=logic.RESET_RUNS + 1)


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_figure("")


# closed-loop cases

TREF = logic.TREF
STEP = 10e-12
LAG = 0.204e-9


def by_name(name):
    return next(case for case in logic.cases() if case.name == name)


def square(time, rises, width):
    """0/1 levels that cross one half at each time of rises and width later, on ramps of two samples."""
    index = np.searchsorted(rises, time + STEP) - 1
    since = time - np.asarray(rises)[np.clip(index, 0, None)]
    up = np.clip(since / (2 * STEP) + 0.5, 0, 1)
    down = np.clip((since - width) / (2 * STEP) + 0.5, 0, 1)
    return np.where(index >= 0, up - down, 0.0)


def step_up(time, moment):
    return np.zeros_like(time) if moment is None else (time >= moment).astype(float)


def synthetic(case, error=0.0, lock_at=None, flags=None, band=7, code=32, release=1.72e-6, stop=None):
    """Waveforms of a case whose oscillator runs at (1 + error) times the target from reset."""
    flags = flags or {}
    stop = stop or case.stop
    time = np.arange(0.0, stop, STEP)
    f0 = case.target

    # oscillator phase with an edge at the first reference edge less the lag
    first = TREF / 2 - LAG
    whole = np.ceil(f0 * first + logic.PHASE0)
    offset = (whole - f0 * first - logic.PHASE0) / (f0 * 1e-12)
    excess = offset + 1e12 * error * (time - first)
    ring = first + np.arange(0, (stop - first) * f0 * (1 + error)) / (f0 * (1 + error))
    divided = ring[::case.divide] + LAG + 3e-12

    reference = np.arange(TREF / 2, stop, TREF)
    levels = {
        "time": time,
        "v(excess)": excess,
        "v(reference)": logic.VDD * square(time, reference, TREF / 2),
        "v(feedback_a)": square(time, divided, TREF / 2),
        "v(vctrl)": np.full_like(time, 0.40),
        "v(code)": np.full_like(time, float(code)),
        "v(lock_a)": step_up(time, lock_at),
        "v(en_a)": step_up(time, 0.2e-6),
        "v(cp_en_a)": step_up(time, release),
        "v(done_a)": step_up(time, release),
        "v(clamp_a)": step_up(time, flags.get("clamp")),
    }
    for bit in range(3):
        levels[f"v(band{bit}_a)"] = np.full_like(time, float((band >> bit) & 1))
    for name in logic.FLAGS:
        levels[f"v({name}_a)"] = step_up(time, flags.get(name))
    return levels


def test_ring_table_follows_the_plan():
    ring = logic.Ring()
    assert ring.frequency(0, logic.CENTRE) == pytest.approx(2.45e9)
    assert ring.frequency(1, logic.CENTRE) / ring.frequency(0, logic.CENTRE) == pytest.approx(1.075)
    # Kvco of 5 to 10 GHz/V and 46% of tuning over the window
    assert ring.gain(0, logic.CENTRE) == pytest.approx(5.635e9)
    assert ring.gain(7, logic.CENTRE) == pytest.approx(9.35e9, rel=1e-3)
    swing = ring.frequency(3, 0.50) - ring.frequency(3, 0.30)
    assert swing / ring.frequency(3, logic.CENTRE) == pytest.approx(0.46)


def test_placed_table_runs_the_band_at_the_target():
    ring = logic.Ring().placed(5, 0.335, 3.5e9)
    assert ring.frequency(5, 0.335) == pytest.approx(3.5e9)
    assert ring.lock_point(5, 3.5e9) == pytest.approx(0.335, abs=1e-9)


def test_expected_code_rounds_half_up_and_clamps(monkeypatch):
    # 500 MHz between the taps is a count difference of 96, and 345 * 16 / 96 is 57.5
    monkeypatch.setattr(logic, "GAIN_CONSTANT", 345)
    ring = logic.Ring(slowest=1e9, step=1.0, tuning=500e6 / 1e9 / (logic.HIGH_TAP - logic.LOW_TAP), curvature=0.0)
    assert ring.dcount(0) == pytest.approx(96)
    assert logic.expected_code(ring, 0, 16) == 58
    weak = replace(ring, tuning=ring.tuning / 2)
    assert logic.expected_code(weak, 0, 16) == 63
    assert logic.expected_code(weak, 0, 16, mode=0) == logic.FALLBACK_CODE


def test_ring_edges_of_a_known_frequency():
    case = by_name("middle_n16")
    wave = synthetic(case, error=0.01, stop=40e-9)
    edges = logic.ring_edges(wave, case.target)
    period = np.diff(edges)
    assert period == pytest.approx(1 / (case.target * 1.01), rel=1e-6)
    assert np.min(np.abs(edges - (TREF / 2 - LAG))) < 1e-13


def test_feedback_edges_move_back_to_their_oscillator_edge():
    case = by_name("middle_n16")
    wave = synthetic(case, stop=40e-9)
    ring = logic.ring_edges(wave, case.target)
    feedback = logic.feedback_edges(wave, ring, LAG)
    assert feedback[:5] == pytest.approx(TREF / 2 + TREF * np.arange(5), abs=1e-13)


def test_feedback_edge_far_from_any_oscillator_edge_fails():
    case = by_name("middle_n16")
    wave = synthetic(case, stop=40e-9)
    ring = logic.ring_edges(wave, case.target)
    with pytest.raises(logic.measure.MeasureError):
        logic.feedback_edges(wave, ring, LAG + 150e-12)


def test_lock_on_a_locked_loop_passes():
    case = by_name("middle_n16")
    code = logic.expected_code(case.ring, 7, 16)
    lock = case.start + 623 * TREF
    result = logic.judge(case, synthetic(case, lock_at=lock, code=code), LAG)
    assert result["got"] == "lock"
    assert result["cycles"] == pytest.approx(623, abs=0.01)
    assert result["false_locks"] == 0
    assert result["failed"] == []


def test_lock_on_a_loop_off_target_is_a_false_lock():
    case = by_name("middle_n16")
    code = logic.expected_code(case.ring, 7, 16)
    lock = case.start + 623 * TREF
    for error in (0.003, -0.003):
        result = logic.judge(case, synthetic(case, error=error, lock_at=lock, code=code), LAG)
        assert result["false_locks"] == 1
        assert any("lock raised" in check for check in result["failed"])


def test_the_earlier_event_decides_in_either_order():
    case = by_name("out_of_band")
    early, late = case.start + 400 * TREF, case.start + 410 * TREF
    first = logic.judge(case, synthetic(case, flags={"search_fail": early, "cal_fail": late}), LAG)
    assert first["got"] == "search_fail"
    assert first["failed"] == ["pump released in a case that fails before release"]
    second = logic.judge(case, synthetic(case, flags={"search_fail": late, "cal_fail": early}), LAG)
    assert second["got"] == "cal_fail"
    assert "ended in cal_fail, expected search_fail" in second["failed"]


def test_search_failure_with_the_pump_held_passes():
    case = by_name("out_of_band")
    wave = synthetic(case, flags={"search_fail": case.start + 405 * TREF}, release=1.0)
    result = logic.judge(case, wave, LAG)
    assert (result["got"], result["failed"]) == ("search_fail", [])
    assert logic.figures([dict(result, cpu=0.0)])["out_of_band_flagged"] == 1


def test_late_outcome_fails():
    case = by_name("held_0p3pct_low")
    wave = synthetic(case, flags={"lock_fail": case.start + 700 * TREF}, stop=case.start + 720 * TREF)
    result = logic.judge(case, wave, LAG)
    assert result["got"] == "lock_fail"
    allowed = logic.DEADLINES["lock_fail"]
    assert 690 < allowed < 700
    assert any(f"the architecture allows {allowed}" in check for check in result["failed"])


def test_undecided_case_fails_and_is_not_counted():
    case = by_name("held_1pct_high")
    result = logic.judge(case, synthetic(case, band=0), LAG)
    assert result["got"] == "undecided"
    assert result["failed"]
    values = logic.figures([dict(result, cpu=0.0)])
    assert (values["cases"], values["failures"]) == (0, 1)


def test_missing_vector_fails():
    case = by_name("middle_n16")
    wave = synthetic(case, stop=40e-9)
    del wave["v(lock_a)"]
    with pytest.raises(logic.LogicError):
        logic.judge(case, wave, LAG)


def test_truncated_case_raw_fails():
    with pytest.raises(logic.rawfile.RawError):
        logic.rawfile.read(CASES / "logic" / "case_truncated_raw.txt")


def test_case_raw_that_ends_before_the_start_fails():
    case = by_name("middle_n16")
    wave = logic.rawfile.read(CASES / "logic" / "case_short_raw.txt")
    with pytest.raises(logic.LogicError):
        logic.judge(case, wave, LAG)


def test_every_case_has_a_deadline_and_a_band_when_it_locks():
    for case in logic.cases():
        assert case.expected in logic.DEADLINES
        assert (case.expected == "lock") == bool(case.bands)
    names = [case.name for case in logic.cases()]
    assert len(names) == len(set(names)) and "out_of_band" in names


def model_deck(case):
    blocks = logic.blocks_of(case.ring)
    model_case = logic.loop_model.Case(divide=case.divide, temp=logic.TEMP, logic=True, stop=case.stop)
    return blocks, logic.loop_model.deck(blocks, model_case, case.target, TREF / 2, "logic.vvp")


def test_band_choice_follows_the_band_bits():
    assert logic.band_choice(list(range(8))) == (
        "(v(band2_a) > 0.5 ? (v(band1_a) > 0.5 ? (v(band0_a) > 0.5 ? 7 : 6) : (v(band0_a) > 0.5 ? 5 : 4)) "
        ": (v(band1_a) > 0.5 ? (v(band0_a) > 0.5 ? 3 : 2) : (v(band0_a) > 0.5 ? 1 : 0)))"
    )


def test_held_case_holds_each_band_at_the_offset_frequency():
    case = by_name("held_0p3pct_low")
    blocks, text = model_deck(case)
    held = logic.held_controls(case, blocks)
    assert blocks.frequency(7, held[7], logic.TEMP) == pytest.approx(0.997 * 4.0e9, rel=1e-6)
    assert held[7] < logic.MID_TAP
    deck = logic.stimulus(text, case, blocks, case.stop)
    assert "bheld 0 vring i = v(cp_en_a) > 0.5 ? 1 * (" in deck
    assert deck.rstrip().endswith(".end") and "write case.raw v(excess)" in deck


def test_stopped_oscillator_and_time_points_in_the_deck():
    case = by_name("no_div2_edges")
    blocks, text = model_deck(case)
    deck = logic.stimulus(text, case, blocks, case.stop)
    assert f"vstopped excess 0 pwl(0 0 {case.stop:.6e} {-1e12 * case.stop:.6e})" in deck
    grid = next(line for line in deck.splitlines() if line.startswith("vgrid"))
    corners = [float(word) for word in grid.split("pwl(")[1].split(")")[0].split()[2::2]]
    begin = corners[0]
    assert begin == pytest.approx(np.ceil((case.start + logic.GRID_FROM_CYCLES * TREF) / TREF) * TREF)
    assert corners[2] - begin == pytest.approx(TREF / 2 - LAG)


def test_deck_without_end_or_regulator_fails():
    case = by_name("held_1pct_high")
    blocks, text = model_deck(case)
    with pytest.raises(logic.LogicError):
        logic.stimulus(text.replace("\n.end", "\n"), case, blocks, case.stop)
    for form in logic.REGULATORS:
        text = text.replace(form, "")
    with pytest.raises(logic.LogicError):
        logic.stimulus(text, case, blocks, case.stop)


def test_case_whose_simulation_fails_is_a_failure(tmp_path):
    case = by_name("no_div2_edges")
    job = (case, tmp_path / case.name, [], tmp_path / "absent.vvp", logic.MAX_STEP_S, logic.CORES[0])
    result = logic.run_case(job)
    assert result["got"] == "crashed"
    assert result["failed"][0].startswith("run failed")
    values = logic.figures([result])
    assert (values["failures"], values["cases"]) == (1, 0)
