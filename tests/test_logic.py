from pathlib import Path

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
