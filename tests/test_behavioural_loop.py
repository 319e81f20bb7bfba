import pytest

from model import behavioural_loop


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return behavioural_loop.run(tmp_path_factory.mktemp("loop_n16"))


def test_pump_code_for_ten_megahertz():
    assert behavioural_loop.pump_code(10e6, 7e9, 5e3) == 41


def test_fitted_gain_matches_the_deck(figures):
    assert figures["gain_fitted"] == pytest.approx(figures["gain_nominal"], rel=0.02)
    assert figures["crossover"] == pytest.approx(figures["crossover_nominal"], rel=0.02)
    assert figures["margin"] == pytest.approx(figures["margin_nominal"], abs=1.0)


def test_loop_settles_into_lock(figures):
    assert figures["errors"][0] == pytest.approx(50e-12, rel=0.02)
    assert figures["locked"]
    assert figures["residual"] < 0.5e-12
