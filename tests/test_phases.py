import numpy as np
import pytest

from bench import phases
from model import measure, rawfile, spice

PERIOD = 250e-12
STOP = phases.MEASURE_S + 0.9e-9


def edges(skew=None, highs=None, count=7, period=PERIOD, start=0.1e-9):
    """Rising and falling edges of eight clocks from one period before start, clk k a k-th
    eighth late plus its skew (s)."""
    skew = np.zeros(8) if skew is None else np.asarray(skew, dtype=float)
    highs = np.full(8, period / 2) if highs is None else np.asarray(highs, dtype=float)
    cycles = np.arange(-1, count)
    rising = [start + cycles * period + index * period / 8 + skew[index] for index in range(8)]
    falling = [edge + highs[index] for index, edge in enumerate(rising)]
    return rising, falling


def waves(skew, step=1e-12, stop=1.6e-9, vdd=0.7):
    """Eight clocks sampled every step with 12 ps linear edges, clk k skewed by skew[k]."""
    time = np.arange(0.0, stop, step)
    found = {"time": time}
    for index in range(8):
        phase = ((time - skew[index]) / PERIOD - index / 8) % 1.0
        seconds = phase * PERIOD
        up = np.clip(seconds / 12e-12, 0, 1)
        down = np.clip((seconds - PERIOD / 2) / 12e-12, 0, 1)
        found[f"v(clk{index})"] = vdd * np.where(phase < 0.5, up, 1 - down)
    return time, found


def test_spacing_error_of_unequal_offsets():
    skew = np.array([0.0, 0.4, -1.1, 0.2, 2.3, -0.5, 0.9, -1.7]) * 1e-12
    rising, falling = edges(skew)
    spacing, duty, period, drift = phases.clock_errors(rising, falling, 0.0, 1.0e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-9)
    assert spacing[0] == pytest.approx(skew, abs=1e-16)
    assert np.abs(spacing).max() == pytest.approx(2.3e-12, rel=1e-6)
    assert np.abs(duty).max() == pytest.approx(0.0, abs=1e-9)


def test_spacing_error_in_both_orders_of_phases():
    # clk0 carries no skew, so the others' offsets stand as they are
    skew = np.array([0.0, -2.6, 0.3, 1.2, -0.4, 0.8, 0.1, 1.9]) * 1e-12
    forward = phases.clock_errors(*edges(skew), 0.0, 1.0e-9)[0]
    reverse = skew.copy()
    reverse[1:] = skew[1:][::-1]
    backward = phases.clock_errors(*edges(reverse), 0.0, 1.0e-9)[0]
    assert np.abs(forward).max() == pytest.approx(2.6e-12, rel=1e-6)
    assert np.abs(backward).max() == pytest.approx(2.6e-12, rel=1e-6)
    assert forward[0][1] == pytest.approx(-2.6e-12, abs=1e-16)
    assert backward[0][7] == pytest.approx(-2.6e-12, abs=1e-16)


def test_skew_of_clk0_moves_every_other_phase():
    skew = np.zeros(8)
    skew[0] = 1.5e-12
    spacing = phases.clock_errors(*edges(skew), 0.0, 1.0e-9)[0]
    assert spacing[0][0] == pytest.approx(0.0, abs=1e-16)
    assert spacing[0][1:] == pytest.approx(np.full(7, -1.5e-12), abs=1e-16)


def test_known_duty():
    highs = np.full(8, PERIOD / 2)
    highs[3] = 0.53 * PERIOD
    highs[6] = 0.48 * PERIOD
    figures = phases.seed_figures(*edges(highs=highs), 0.0, 1.0e-9)
    spacing, duty, _, _ = phases.clock_errors(*edges(highs=highs), 0.0, 1.0e-9)
    assert duty[0][3] == pytest.approx(0.03, abs=1e-9)
    assert duty[0][6] == pytest.approx(-0.02, abs=1e-9)
    assert figures["duty"] == pytest.approx(0.03, abs=1e-9)
    assert figures["spacing_s"] == pytest.approx(0.0, abs=1e-18)
    assert figures["f_hz"] == pytest.approx(4.0e9, rel=1e-9)


def test_settling_period_does_not_enter_the_errors():
    # the period shrinks by 1 ps a cycle; clk k sits k eighths along the ring's phase
    count = np.arange(0, 8, 1 / 8)
    times = 0.1e-9 + count * 260e-12 - 0.5e-12 * count**2
    rising = [times[index::8] for index in range(8)]
    falling = [edge + 100e-12 for edge in rising]
    spacing, _, period, drift = phases.clock_errors(rising, falling, 0.3e-9, 2.0e-9)
    assert np.abs(spacing).max() < 1e-16
    assert drift < 0


def test_edges_from_sampled_waves():
    skew = np.array([0.0, 0.7, -0.3, 1.4, 0.0, -2.1, 0.5, 0.2]) * 1e-12
    time, found = waves(skew)
    rising, falling = phases.clock_edges(time, found, 0.35)
    figures = phases.seed_figures(rising, falling, 0.3e-9, 1.3e-9)
    assert figures["spacing_s"] == pytest.approx(2.1e-12, abs=0.01e-12)
    assert figures["duty"] == pytest.approx(0.0, abs=1e-4)
    assert figures["f_hz"] == pytest.approx(4.0e9, rel=1e-5)


