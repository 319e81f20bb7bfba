import numpy as np
import pytest

from bench import model
from model import loop_model, measure, spice


def test_worst_offset_keeps_the_sign_of_the_larger():
    assert model.worst_offset({1: 2e-12, 2: -5e-12, 3: 1e-12}) == pytest.approx(-5e-12)
    assert model.worst_offset({1: -5e-12, 2: 2e-12, 3: 6e-12}) == pytest.approx(6e-12)
    assert model.worst_offset({3: 6e-12, 2: 2e-12, 1: -5e-12}) == pytest.approx(6e-12)


def test_worst_offset_of_no_seeds_fails():
    with pytest.raises(measure.MeasureError):
        model.worst_offset({})


def test_window_table_from_a_known_quadratic():
    def law(v):
        return 2.0e9 + 8.0e9 * (v - 0.4) - 6.0e9 * (v - 0.4) ** 2

    taps = [0.34, 0.40, 0.44]
    curve = {"band": 3, "vctrl": np.array(taps), "f_hz": np.array([law(v) for v in taps])}
    controls = [0.30, 0.34, 0.40, 0.44, 0.50]
    assert model.window_table(curve, controls) == pytest.approx([law(v) for v in controls], rel=1e-12)


def test_window_table_keeps_five_measured_points():
    controls = [0.30, 0.34, 0.40, 0.44, 0.50]
    measured = [2.0e9, 2.3e9, 2.7e9, 2.9e9, 3.1e9]
    curve = {"band": 6, "vctrl": np.array(controls), "f_hz": np.array(measured)}
    assert model.window_table(curve, controls) == pytest.approx(measured, rel=1e-9)


def test_window_table_needs_three_good_points():
    with pytest.raises(measure.MeasureError):
        model.window_table({"band": 1, "vctrl": [0.34, 0.44], "f_hz": [2e9, 3e9]}, [0.3, 0.5])
    with pytest.raises(measure.MeasureError):
        model.window_table({"band": 1, "vctrl": [0.34, 0.40, 0.44], "f_hz": [2e9, np.nan, 3e9]}, [0.3, 0.5])
    with pytest.raises(measure.MeasureError):
        model.window_table({"band": 1, "vctrl": [0.34, 0.40, 0.44], "f_hz": [2e9, -1.0, 3e9]}, [0.3, 0.5])


def test_seed_offsets_take_out_the_leakage_charge():
    charges = {f"charge_s{seed}": 0.0 for seed in model.SEEDS}
    charges["charge_s1"] = 3e-16
    charges["charge_s2"] = -1e-16
    offsets = model.seed_offsets(charges, icp=30e-6, leak=20e-9, window=0.5e-9)
    assert offsets[1] == pytest.approx((3e-16 - 1e-17) / 30e-6)
    assert offsets[2] == pytest.approx((-1e-16 - 1e-17) / 30e-6)
    assert offsets[3] == pytest.approx(-1e-17 / 30e-6)


def test_seed_charges_add_each_difference_to_the_nominal_charge():
    differences = {f"difference_s{seed}": seed * 1e-18 for seed in model.SEEDS}
    charges = model.seed_charges({"charge_s0": -5e-17}, differences)
    assert charges["charge_s1"] == pytest.approx(-4.9e-17)
    assert charges["charge_s30"] == pytest.approx(-2e-17)
    del differences["difference_s12"]
    with pytest.raises(measure.MeasureError):
        model.seed_charges({"charge_s0": -5e-17}, differences)


def test_seed_groups_hold_the_nominal_copy_and_every_seed_once():
    groups = model.seed_groups()
    assert all(group[0] == 0 for group in groups)
    assert sorted(seed for group in groups for seed in group[1:]) == list(model.SEEDS)


def test_seed_offsets_fail_on_a_missing_seed_or_no_current():
    charges = {f"charge_s{seed}": 0.0 for seed in model.SEEDS}
    del charges["charge_s7"]
    with pytest.raises(measure.MeasureError):
        model.seed_offsets(charges, icp=30e-6, leak=0.0)
    charges["charge_s7"] = 0.0
    with pytest.raises(measure.MeasureError):
        model.seed_offsets(charges, icp=0.0, leak=0.0)


