import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import pump_mismatch, ring, spur
from model import measure, rawfile, spice

CASES = Path(__file__).resolve().parent / "cases"
FREF = 250e6
PERIOD = 1 / FREF


def sine_case(time, amplitude, phase_deg):
    return amplitude * np.sin(2 * np.pi * FREF * time + np.radians(phase_deg))


def test_ripple_of_the_spice_case_on_a_step_drift_and_harmonic(tmp_path):
    deck = (CASES / "spur_ripple.cir").read_text()
    spice.run(deck, tmp_path, "spur_ripple")
    waves = rawfile.read(tmp_path / "spur_ripple.raw")
    time, value = waves["time"], waves["v(d)"]
    assert np.any(np.diff(time) > 1.5 * np.min(np.diff(time)[np.diff(time) > 0]))
    amplitude = abs(spur.ripple_phasor(time, value, FREF, 4e-9, 12e-9))
    assert amplitude == pytest.approx(0.3e-3, rel=0.005)
    one = abs(spur.ripple_phasor(time, value, FREF, 16e-9, 20e-9))
    assert one == pytest.approx(0.3e-3, rel=0.005)


def test_ripple_phasor_follows_amplitude_and_phase():
    time = np.linspace(0, 3 * PERIOD, 4001)
    first = spur.ripple_phasor(time, sine_case(time, 1e-3, 0), FREF, 0, 2 * PERIOD)
    second = spur.ripple_phasor(time, sine_case(time, 0.5e-3, 90), FREF, 0, 2 * PERIOD)
    assert abs(first) == pytest.approx(1e-3, rel=1e-4)
    assert abs(second) == pytest.approx(0.5e-3, rel=1e-4)
    assert np.degrees(np.angle(second / first)) == pytest.approx(90, abs=0.05)


def test_ripple_ignores_an_offset_and_a_drift_of_the_window():
    time = np.linspace(0, 2 * PERIOD, 3001)
    value = 0.4 + 5e-3 * time / time[-1] + sine_case(time, 0.2e-3, 40)
    assert abs(spur.ripple_phasor(time, value, FREF, 0, 2 * PERIOD)) == pytest.approx(0.2e-3, rel=1e-3)


def test_ripple_of_a_spike_train_is_twice_its_mean_current_share():
    # a spike of area S each period has a fundamental of 2 S / T
    time = np.linspace(0, PERIOD, 40001)
    width = 10e-12
    value = np.where((time > 1e-9) & (time < 1e-9 + width), 1e-3, 0.0)
    expected = 2 * 1e-3 * width / PERIOD
    assert abs(spur.ripple_phasor(time, value, FREF, 0, PERIOD)) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("change", [
    lambda time, value: (time, np.where(time > 1e-9, np.nan, value)),
    lambda time, value: (time[::-1], value),
    lambda time, value: (time, value[:-1]),
    lambda time, value: (time.reshape(-1, 1), value.reshape(-1, 1)),
])
def test_garbled_waveforms_fail(change):
    time = np.linspace(0, 2 * PERIOD, 2001)
    time, value = change(time, sine_case(time, 1e-3, 0))
    with pytest.raises(measure.MeasureError):
        spur.ripple_phasor(time, value, FREF, 0, PERIOD)


@pytest.mark.parametrize("start, stop", [(0, 1.5 * PERIOD), (-PERIOD, PERIOD), (PERIOD, 3 * PERIOD), (PERIOD, PERIOD)])
def test_windows_outside_or_of_part_periods_fail(start, stop):
    time = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(measure.MeasureError):
        spur.ripple_phasor(time, sine_case(time, 1e-3, 0), FREF, start, stop)


def test_spur_of_the_architecture_example():
    assert spur.spur_dbc(10e9, 0.8e-3) == pytest.approx(-35.92, abs=0.01)
    assert spur.spur_dbc(5e9, 0.8e-3) == pytest.approx(-35.92 - 20 * math.log10(2), abs=0.01)
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(10e9, 0.0)


def line_runs(zero_phase, slope, phasor_zero, phasor_slope, phases):
    return [(phase, slope * (phase - zero_phase), phasor_zero + phasor_slope * (phase - zero_phase)) for phase in phases]


def test_zero_charge_reads_the_line_in_both_orders():
    runs = line_runs(24.9e-12, 30e-6, 29e-6 - 3e-6j, (2e-6 + 5e-6j) / 1e-12, [22e-12, 26e-12])
    for first, second in (runs, runs[::-1]):
        phase, phasor = spur.zero_charge(first, second)
        assert phase == pytest.approx(24.9e-12, rel=1e-9)
        assert phasor == pytest.approx(29e-6 - 3e-6j, rel=1e-9)


