from pathlib import Path

import numpy as np
import pytest

from bench import noise as bench
from model import measure, noise, rawfile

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


def test_kick_fit_follows_a_slow_settling_of_the_period():
    # the period falls by 3% with a 7 ns time constant, as the regulator's tail does at ss, 125 C
    base = 246e-12
    kicks = [3e-9 + index * 0.65e-9 for index in range(12)]
    shifts = [0.4e-12, -0.1e-12, 0.05e-12, 0.3e-12, -0.45e-12, 0.0, 0.2e-12, -0.3e-12, 0.1e-12, 0.0, 0.35e-12, -0.2e-12]
    rows = []
    for column in (0, 1):
        at, count = 2.5e-9 + column * base * 0.56, 0
        while at < 11.5e-9:
            moved = at + sum(shift for kick, shift in zip(kicks, shifts) if kick < at)
            rows.append((moved, count / 8, column))
            at += base * (1 + 0.03 * np.exp(-(at - 2.5e-9) / 7e-9)) / 8
            count += 1
    fitted, _, residual = bench.kick_shifts(np.array(rows), kicks, base, base)
    assert fitted == pytest.approx(shifts, abs=2e-15)
    assert residual < 1e-15


def test_trapezoid_weights_add_up_to_the_span():
    weights = noise.trapezoid_weights([0.0, 1e-12, 3e-12, 4e-12])
    assert weights == pytest.approx([0.5e-12, 1.5e-12, 1.5e-12, 0.5e-12])
    assert np.sum(weights) == pytest.approx(4e-12)
    with pytest.raises(noise.NoiseError):
        noise.trapezoid_weights([1e-12, 0.0])