NETLIST = """* cells
.subckt sislok_pfd vdd vss ref fb up upb dn dnb
Nin refb ref vss vss nmos_lvt nfin=2 l=20n $ logic

Nout up refb vdd vdd pmos_lvt nfin=2 l=20n
.ends
.subckt sislok_ring vdd vss vring
Nring a b vss vss nmos_lvt nfin=4 l=40n
.ends
.subckt sislok_cp vdd vss vctrl ibias
Nsource vctrl ibias vdd vdd pmos_lvt nfin=8
+ l=80n
xinner vctrl vss sislok_ref
.ends
.subckt sislok_ref vdd vss en ibias_cp ibias_amp
Nref ibias_cp en vss vss nmos_lvt nfin=1 l=20n
.ends
""".splitlines()


def test_subcircuits_picks_the_named_cells():
    lines = model.subcircuits(NETLIST, ("sislok_pfd", "sislok_ref"))
    assert lines[0].startswith(".subckt sislok_pfd")
    assert ".subckt sislok_ref vdd vss en ibias_cp ibias_amp" in lines
    assert not any("sislok_ring" in line or "Nsource" in line for line in lines)
    with pytest.raises(spice.SpiceError):
        model.subcircuits(NETLIST, ("sislok_pfd", "sislok_missing"))


def test_edge_copies_rename_each_seed_and_offset_all_but_seed_zero():
    text = model.edge_copies(NETLIST, [0, 4])
    assert ".subckt sislok_pfd_s0 " in text and ".subckt sislok_pfd_s4 " in text
    assert "xinner vctrl vss sislok_ref_s4" in text and "xinner vctrl vss sislok_ref_s0" in text
    assert "sislok_ring" not in text
    first, second = text.split(".subckt sislok_pfd_s4")
    assert "delvtrand" not in first
    assert second.count("delvtrand=") == 4


