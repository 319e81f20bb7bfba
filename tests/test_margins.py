from pathlib import Path

import pytest

from model import margins

CASES = Path(__file__).parent / "cases" / "margins"


def build(run_1x="run_1x", run_2x="run_2x"):
    return margins.table(CASES / run_1x, CASES / run_2x, CASES / "limits.toml", CASES / "config.toml")


def by_row(lines):
    return {line[0]: line for line in lines}


def test_margin_to_the_nearer_limit():
    row = {"name": "crossover", "min": 7.5, "max": 12.5}
    assert margins.margin(row, 8.5) == pytest.approx(1.0)
    assert margins.margin(row, 12.0) == pytest.approx(0.5)
    assert margins.margin({"name": "jitter", "max": 5.0}, 6.0) == pytest.approx(-1.0)


def test_worst_is_the_least_margin_in_either_order():
    row = {"name": "crossover", "min": 7.5, "max": 12.5}
    figures = [("tt temp=125", 12.0), ("ss temp=-40", 8.5)]
    assert margins.worst(row, figures)[:2] == ("tt temp=125", 12.0)
    assert margins.worst(row, list(reversed(figures)))[:2] == ("tt temp=125", 12.0)


def test_table_moves_and_modes():
    lines = by_row(build())
    edge = lines["band_high_edge"]
    assert edge[2] == "3.48 (ring, ss temp=125)"
    assert float(edge[3]) == pytest.approx(-0.52)
    assert float(edge[5]) == pytest.approx(-0.60)
    assert float(edge[6]) == pytest.approx(-0.08)
    assert edge[7] == "as calibrated"

    crossover = lines["crossover"]
    assert crossover[2] == "12 (model, tt temp=125)"
    assert crossover[4] == "12.2 (model, tt temp=125)"
    assert float(crossover[6]) == pytest.approx(-0.2)

    margin = lines["phase_margin"]
    assert margin[7] == "at least 40: 60 (model, tt temp=-40)"
    assert float(margin[9]) == pytest.approx(-1.5)
    assert "fallback_margin" not in lines

    assert lines["jitter"][2] == "no figure"
    assert lines["jitter"][7] == "not run"
    assert float(lines["band_room"][6]) == pytest.approx(-2.0)


def test_missing_run_fails():
    with pytest.raises(margins.MarginError):
        build(run_2x="absent")


def test_garbled_value_fails():
    with pytest.raises(margins.MarginError):
        build(run_2x="garbled")


def test_rerun_replaces_its_own_places_only():
    lines = by_row(margins.table(
        CASES / "run_1x", CASES / "run_2x", CASES / "limits.toml", CASES / "config.toml",
        also_2x=[CASES / "rerun_2x"],
    ))
    assert lines["band_high_edge"][4] == "3.46 (ring, ss temp=125)"
    assert lines["crossover"][4] == "12.2 (model, tt temp=125)"


def test_bench_logs_give_figures_and_the_runs_without_one():
    lines = by_row(build(run_1x="logged"))
    assert lines["crossover"][2] == "12.2 (model, tt temp=-40); no figure at ss temp=125"
    assert float(lines["crossover"][3]) == pytest.approx(0.3)
    assert lines["phase_margin"][7] == "at least 40: 45 (model, tt temp=-40); no figure at ss temp=125"


def test_garbled_log_value_fails():
    with pytest.raises(margins.MarginError):
        build(run_1x="garbled_log")
