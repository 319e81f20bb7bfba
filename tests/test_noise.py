from pathlib import Path

import numpy as np
import pytest

from bench import noise as bench
from model import measure, noise

CASES = Path(__file__).resolve().parent / "cases"


def test_isf_of_a_sine_has_its_rms_and_no_mean():
    # kicks fall near even phases, not exactly on them
    phases = (np.arange(25) + np.random.default_rng(1).uniform(-0.3, 0.3, 25)) * 2 * np.pi / 25
    _, values = noise.periodic_grid(phases, 3.0 * np.sin(phases) + 0.5)
    assert noise.cycle_rms(values - 0.5) == pytest.approx(3.0 / np.sqrt(2), rel=0.01)
    assert noise.cycle_mean(values) == pytest.approx(0.5, abs=0.03)


def test_periodic_grid_rejects_short_or_garbled_input():
    with pytest.raises(noise.NoiseError):
        noise.periodic_grid([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(noise.NoiseError):
        noise.periodic_grid([0.0, 1.0, 2.0, np.nan], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(noise.NoiseError):
        noise.periodic_grid([0.0, 1.0, 1.0, 2.0], [1.0, 2.0, 3.0, 4.0])


def test_later_edge_is_a_negative_sensitivity():
    period = 250e-12
    gain = noise.kick_sensitivity([0.1e-12, -0.2e-12], [50e-18, 50e-18], period)
    assert gain[0] == pytest.approx(-2 * np.pi * 0.1e-12 / period / 50e-18)
    assert gain[1] == pytest.approx(-2 * gain[0])
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity([0.1e-12], [0.0], period)


def synthetic_edges(period, kicks, shifts, stop):
    """Both edge trains of eight clocks, each edge moved by the shifts of the kicks before it."""
    rows = []
    for column in (0, 1):
        count = 0
        while True:
            at = 0.1e-9 + column * period / 2 + count * period / 8
            if at > stop:
                break
            at += sum(shift for kick, shift in zip(kicks, shifts) if kick < at)
            rows.append((at, count / 8, column))
            count += 1
    return np.array(rows)


def test_kick_fit_recovers_unequal_shifts_in_both_orders():
    period = 250e-12
    kicks = [1e-9 + index * 0.5e-9 for index in range(6)]
    shifts = [0.3e-12, -0.1e-12, 0.05e-12, 0.2e-12, -0.25e-12, 0.0]
    for order in (shifts, shifts[::-1]):
        edges = synthetic_edges(period, kicks, order, 4.5e-9)
        fitted, found_period, residual = bench.kick_shifts(edges, kicks, period, period)
        assert fitted == pytest.approx(order, abs=1e-16)
        assert found_period == pytest.approx(period, rel=1e-9)
        assert residual < 1e-16


def test_white_and_flicker_are_separated():
    frequency = np.logspace(5, 10, 21)
    white, flicker = noise.white_flicker(frequency, 4e-24 + 2e-17 / frequency)
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(2e-17, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.white_flicker(frequency, -np.ones(21))


def test_ring_phase_noise_of_a_flat_isf_has_its_closed_form():
    grid = np.zeros(64)
    sensitivity = grid + 2e15
    white = grid + 1e-23
    flicker = grid + 1e-16
    f = np.array([1e6, 1e7])
    s_phi = noise.ring_phase_noise(f, sensitivity, white, flicker, nodes=8)
    expected = 8 * (2e15 ** 2) * (1e-23 + 1e-16 / f) / (2 * np.pi * f) ** 2
    assert s_phi == pytest.approx(expected, rel=1e-9)


def test_flicker_enters_through_the_mean_of_the_isf_only():
    phases = np.arange(64) * 2 * np.pi / 64
    odd = 2e15 * np.sin(phases)
    s_phi = noise.ring_phase_noise([1e6], odd, np.zeros(64), np.full(64, 1e-16), nodes=1)
    assert s_phi[0] == pytest.approx(0.0, abs=1e-30)


def test_flat_noise_through_a_high_pass_integrates_to_its_closed_form():
    corner = 10e6
    f = np.logspace(5, 9, 4001)
    s_phi = 1e-12 * f ** 2 / (f ** 2 + corner ** 2)
    low, high = noise.BAND_HZ
    exact = 1e-12 * ((high - low) - corner * (np.arctan(high / corner) - np.arctan(low / corner)))
    carrier = 4e9
    assert noise.jitter(f, s_phi, carrier) == pytest.approx(np.sqrt(exact) / (2 * np.pi * carrier), rel=1e-3)


def test_jitter_rejects_a_grid_short_of_the_band():
    f = np.logspace(6.5, 9, 100)
    with pytest.raises(noise.NoiseError):
        noise.jitter(f, np.ones(100), 4e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter(f[::-1], np.ones(100), 4e9)


def loop():
    icp = noise.pump_current(16, 10.4e6, 5e3, 7e9)
    return noise.Loop(5e3, 19e-12, 0.5e-12, icp, 7e9, 16, 250e6)


def test_loop_crosses_over_near_its_asymptote():
    assert 9e6 < loop().crossover() < 11.5e6
    assert noise.Loop(5e3, 19e-12, 0.5e-12, loop().icp * 2, 7e9, 16, 250e6).crossover() > 18e6


def test_loop_transfers_add_up_and_pump_noise_is_referred_by_its_current():
    model = loop()
    f = np.array([1e5, 1e7, 1e9])
    assert model.high_pass(f) + model.low_pass(f) / 16 == pytest.approx(np.ones(3))
    assert noise.pump_phase_noise([1e5], 1e-24, model)[0] == pytest.approx(
        (2 * np.pi / model.icp) ** 2 * 1e-24 * 256, rel=0.02)


def test_resistor_noise_reaches_the_control_node_through_c2():
    model = loop()
    density = noise.resistor_density(model, 25.0)
    thermal = 4 * noise.BOLTZMANN * 298.15 * 5e3
    # between the zero and the pole, C1 is a short and C2 still open, so the node sees it all
    assert density(np.array([3e6]))[0] == pytest.approx(thermal, rel=0.1)
    assert density(np.array([1e10]))[0] < thermal / 100


def test_worst_regulator_noise_is_taken_in_the_band_in_both_orders():
    f = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    values = np.array([9.0, 3.0, 5.0, 4.0, 8.0])
    assert np.max(bench.in_band(f, values)) == 5.0
    assert np.max(bench.in_band(f[::-1], values[::-1])) == 5.0


def test_spectrum_reader_takes_a_good_file_and_fails_a_cut_or_missing_one():
    frequency, (density,) = bench.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == pytest.approx(1e5)
    assert density[-1] == pytest.approx(6.1e-12)
    with pytest.raises(measure.MeasureError):
        bench.read_spectrum(CASES / "noise_spectrum_truncated.txt")
    with pytest.raises(measure.MeasureError):
        bench.read_spectrum(CASES / "no_such_spectrum.txt")


def test_phase_noise_table_reads_back_and_a_garbled_one_fails(tmp_path):
    f = np.array([1e6, 1e7, 1e8])
    terms = {"ring": np.array([1e-10, 2e-11, 3e-13]), "filter resistor": np.array([4e-11, 5e-12, 6e-14])}
    path = tmp_path / "phase_noise.csv"
    noise.write_terms(path, f, terms, "tt", 25.0, 4.0e9)
    found, read, header = noise.read_terms(path)
    assert found == pytest.approx(f)
    assert read["filter resistor"] == pytest.approx(terms["filter resistor"])
    assert header.startswith("tt, 25 C")
    path.write_text(path.read_text().replace("2.000000e-11", "x"))
    with pytest.raises(noise.NoiseError):
        noise.read_terms(path)
    with pytest.raises(noise.NoiseError):
        noise.read_terms(tmp_path / "missing.csv")
