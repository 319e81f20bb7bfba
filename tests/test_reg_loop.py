from pathlib import Path

import numpy as np
import pytest

from bench import reg_loop
from model import measure

CASES = Path(__file__).resolve().parent / "cases"

# the case tables hold a loop of 60/((1 + s/p1)(1 + s/p2)) on 25 pF and 1.8 mS, p2 at 900 MHz
CASE_CONDUCTANCE = 1.8e-3
CASE_CROSSOVER_HZ = 578.3e6
CASE_MARGIN_DEG = 58.41


def port_table(name):
    table = np.loadtxt(CASES / name, ndmin=2)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def step_response(time, zeta, natural, size=1e-3, start=0.0):
    offset = np.clip(time - start, 0.0, None)
    decay = zeta * natural
    if zeta < 1:
        ringing = natural * np.sqrt(1 - zeta**2)
        shape = np.cos(ringing * offset) + decay / ringing * np.sin(ringing * offset)
    else:
        ringing = natural * np.sqrt(zeta**2 - 1)
        shape = np.cosh(ringing * offset) + decay / ringing * np.sinh(ringing * offset)
    return 0.5 + np.where(time > start, size * (1 - np.exp(-decay * offset) * shape), 0.0)


def test_loop_estimate_finds_the_two_pole_loop():
    frequency, impedance = port_table("reg_loop_port.txt")
    estimate = reg_loop.loop_estimate(frequency, impedance, CASE_CONDUCTANCE)
    assert estimate["fc_hz"] == pytest.approx(CASE_CROSSOVER_HZ, rel=0.01)
    assert estimate["pm_deg"] == pytest.approx(CASE_MARGIN_DEG, abs=0.3)
    assert estimate["c_port_f"] == pytest.approx(25e-12, rel=1e-3)
    assert estimate["dc_gain"] == pytest.approx(60, rel=0.01)


def test_loop_estimate_takes_the_less_favourable_end():
    frequency, impedance = port_table("reg_loop_port.txt")
    fair = reg_loop.loop_estimate(frequency, impedance, CASE_CONDUCTANCE)
    # a lower ring conductance counts more of the port as loop, so the crossover rises
    # and the margin falls; the crossover then comes from the port's own conductance
    low = reg_loop.loop_estimate(frequency, impedance, 0.5 * CASE_CONDUCTANCE)
    assert low["fc_ring_hz"] > fair["fc_hz"]
    assert low["fc_hz"] == pytest.approx(fair["fc_hz"], rel=0.01)
    assert low["pm_deg"] < fair["pm_deg"]


def test_loop_estimate_rejects_a_sweep_that_stops_short():
    frequency, impedance = port_table("reg_loop_port_short.txt")
    with pytest.raises(measure.MeasureError):
        reg_loop.loop_estimate(frequency, impedance, CASE_CONDUCTANCE)


def test_loop_estimate_rejects_a_ring_conductance_above_the_port():
    frequency, impedance = port_table("reg_loop_port.txt")
    with pytest.raises(measure.MeasureError):
        reg_loop.loop_estimate(frequency, impedance, 10 * CASE_CONDUCTANCE)


def test_crossover_needs_a_gain_above_one():
    frequency = np.logspace(6, 10, 50)
    with pytest.raises(measure.MeasureError):
        reg_loop.crossover(frequency, 0.5 / (1 + 1j * frequency / 1e8))


def test_margin_of_damping_matches_the_second_order_loop():
    assert reg_loop.margin_of_damping(0.5) == pytest.approx(51.83, abs=0.05)
    assert reg_loop.margin_of_damping(0.42) == pytest.approx(45.0, abs=0.5)
    assert reg_loop.margin_of_damping(1.0) == pytest.approx(76.35, abs=0.05)
    assert reg_loop.margin_of_damping(2.0) > reg_loop.margin_of_damping(1.0)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7, 1.6])
def test_damping_recovers_the_pole_pair(zeta):
    natural = 2 * np.pi * 700e6
    time = np.arange(-0.5e-9, 2.5e-9, 2e-12)
    value = step_response(time, zeta, natural) + 2e3 * 1e-9 * time
    found, frequency, rms = reg_loop.damping(time, value)
    assert found == pytest.approx(zeta, rel=0.03)
    assert frequency == pytest.approx(natural, rel=0.03)
    assert rms < 0.01


def test_damping_rejects_a_flat_record():
    time = np.arange(-0.5e-9, 2.5e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        reg_loop.damping(time, np.full(time.size, 0.5))


def test_ring_load_separates_conductance_and_capacitance():
    grid = np.arange(0.0, 3e-9, 2e-12)
    vring = step_response(grid, 0.5, 2 * np.pi * 600e6, start=0.5e-9)
    current = 250e-6 + 1.9e-3 * (vring - 0.5) + 80e-15 * np.gradient(vring, grid)
    conductance, capacitance, misfit = reg_loop.ring_load(grid, vring, current)
    assert conductance == pytest.approx(1.9e-3, rel=1e-3)
    assert capacitance == pytest.approx(80e-15, rel=0.02)
    assert misfit < 1e-9


def test_ring_load_rejects_a_still_supply():
    grid = np.arange(0.0, 3e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        reg_loop.ring_load(grid, np.full(grid.size, 0.5), np.full(grid.size, 250e-6))


def test_moving_mean_removes_the_ring_ripple():
    period = 250e-12
    time = np.arange(0.0, 5e-9, 1e-12)
    value = 0.5 + 0.05 * np.sin(2 * np.pi * time / period) + 1e6 * time * 1e-3
    grid = np.arange(1e-9, 4e-9, 10e-12)
    assert np.allclose(reg_loop.moving_mean(time, value, period, grid), 0.5 + 1e3 * grid, atol=1e-6)


def test_schedule_gives_each_band_one_step_in_alternate_directions():
    spans = reg_loop.schedule(8)
    assert spans[0][1] == pytest.approx(reg_loop.FIRST_STEP_S)
    for (switch, step, end), (next_switch, _, _) in zip(spans, spans[1:]):
        assert switch < step < end == pytest.approx(next_switch)
    levels = reg_loop.step_levels(8)
    assert np.all(np.abs(np.diff([0.0] + levels)) == pytest.approx(reg_loop.STEP_A))


def test_points_cover_every_band_at_the_centre_tap():
    runs = reg_loop.points(0.70)
    assert runs[0][1] == pytest.approx(0.571 * 0.70)
    assert runs[0][2] == tuple(range(8))
    assert [vctrl for _, vctrl, _ in runs[1:]] == pytest.approx([0.30, 0.50])