def test_swapped_phases_fail():
    rising, falling = edges()
    rising[2], rising[6] = rising[6], rising[2]
    with pytest.raises(measure.MeasureError, match="out of phase order"):
        phases.clock_errors(rising, falling, 0.0, 1.0e-9)


def test_worst_over_seeds_in_both_orders():
    values = {3: 1.2, 7: 2.4, 11: 0.5, 12: 2.1}
    table = {seed: {"spacing_s": value} for seed, value in values.items()}
    assert phases.worst(table, "spacing_s") == (2.4, 7)
    flipped = dict(zip(values, list(values.values())[::-1]))
    table = {seed: {"spacing_s": value} for seed, value in flipped.items()}
    assert phases.worst(table, "spacing_s") == (2.4, 11)


def test_worst_rejects_garbled_seeds():
    with pytest.raises(measure.MeasureError):
        phases.worst({}, "spacing_s")
    with pytest.raises(measure.MeasureError):
        phases.worst({1: {"spacing_s": 1.0}, 2: {"spacing_s": np.nan}}, "spacing_s")


def test_too_few_cycles_fail():
    rising, falling = edges(count=2)
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        phases.clock_errors(rising, falling, 0.0, 1.0e-9)


def test_missing_clock_fails():
    time, found = waves(np.zeros(8))
    del found["v(clk5)"]
    with pytest.raises(measure.MeasureError, match="clk5"):
        phases.clock_edges(time, found, 0.35)


def test_missing_falling_edge_fails():
    rising, falling = edges()
    falling[4] = falling[4][:1]
    with pytest.raises(measure.MeasureError, match="no high pulse"):
        phases.clock_errors(rising, falling, 0.0, 1.0e-9)


def test_garbled_edges_fail():
    rising, falling = edges()
    rising[3] = rising[3].copy()
    rising[3][2] = np.nan
    with pytest.raises(measure.MeasureError):
        phases.clock_errors(rising, falling, 0.0, 1.0e-9)


def clock_deck(skew_ps, high_ps, period_ps=250.0):
    """Eight pulse clocks, clk k a k-th eighth late plus its skew, with 10 ps edges."""
    sources = [
        f"vclk{index} clk{index} 0 pulse(0 0.7 {100 + index * period_ps / 8 + skew_ps[index]:.3f}p "
        f"10p 10p {high_ps[index] - 10:.3f}p {period_ps}p)"
        for index in range(8)
    ]
    return "\n".join(
        ["clock set for the phases measurement", *sources, f".tran 1p {STOP:.4e}", ".control", "run",
         "write clocks.raw", ".endc", ".end", ""]
    )


@pytest.fixture(scope="module")
def clock_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clocks")
    skew = [0.0, 0.6, -0.9, 0.0, 1.8, 0.0, -0.2, 0.0]
    high = [125.0] * 8
    high[5] = 131.0
    spice.run(clock_deck(skew, high), folder, "clocks")
    return folder / "clocks.raw"


def test_simulated_clocks_give_their_offsets(clock_raw):
    figures = phases.run_figures(clock_raw, 0.7, STOP)
    assert figures["spacing_s"] == pytest.approx(1.8e-12, abs=0.02e-12)
    assert figures["duty"] == pytest.approx(6 / 250, abs=1e-4)
    assert figures["f_hz"] == pytest.approx(4.0e9, rel=1e-5)


def test_truncated_raw_file_fails(clock_raw, tmp_path):
    data = clock_raw.read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawError):
        phases.run_figures(path, 0.7, STOP)


def test_run_cut_short_fails(clock_raw):
    with pytest.raises(measure.MeasureError, match="stopped"):
        phases.run_figures(clock_raw, 0.7, 2 * STOP)


def test_clocks_at_rest_fail(tmp_path):
    deck = "clocks at rest\n" + "\n".join(f"vclk{index} clk{index} 0 0.7" for index in range(8))
    deck += f"\n.tran 1p {STOP:.4e}\n.control\nrun\nwrite clocks.raw\n.endc\n.end\n"
    spice.run(deck, tmp_path, "clocks")
    with pytest.raises(measure.MeasureError):
        phases.run_figures(tmp_path / "clocks.raw", 0.7, STOP)


def test_slow_clocks_without_two_cycles_after_the_start_fail(tmp_path):
    spice.run(clock_deck([0.0] * 8, [300.0] * 8, period_ps=600.0), tmp_path, "clocks")
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        phases.run_figures(tmp_path / "clocks.raw", 0.7, STOP)