def test_zero_charge_needs_two_charges():
    with pytest.raises(spur.SpurError):
        spur.zero_charge((0.0, 1e-17, 1e-6), (1e-12, 1e-17, 2e-6))


def test_static_phase_sign_follows_the_pump():
    # net down charge at aligned edges needs a late feedback, so a longer up pulse
    up = 30e-6
    aligned = -0.75e-15
    runs = [(0.0, aligned, 0j), (-aligned / up * 0.9, aligned * 0.1, 0j)]
    phase, _ = spur.zero_charge(*runs)
    assert phase == pytest.approx(25e-12, rel=1e-6)
    assert phase > 0


def test_seed_table_from_a_log():
    log = (CASES / "spur_seeds.log").read_text()
    table = spur.seed_table(log, [1, 2, 3])
    assert table[1]["i_up"] == pytest.approx(30.8332e-6)
    assert table[1]["mismatch_pct"] == pytest.approx(200 * (30.8332 - 34.0932) / (30.8332 + 34.0932))
    assert table[3]["mismatch_pct"] > 0 > table[2]["mismatch_pct"]


def test_garbled_seed_log_fails():
    with pytest.raises(spice.SpiceError):
        spur.seed_table((CASES / "spur_seeds_garbled.log").read_text(), [1, 2, 3])
    with pytest.raises(spice.SpiceError):
        spur.seed_table((CASES / "spur_seeds.log").read_text(), [1, 2, 3, 4])


def test_worst_seeds_in_both_orders():
    values = {4: -3.0, 9: 2.5, 17: -7.5, 22: 6.0}
    forward = {seed: {"mismatch_pct": value} for seed, value in values.items()}
    backward = {seed: forward[seed] for seed in reversed(list(forward))}
    assert spur.worst_seeds(forward) == (22, 17)
    assert spur.worst_seeds(backward) == (22, 17)


def test_worst_seeds_of_one_sign():
    table = {seed: {"mismatch_pct": value} for seed, value in {1: -10.0, 2: -7.6, 3: -12.1}.items()}
    assert spur.worst_seeds(table) == (2, 3)


def test_worst_seeds_need_finite_figures():
    with pytest.raises(spur.SpurError):
        spur.worst_seeds({})
    with pytest.raises(spur.SpurError):
        spur.worst_seeds({1: {"mismatch_pct": 1.0}, 2: {"mismatch_pct": np.nan}})


def test_worst_in_lock_takes_the_larger_ripple_in_both_orders():
    results = [{"seed": 5, "ripple_v": 31e-6}, {"seed": 12, "ripple_v": 29e-6}]
    assert spur.worst_in_lock(results)["seed"] == 5
    assert spur.worst_in_lock(results[::-1])["seed"] == 5
    with pytest.raises(spur.SpurError):
        spur.worst_in_lock([{"seed": 5, "ripple_v": np.nan}])


def test_decoder_code_rounds_and_clamps():
    gain = spur.rtl_constant(spur.DECODER, "GAIN")
    assert gain == 382
    assert spur.decoder_code(98, 16, gain) == (62, False)
    assert spur.decoder_code(97, 16, gain) == (63, False)
    assert spur.decoder_code(74, 16, gain) == (63, True)
    assert spur.decoder_code(100, 10, gain) == (38, False)
    assert spur.decoder_code(10000, 10, gain) == (1, True)
    with pytest.raises(spur.SpurError):
        spur.decoder_code(0, 16, gain)


def test_tap_count_of_the_logic():
    cycles = spur.rtl_constant(spur.SEQUENCER, "TAP_COUNT")
    assert cycles == 96
    assert spur.tap_count(3.0e9, cycles) == 576
    assert spur.tap_count(3.001e9, cycles) == 576
    assert spur.tap_count(3.006e9, cycles) == 577


def test_rtl_constant_must_be_set_once(tmp_path):
    source = tmp_path / "part.sv"
    source.write_text("parameter int unsigned GAIN = 382,\nparameter int unsigned GAIN = 300\n")
    with pytest.raises(spur.SpurError):
        spur.rtl_constant(source, "GAIN")
    with pytest.raises(spur.SpurError):
        spur.rtl_constant(source, "TAP_COUNT")