def test_white_edge_jitter_integrates_to_its_share_of_the_band():
    f = np.logspace(5, 9, 481)
    sigma = 100e-15
    white, flicker = noise.edge_jitter(2 * sigma ** 2, 0.0, 10e-12)
    s_phi = noise.edge_phase_noise(f, white, flicker, 4e9, 4e9)
    low, high = noise.BAND_HZ
    assert noise.jitter(f, s_phi, 4e9) == pytest.approx(sigma * np.sqrt(2 * (high - low) / 4e9), rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(-1.0, 0.0, 1e-12)


def test_flicker_edge_jitter_is_bounded_by_the_longest_transition():
    white, flicker = noise.edge_jitter(0.0, 3e-24, 20e-12)
    assert white == 0.0
    assert flicker == pytest.approx(6e-35)


def test_detector_edges_reach_the_output_times_the_divide_ratio_in_band():
    model = loop()
    s_phi = noise.detector_phase_noise([1e5], 1e-14, model)
    assert s_phi[0] == pytest.approx(1e-14 * 256, rel=0.02)


def test_figure_of_merit_of_one_picosecond_at_one_milliwatt():
    assert noise.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise.figure_of_merit(2e-12, 0.5e-3) == pytest.approx(-240 + 20 * np.log10(2) - 10 * np.log10(2))
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(1e-12, 0.0)


def test_noise_by_device_splits_off_one_instance_and_must_add_up():
    waves = rawfile.read(CASES / "noise_devices_raw.txt")
    picked, rest = bench.device_parts(waves, ".xref.")
    assert picked[0] == pytest.approx(np.sqrt(2) * 2.303115533784269e-09)
    assert rest[0] == pytest.approx(1.628548611794932e-09)
    with pytest.raises(measure.MeasureError):
        bench.device_parts(rawfile.read(CASES / "noise_devices_unbalanced_raw.txt"), ".xref.")
    with pytest.raises(measure.MeasureError):
        bench.device_parts({"onoise_spectrum": np.ones(3), "frequency": np.ones(3)}, ".xref.")


def test_regulator_noise_is_split_by_the_devices_own_names():
    waves = rawfile.read(CASES / "noise_regulator_parts_raw.txt")
    parts = bench.regulator_parts(waves)
    assert parts["reference"] == pytest.approx([3e-9, 1e-9, 0.5e-9])
    assert parts["amplifier"] == pytest.approx([5e-9, np.sqrt(8) * 1e-9, np.sqrt(2) * 1e-9])
    assert parts["feedback"] == pytest.approx([10e-9, 1e-9, 5e-9])
    assert parts["mapping"] == pytest.approx([12e-9, 5e-9, 2e-9])
    # nload sits in an instance named xamp and rbiasmap holds map past its start, and both are biases
    assert parts["bias"] == pytest.approx([2e-9, 1e-9, 0.0], abs=1e-15)
    # nampmir and nampload begin like the amplifier but lie outside the regulator
    assert parts["other"] == pytest.approx([1.3e-9, 0.0, 0.0], abs=1e-15)


def test_device_path_reads_the_instances_and_the_own_name():
    assert bench.device_path("onoise_n.xreg.xamp.Nload") == (("xreg", "xamp"), "nload")
    assert bench.device_path("onoise_rload") == ((), "rload")
    with pytest.raises(measure.MeasureError):
        bench.device_path("onoise_q.xreg.nampin")
    with pytest.raises(measure.MeasureError):
        bench.device_path("onoise_n..nampin")


def test_regulator_parts_fail_when_unbalanced_missing_or_garbled():
    waves = rawfile.read(CASES / "noise_regulator_parts_raw.txt")
    unbalanced = dict(waves, onoise_spectrum=waves["onoise_spectrum"] * 1.05)
    with pytest.raises(measure.MeasureError):
        bench.regulator_parts(unbalanced)
    missing = {name: values for name, values in waves.items() if name != "onoise_r.xreg.rmap"}
    with pytest.raises(measure.MeasureError):
        bench.regulator_parts(missing)
    with pytest.raises(measure.MeasureError):
        bench.regulator_parts({"onoise_spectrum": np.ones(3), "frequency": np.ones(3)})
    with pytest.raises(measure.MeasureError):
        bench.regulator_parts(waves, regulator="xregulator")
    garbled = {name.replace("onoise_n.xreg.nampin", "onoise_q.xreg.nampin"): values for name, values in waves.items()}
    with pytest.raises(measure.MeasureError):
        bench.regulator_parts(garbled)


def ramp(time, at, direction, vdd=0.7, width=5e-12):
    wave = vdd / 2 * (1 + np.tanh((time - at) / width))
    return wave if direction == "rising" else vdd - wave


def chain_waves(vdd=0.7):
    time = np.linspace(0, 200e-12, 4001)
    return {
        "time": time,
        "v(vdd)": np.full(time.size, vdd),
        "v(a)": ramp(time, 40e-12, "rising"),
        "v(b)": ramp(time, 60e-12, "rising"),
        "v(xc.x)": ramp(time, 75e-12, "falling"),
        "v(xc.mid)": ramp(time, 70e-12, "falling", vdd=0.2),
        "v(xc.y)": ramp(time, 90e-12, "falling"),
        "v(out)": ramp(time, 110e-12, "rising"),
    }


def test_edge_trace_follows_the_last_input_through_stack_and_pass_gate(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_edge_chain.sp"))
    placed = bench.Placed("chain", "xc", ["vdd", "0", "a", "b", "out"], 0.7, chain_waves())
    assert placed.stacks == {"mid"}
    assert bench.joined_nets(placed.devices, "y") == {"x", "y"}
    drivers = bench.driver_devices(placed.devices, {"x", "y"}, placed.stacks)
    assert [name for name, _, _ in drivers] == ["Npa", "Npb", "Nna", "Nnb"]
    chain = bench.trace(placed, "out", "rising", 110e-12, ("a", "b"))
    assert [(net, direction) for net, direction, _ in chain] == [("out", "rising"), ("y", "falling")]
    assert [at for _, _, at in chain] == pytest.approx([110e-12, 90e-12], abs=1e-14)

    copies, weights = bench.transition_copies(placed, chain)
    assert len(copies) == 2 * bench.TRANSITION_POINTS
    devices, nodes, values = copies[bench.TRANSITION_POINTS]
    assert nodes == ("y", "x") and "mid" not in values and "x" not in values and values["b"] > 0.6
    assert "Npass" not in [name for name, _, _ in devices]
    # a tanh edge leaves the tenth of its swing atanh(0.8) widths before its crossing
    assert np.sum(weights[:bench.TRANSITION_POINTS]) == pytest.approx(5e-12 * np.arctanh(0.8), rel=0.01)


def test_edge_trace_fails_where_no_input_switched(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_edge_chain.sp"))
    waves = chain_waves()
    waves["v(b)"] = np.zeros_like(waves["time"])
    waves["v(a)"] = np.zeros_like(waves["time"])
    placed = bench.Placed("chain", "xc", ["vdd", "0", "a", "b", "out"], 0.7, waves)
    with pytest.raises(measure.MeasureError):
        bench.trace(placed, "out", "rising", 110e-12, ("a", "b"))


def test_supply_current_at_the_reference_rate_scales_only_the_switching_charge():
    time = np.linspace(0, bench.DETECTOR_STOP_S, 15001)
    current = np.full(time.size, 10e-6)
    pulse = (time > 0.9e-9) & (time < 0.95e-9)
    current[pulse] += 200e-6
    charge = np.trapezoid(current - 10e-6, time)
    assert bench.cycle_current(time, current, 250e6) == pytest.approx(10e-6 + charge * 250e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        bench.cycle_current(time[time < 1.0e-9], current[time < 1.0e-9], 250e6)


def test_detector_transitions_on_both_pulse_ends_cancel_unless_they_also_start_a_pulse():
    reset = [("reset", "rising", 900e-12), ("setfb", "rising", 850e-12)]
    up_start = [("upb", "falling", 866e-12), ("setref", "rising", 832e-12)]
    down_start = [("dn", "rising", 870e-12), ("setfb", "rising", 850e-12)]
    up_end = [("upb", "rising", 938e-12)] + reset
    down_end = [("dn", "falling", 942e-12)] + reset
    chain, factors, dropped = bench.signed_transitions([(-1, up_start), (1, up_end), (1, down_start), (-1, down_end)])
    assert dropped == 1
    assert ("reset", "rising", 900e-12) not in chain
    assert ("setfb", "rising", 850e-12) in chain
    assert len(chain) == len(factors) == 6 and set(factors) == {1}
    chain, factors, _ = bench.signed_transitions([(1, up_end), (1, down_start)])
    assert factors[chain.index(("setfb", "rising", 850e-12))] == 4