def test_start_state_from_the_last_point():
    waves = {
        "time": np.array([0.0, 1e-9, 2e-9]),
        "v(vring)": np.array([0.3, 0.5, 0.512]),
        "v(xbuf0.xa)": np.array([0.7, 0.0, 0.6998]),
        "v(ph3)": np.array([0.1, 0.4, 0.25]),
        "v(xring.bandn1s)": np.array([0.0, 0.0, 0.01]),
        "v(xreg.gate)": np.array([0.2, 0.3, 0.31]),
        "v(n.xbuf0.nd1n#di)": np.array([0.0, 0.1, 0.2]),
        "i(vsupply)": np.array([0.0, -1e-4, -9e-4]),
    }
    assert phases.conditions(waves).splitlines() == [
        ".nodeset v(vring)=5.120000e-01",
        ".ic v(xbuf0.xa)=6.998000e-01",
        ".ic v(ph3)=2.500000e-01",
        ".ic v(xring.bandn1s)=1.000000e-02",
        ".nodeset v(xreg.gate)=3.100000e-01",
    ]


def test_start_state_at_a_chosen_point():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(ph0)": np.array([0.1, 0.2, 0.3])}
    assert phases.conditions(waves, 1) == ".ic v(ph0)=2.000000e-01\n"


def test_start_point_where_the_ring_draws_its_mean_current():
    # the current ramps up through each 250 ps cycle, at its mean halfway, after a start at
    # twice the mean; the last whole cycle of clk0 runs from 0.5 to 0.75 ns
    time = np.arange(0.0, 1.0e-9, 1e-12)
    phase = 2 * np.pi * time / PERIOD
    current = 200e-6 + 40e-6 * ((time / PERIOD) % 1 - 0.5)
    current[time < 0.2e-9] = 400e-6
    found = {"time": time, "v(clk0)": 0.35 * (1 + np.sin(phase)), "i(vsense)": current}
    index = phases.start_point(found, 0.7)
    assert time[index] == pytest.approx(0.625e-9, abs=1.5e-12)


def test_start_point_without_a_whole_cycle_fails():
    time = np.arange(0.0, 0.3e-9, 1e-12)
    found = {"time": time, "v(clk0)": 0.35 * (1 + np.sin(2 * np.pi * time / PERIOD)),
             "i(vsense)": np.full(time.size, 2e-4)}
    with pytest.raises(measure.MeasureError, match="whole cycle"):
        phases.start_point(found, 0.7)
    del found["i(vsense)"]
    with pytest.raises(measure.MeasureError, match="vsense"):
        phases.start_point(found, 0.7)


def test_garbled_final_point_fails():
    with pytest.raises(measure.MeasureError, match="no value at the start point"):
        phases.conditions({"time": np.array([0.0, 1e-9]), "v(vring)": np.array([0.3, np.nan])})
    with pytest.raises(measure.MeasureError, match="no node voltage"):
        phases.conditions({"time": np.array([0.0, 1e-9]), "i(vsupply)": np.array([0.0, 1e-3])})


def test_spread_of_known_seeds():
    # 3.85 to 4.18 GHz about 4.00 GHz
    low, high = phases.spread([4.02e9, 3.85e9, 4.18e9, 3.97e9], 4.0e9)
    assert low == pytest.approx(-3.75, abs=1e-9)
    assert high == pytest.approx(4.5, abs=1e-9)


def test_spread_in_both_orders():
    frequencies = [3.96e9, 4.07e9, 3.92e9, 4.01e9]
    forward = phases.spread(frequencies, 4.0e9)
    backward = phases.spread(frequencies[::-1], 4.0e9)
    assert forward == pytest.approx((-2.0, 1.75), abs=1e-9)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_spread_with_every_seed_above_the_nominal():
    low, high = phases.spread([4.10e9, 4.20e9], 4.0e9)
    assert low == pytest.approx(2.5, abs=1e-9)
    assert high == pytest.approx(5.0, abs=1e-9)


def test_spread_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        phases.spread([], 4.0e9)
    with pytest.raises(measure.MeasureError):
        phases.spread([4.0e9, np.nan], 4.0e9)
    with pytest.raises(measure.MeasureError):
        phases.spread([4.0e9, -1.0], 4.0e9)
    with pytest.raises(measure.MeasureError):
        phases.spread([4.0e9, 4.1e9], 0.0)
    with pytest.raises(measure.MeasureError):
        phases.spread([4.0e9, 4.1e9], None)
    with pytest.raises(measure.MeasureError):
        phases.spread(["fast", 4.1e9], 4.0e9)


def test_seed_deck_gives_every_buffer_its_own_copy(tmp_path):
    corner = {"vdd": 0.7, "temp": 25}
    shared = phases.deck(corner, tmp_path / "header", tmp_path / "cells", 3, 0.4)
    own = phases.deck(corner, tmp_path / "header", tmp_path / "cells", 3, 0.4, tmp_path / "initial", copies=True)
    names = {f"X{name}" for name in phases.BUFFERS}

    def cells(text):
        return [line.split()[-1] for line in text.splitlines() if line.split()[:1] and line.split()[0] in names]

    assert cells(own) == [f"sislok_buf_{name}" for name in phases.BUFFERS]
    assert len(set(cells(own))) == 12
    assert cells(shared) == ["sislok_buf"] * 12