def test_gain_code_from_the_taps():
    controls = ring.window(0.665)
    curve = {"band": 7, "vctrl": np.array(controls), "f_hz": 3.0e9 + 5e9 * (np.array(controls) - controls[2])}
    dcount, code, clamped = spur.tap_gain_code(curve, controls, 382, 96)
    expected = math.floor(curve["f_hz"][3] * 48 / FREF) - math.floor(curve["f_hz"][1] * 48 / FREF)
    assert dcount == expected
    assert (code, clamped) == (63, True)
    partial = dict(curve, vctrl=np.array(controls[:3]), f_hz=curve["f_hz"][:3])
    with pytest.raises(spur.SpurError):
        spur.tap_gain_code(partial, controls, 382, 96)


def band_curve(band, controls, centre_hz, kvco_hz_v):
    controls = np.array(controls)
    frequency = centre_hz + kvco_hz_v * (controls - controls[2]) + 2e9 * (controls - controls[2]) ** 2
    return ring.gain_figures(band, controls, frequency, np.zeros(5), 0.0)


def test_steepest_secant_of_a_curve():
    controls = ring.window(0.665)
    curve = band_curve(7, controls, 3.0e9, 5e9)
    secants = np.diff(curve["f_hz"]) / np.diff(controls)
    assert spur.steepest(curve) == pytest.approx(secants.max())
    assert spur.steepest(curve) == pytest.approx(5e9 + 2e9 * (controls[-1] + controls[-2] - 2 * controls[2]))


def test_lock_points_reached_and_bound():
    controls = ring.window(0.665)
    centre = [2.0e9, 2.6e9, 3.0e9]
    curves = {band: band_curve(band, controls, hz, 4e9 + band * 0.5e9) for band, hz in enumerate(centre)}
    points = spur.lock_points(curves, centre, (2.6e9, 3.05e9, 4.0e9), controls)
    assert [point["band"] for point in points] == [1, 2, 2]
    assert [point["reached"] for point in points] == [True, True, False]
    assert points[0]["vctrl"] == pytest.approx(controls[2], abs=1e-6)
    assert points[0]["kvco"] == pytest.approx(4.5e9, rel=1e-3)
    assert points[2]["vctrl"] == controls[-1]
    assert points[2]["kvco"] == pytest.approx(spur.steepest(curves[2]))


def test_code_sources_match_the_mismatch_bench():
    for code in pump_mismatch.CODES:
        assert spur.code_sources(code) == pump_mismatch.code_sources(code)
    with pytest.raises(spur.SpurError):
        spur.code_sources(64)


def test_seeded_cells_offset_and_rename_only_the_detector_pump_and_reference():
    netlist = pump_mismatch.load_netlist(CASES / "spur_cells.sp")
    text = spur.seeded_cells(netlist, 7)
    assert re.findall(r"^\.subckt (\S+)", text, re.MULTILINE) == ["sislok_cp_s7", "sislok_pfd_s7", "sislok_ref_s7"]
    assert "sislok_ref_stage" in text
    assert "rzero" not in text and "Nmid" not in text
    picked = spur.subcircuits(netlist, spur.SEEDED)
    offsets = re.findall(r"delvtrand=(\S+)", pump_mismatch.with_offsets(picked, 7))
    assert re.findall(r"delvtrand=(\S+)", text) == offsets
    assert len(offsets) == 5
    with pytest.raises(spur.SpurError):
        spur.subcircuits(netlist[:3], spur.SEEDED)


def test_feedback_follows_the_phase_in_the_lock_deck(tmp_path):
    netlist = pump_mismatch.load_netlist(CASES / "spur_cells.sp")
    deck = spur.lock_deck("", netlist, 3, 43, 0.45, [0.0, 25e-12, -10e-12], 0.665)
    reference = re.search(r"^vrefsrc refsrc 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    feedback = re.search(r"^vfbsrc fbsrc 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    rising = lambda points: [float(points[index]) for index in range(2, len(points), 8)]
    shifts = np.array(rising(feedback)) - np.array(rising(reference))
    assert shifts == pytest.approx([0.0, 25e-12, -10e-12], abs=1e-15)
    assert "sislok_cp_s3" in deck and ".ic v(vctrl)=0.450000" in deck
    assert deck.count("echo charge") == 3


def test_clock_edges_must_not_overlap():
    with pytest.raises(spur.SpurError):
        spur.clock_pwl([1e-9, 1.5e-9], 1e-9, 0.7)


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bench.spur"], cwd=spice.ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=60)
    assert result.returncode != 0
    assert b"spur_dbc" not in result.stdout