def test_edge_deck_measures_every_copy(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name.lower()
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    text = model.edge_deck(125, NETLIST, [0, 1, 2])
    for seed in (0, 1, 2):
        assert f"vhold{seed} hold{seed} 0 {model.HOLD_V}" in text
        assert f"meas tran charge{seed} integ i(vhold{seed})" in text
        assert f" sislok_cp_s{seed}\n" in text
    assert "v(up0)" in text and "v(up1)" not in text
    assert ".temp 125" in text
    assert "echo reset_pulse_ps" not in model.edge_deck(125, NETLIST, [1, 2])
    assert "tran 1p " in text and "method=trap" in text
    coarse = model.edge_deck(125, NETLIST, [0, 1], coarse=True)
    assert "tran 2p " in coarse and "method=gear" in coarse


def block_figures(cold_seeds, hot_seeds, leak_signed=(0.0, 0.0), room_seeds=None):
    figures = {}
    ends = [(model.COLD, 1.0, leak_signed[0]), (model.HOT, 2.0, leak_signed[1])]
    if room_seeds is not None:
        ends.append((model.ROOM, 1.5, 0.0))
    for temp, scale, leak in ends:
        figures[("pump", temp)] = {
            "i_up_ua_vlo": 43 * 0.6 * scale, "i_dn_ua_vlo": 43 * 0.8 * scale,
            "i_up_ua_vmid": 43 * 0.7 * scale, "i_dn_ua_vmid": 43 * 0.7 * scale,
            "i_up_ua_vhi": 43 * 0.8 * scale, "i_dn_ua_vhi": 43 * 0.6 * scale,
            "leak_off_na": 10 * scale, "leak_off_signed_na": leak,
        }
        figures[("preset", temp)] = {
            "v1_v": 0.34, "vmid_v": 0.40, "v2_v": 0.44, "r_source_ohm": 300 * scale,
            "leak_vctrl_na": 1 * scale, "leak_vc1_na": 3 * scale,
        }
        figures[("regulator", temp)] = {"settle_ns": 3.0 * scale, "i_vctrl_na": 4.0 * scale}
        # the nominal copy holds 1e-17 C, which the differences of the seeds are taken from
        seeds = {model.COLD: cold_seeds, model.HOT: hot_seeds, model.ROOM: room_seeds}[temp]
        differences = {f"difference_s{seed}": -1e-17 for seed in model.SEEDS}
        differences.update({f"difference_s{seed}": value - 1e-17 for seed, value in seeds.items()})
        figures[("seeds", temp)] = differences
        figures[("edge", temp)] = {"charge_s0": 1e-17, "reset_pulse_ps": 50.0 * scale, "delay_ps": 30.0 * scale}
    figures[("divider", 125.0)] = {"delay_ps": 9.0}
    return figures


CORNER = {"vdd": 0.7, "temp": 125.0, "res_scale": 1.2, "cap_scale": 0.8}


def ring_curves():
    taps = [0.34, 0.40, 0.44]
    return {
        temp: {band: {"band": band, "vctrl": np.array(taps),
                      "f_hz": np.array([1e9 * (band + 1) * scale + 1e9 * v for v in taps])}
               for band in range(8)}
        for temp, scale in ((model.COLD, 1.0), (model.ROOM, 1.05), (model.HOT, 0.9))
    }


# code 43 at 0.39 V, 0.7 uA a code at the mid tap and 0.4 V
ICP_COLD = 43 * 0.7e-6


def test_fit_takes_each_block_figure():
    blocks = model.fit_blocks(CORNER, block_figures({}, {}), ring_curves())
    assert blocks.up_cold == pytest.approx((0.6e-6, 0.7e-6, 0.8e-6))
    assert blocks.down_hot == pytest.approx((1.6e-6, 1.4e-6, 1.2e-6))
    assert blocks.pump_controls == pytest.approx((0.30, 0.571 * 0.7, 0.50))
    assert blocks.controls == pytest.approx((0.30, 0.486 * 0.7, 0.571 * 0.7, 0.629 * 0.7, 0.50))
    assert blocks.ring_hot[2][0] == pytest.approx(2.7e9 + 0.30e9)
    assert blocks.ring_cold[5][4] == pytest.approx(6e9 + 0.50e9)
    assert blocks.regulator_ends() == pytest.approx((3e-9 / np.log(20), 6e-9 / np.log(20)))
    assert blocks.divider_delays == pytest.approx((9e-12,) * 4)
    assert blocks.reset_pulse == pytest.approx(100e-12)
    assert blocks.detector_delay == pytest.approx(60e-12)
    assert blocks.preset_ohm == pytest.approx(600)
    assert (blocks.res_scale, blocks.cap_scale) == (1.2, 0.8)


def test_fit_at_three_temperatures_takes_the_room_figures():
    figures = block_figures({}, {}, room_seeds={})
    blocks = model.fit_blocks(CORNER, figures, ring_curves(), ends=(model.COLD, model.ROOM, model.HOT))
    assert blocks.troom == 25.0
    assert blocks.ring_room[2][0] == pytest.approx(3e9 * 1.05 + 0.30e9)
    assert blocks.up_room == pytest.approx((0.9e-6, 1.05e-6, 1.2e-6))
    assert blocks.taps_room == pytest.approx((0.34, 0.40, 0.44))
    assert blocks.regulator_scale(25) == pytest.approx(1.5)
    assert blocks.leak_vctrl_room == pytest.approx(1.5 * 15e-9)
    assert blocks.leak_vc1_room == pytest.approx(1.5 * 3e-9)

    # the room point bends every table: the ring is 5% above both ends at 25 C
    assert blocks.frequency(2, 0.34, 25) == pytest.approx(3e9 * 1.05 + 0.34e9, rel=1e-9)
    assert blocks.frequency(2, 0.34, -40) == pytest.approx(3e9 + 0.34e9, rel=1e-9)
    assert blocks.pump_lsb(0.39, 25) == pytest.approx(1.5 * blocks.pump_lsb(0.39, -40), rel=1e-9)

    # the scalars at the temperature of test go through the three points as well
    ends = (model.COLD, model.ROOM, model.HOT)
    assert blocks.preset_ohm == pytest.approx(300 * 2)
    at_room = model.fit_blocks({**CORNER, "temp": 25.0}, {**figures, ("divider", 25.0): {"delay_ps": 9.0}},
                               ring_curves(), ends=ends)
    assert at_room.preset_ohm == pytest.approx(300 * 1.5)
    assert at_room.reset_pulse == pytest.approx(75e-12)

    with pytest.raises(measure.MeasureError):
        model.fit_blocks(CORNER, figures, ring_curves(), ends=(model.COLD, model.HOT, model.ROOM))
    del figures[("preset", model.ROOM)]
    with pytest.raises(KeyError):
        model.fit_blocks(CORNER, figures, ring_curves(), ends=ends)


def test_fit_at_two_ends_stays_straight_and_at_one_is_constant():
    blocks = model.fit_blocks(CORNER, block_figures({}, {}, room_seeds={}), ring_curves())
    assert blocks.ring_room is None and blocks.up_room is None and blocks.regulator_tau_room is None
    assert blocks.frequency(2, 0.34, 42.5) == pytest.approx(3e9 * 0.95 + 0.34e9, rel=1e-9)
    assert "points=3" not in loop_model.oscillator_model(blocks, 3e9)
    assert "points=3" not in loop_model.pump_model(blocks)

    single = model.fit_blocks(CORNER, block_figures({}, {}), ring_curves(), ends=(model.HOT,))
    for temp in (-40.0, 0.0, 90.0, 125.0):
        assert single.frequency(2, 0.34, temp) == pytest.approx(3e9 * 0.9 + 0.34e9, rel=1e-9)
        assert single.pump_lsb(0.39, temp) == pytest.approx(1.4e-6, rel=1e-9)
        assert single.regulator_scale(temp) == pytest.approx(1.0)


def test_leakage_takes_the_sign_of_the_larger_offset_at_any_of_three_temperatures():
    ends = (model.COLD, model.ROOM, model.HOT)
    figures = block_figures({2: 1e-17}, {1: 1e-17}, room_seeds={3: -9e-17})
    blocks = model.fit_blocks(CORNER, figures, ring_curves(), ends=ends)
    assert blocks.leak_vctrl_hot == pytest.approx(-30e-9)
    assert blocks.leak_vctrl_room == pytest.approx(-22.5e-9)
    figures = block_figures({2: 1e-17}, {1: -1e-17}, room_seeds={3: 9e-17})
    assert model.fit_blocks(CORNER, figures, ring_curves(), ends=ends).leak_vctrl_cold == pytest.approx(15e-9)


def test_offset_is_the_worst_seed_with_leakage_and_own_mismatch_taken_out():
    window = model.EDGE_STOP_S - model.EDGE_START_S
    figures = block_figures({1: 3e-17, 2: -5e-17}, {1: 4e-17, 2: 2e-17}, leak_signed=(2.0, 0.0))
    blocks = model.fit_blocks(CORNER, figures, ring_curves())

    # at 0.39 V the up and down steps are 0.6903 and 0.7097 uA cold, twice that hot
    share = (0.39 - 0.30) / (0.571 * 0.7 - 0.30)
    up, down = 0.6e-6 + 0.1e-6 * share, 0.8e-6 - 0.1e-6 * share
    mismatch = (up - down) / 0.7e-6
    icp = 43 * 0.7e-6
    # the deck's reset pulse is the one at the temperature of test, 100 ps
    assert blocks.offset_cold == pytest.approx((-5e-17 - 2e-9 * window) / icp - mismatch * 100e-12, rel=1e-6)
    assert blocks.offset_hot == pytest.approx(4e-17 / (2 * icp) - mismatch * 100e-12, rel=1e-6)
    assert model.pump_offset(blocks, model.COLD) == pytest.approx((-5e-17 - 2e-9 * window) / icp, rel=1e-6)
    assert model.pump_offset(blocks, model.HOT) == pytest.approx(4e-17 / (2 * icp), rel=1e-6)


def test_leakage_takes_the_sign_of_the_larger_offset():
    blocks = model.fit_blocks(CORNER, block_figures({2: -5e-17}, {1: 1e-17}), ring_curves())
    assert model.pump_offset(blocks, model.COLD) < 0
    assert blocks.leak_vctrl_cold == pytest.approx(-15e-9)
    assert blocks.leak_vctrl_hot == pytest.approx(-30e-9)
    assert blocks.leak_vc1_hot == pytest.approx(-6e-9)
    blocks = model.fit_blocks(CORNER, block_figures({2: -1e-17}, {1: 8e-17}), ring_curves())
    assert blocks.leak_vctrl_cold == pytest.approx(15e-9)


def test_fit_with_a_missing_figure_fails():
    figures = block_figures({}, {})
    del figures[("seeds", model.HOT)]["difference_s3"]
    with pytest.raises(measure.MeasureError):
        model.fit_blocks(CORNER, figures, ring_curves())
    figures = block_figures({}, {})
    del figures[("regulator", model.HOT)]
    with pytest.raises(KeyError):
        model.fit_blocks(CORNER, figures, ring_curves())


def test_static_error_known_answer():
    blocks = model.fit_blocks(CORNER, block_figures({}, {}), ring_curves())
    blocks = loop_model.Blocks(**{**blocks.__dict__, "offset_cold": 2e-12, "offset_hot": 2e-12,
                                  "up_hot": (1.4e-6,) * 3, "down_hot": (1.4e-6,) * 3,
                                  "leak_vctrl_cold": 7e-9, "leak_vctrl_hot": 7e-9,
                                  "leak_vc1_cold": 3e-9, "leak_vc1_hot": 3e-9})
    current, error = model.static_error(blocks, 125.0, 10e-6)
    assert current == pytest.approx(15e-9)
    assert error == pytest.approx(6e-12)
    blocks = loop_model.Blocks(**{**blocks.__dict__, "offset_cold": -2e-12, "offset_hot": -2e-12})
    current, error = model.static_error(blocks, 125.0, 10e-6)
    assert current == pytest.approx(5e-9)
    assert error == pytest.approx(2e-12)

    # up 2% over down adds 2% of the 100 ps reset pulse, which cancels the offset here
    blocks = loop_model.Blocks(**{**blocks.__dict__, "up_hot": (1.414e-6,) * 3, "down_hot": (1.386e-6,) * 3})
    assert model.static_error(blocks, 125.0, 10e-6)[1] == pytest.approx(4e-12, rel=1e-6)


def result(divide, mode, crossover, margin=60.0, locked=True, flags=()):
    case = loop_model.Case(divide=divide, temp=125, mode=mode)
    calibration = {"band": 3, "code": 30, "locked": locked, "flags": list(flags),
                   "lock_time": 2.5e-6 if locked else None, "error_at_lock": 12e-12}
    step = {"crossover": crossover, "margin": margin} if locked else None
    return ("name", case, calibration, step)


def figures_of(lines):
    return {name: value for name, value, _ in lines}


def test_summary_picks_the_crossover_furthest_from_target_in_either_order():
    for values, worst in (((9.0e6, 12.0e6, 10.5e6, 10.0e6), 12.0), ((12.2e6, 7.6e6, 10.0e6, 10.0e6), 7.6),
                          ((7.6e6, 12.2e6, 10.0e6, 10.0e6), 7.6)):
        results = [result(divide, 1, value, margin=50 + k) for k, (divide, value) in
                   enumerate(zip(loop_model.DIVIDES, values))]
        figures = figures_of(model.summary(results, 1))
        assert figures["crossover_mhz"] == pytest.approx(worst)
        assert figures["phase_margin_deg"] == pytest.approx(50)
        assert figures["locked"] == 1
        assert figures["lock_time_us"] == pytest.approx(2.5)
        assert figures["lock_error_n16_ps"] == pytest.approx(12)
        assert figures["gain_constant_centred"] == pytest.approx(model.GAIN_CONSTANT * 20e6 / (min(values) + max(values)))


def test_centred_gain_known_answers_in_either_order():
    assert model.centred_gain([8e6, 12e6], gain=345) == pytest.approx(345)
    assert model.centred_gain([9e6, 11.5e6, 10e6], gain=345) == pytest.approx(345 * 20 / 20.5)
    assert model.centred_gain([11.5e6, 9e6], gain=345) == pytest.approx(345 * 20 / 20.5)
    assert model.centred_gain([5e6, 5e6], gain=345) == pytest.approx(690)
    with pytest.raises(measure.MeasureError):
        model.centred_gain([])
    with pytest.raises(measure.MeasureError):
        model.centred_gain([10e6, np.nan])


def test_summary_without_every_n_prints_no_worst_figure():
    results = [result(10, 1, 10e6), result(12, 1, 10e6), result(14, 1, 10e6),
               result(16, 1, None, locked=False, flags=["search_fail"])]
    figures = figures_of(model.summary(results, 1))
    assert figures["locked"] == 0
    assert figures["search_fail_n16"] == 1 and figures["search_fail_n10"] == 0
    assert figures["locked_n16"] == 0
    assert "crossover_mhz" not in figures and "phase_margin_deg" not in figures
    assert "lock_time_us" not in figures
    assert figures["crossover_n12_mhz"] == pytest.approx(10.0)


def test_fallback_summary_has_its_own_names():
    results = [result(divide, 0, 10e6 + divide * 1e5, margin=45 + divide) for divide in loop_model.DIVIDES]
    figures = figures_of(model.summary(results, 0))
    assert figures["fallback_locked"] == 1
    assert figures["fallback_margin_deg"] == pytest.approx(55)
    assert figures["fallback_crossover_max_mhz"] == pytest.approx(11.6)
    assert "crossover_mhz" not in figures


def test_figure_named_like_an_error_is_not_a_failure(tmp_path):
    deck = "figure check\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho vc1_error_mv = -0.0447\n.endc\n.end\n"
    log, _ = spice.run(deck, tmp_path, "figure")
    assert spice.measures(log, ["vc1_error_mv"]) == {"vc1_error_mv": -0.0447}


def test_simulator_error_still_fails(tmp_path):
    deck = "broken\nr1 a 0 1k\nx1 a b no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "broken")
