import os
import re
from pathlib import Path

import numpy as np
import pytest

from bench import pump_mismatch
from model import spice

CASES = Path(__file__).resolve().parent / "cases"
DEVICES = CASES / "pump_devices.sp"
GARBLED = CASES / "pump_garbled.sp"
OFFSET = re.compile(r"delvtrand=(\S+)")


def offsets_of(text):
    return [float(value) for value in OFFSET.findall(text)]


def test_sigma_of_known_devices():
    assert pump_mismatch.sigma(1, 20e-9) == pytest.approx(10e-3, rel=1e-9)
    assert pump_mismatch.sigma(4, 40e-9) == pytest.approx(10e-3 / np.sqrt(8), rel=1e-9)
    assert pump_mismatch.sigma(10, 200e-9) == pytest.approx(1e-3, rel=1e-9)


def test_spice_values():
    assert pump_mismatch.number("20n") == pytest.approx(20e-9)
    assert pump_mismatch.number("200N") == pytest.approx(200e-9)
    assert pump_mismatch.number("4") == 4.0
    with pytest.raises(ValueError):
        pump_mismatch.number("2x")


def test_devices_of_a_small_netlist():
    netlist = pump_mismatch.load_netlist(DEVICES)
    found = pump_mismatch.devices(netlist)
    names = [netlist[index].split()[0] for index, _, _ in found]
    assert names == ["Nplain", "nlower", "NUPPER", "+", "Ncommented"]
    assert [nfin for _, nfin, _ in found] == [1, 4, 2, 3, 8]
    assert [length for _, _, length in found] == pytest.approx([20e-9, 40e-9, 200e-9, 20e-9, 20e-9])
    assert netlist[found[3][0]].strip() == "+ l=20n"


def test_offset_on_every_device_line():
    netlist = pump_mismatch.load_netlist(DEVICES)
    lines = pump_mismatch.with_offsets(netlist, 3).splitlines()
    marked = [line for line in lines if "delvtrand=" in line]
    assert len(marked) == 5
    assert all(line.count("delvtrand=") == 1 for line in marked)
    assert [line.split()[0] for line in marked] == ["Nplain", "nlower", "NUPPER", "+", "Ncommented"]
    assert "$" not in marked[-1]
    unmarked = [line for line in netlist if not line.lstrip().startswith(("N", "n", "+ l"))]
    assert all(line in lines for line in unmarked)


def test_offsets_follow_sigma_and_seed():
    netlist = pump_mismatch.load_netlist(DEVICES)
    values = np.array(offsets_of(pump_mismatch.with_offsets(netlist, 11)))
    sigmas = np.array([pump_mismatch.sigma(nfin, length) for _, nfin, length in pump_mismatch.devices(netlist)])
    draws = np.random.default_rng(11).standard_normal(len(sigmas))
    assert values == pytest.approx(sigmas * draws, rel=1e-5)


def test_same_seed_same_offsets():
    netlist = pump_mismatch.load_netlist(DEVICES)
    first = pump_mismatch.with_offsets(netlist, 5)
    again = pump_mismatch.with_offsets(netlist, 5)
    other = pump_mismatch.with_offsets(netlist, 6)
    assert first == again
    assert all(a != b for a, b in zip(offsets_of(first), offsets_of(other)))


def test_offset_netlist_is_read_again():
    netlist = pump_mismatch.with_offsets(pump_mismatch.load_netlist(DEVICES), 2).splitlines()
    with pytest.raises(ValueError, match="already has an offset"):
        pump_mismatch.devices(netlist)


def test_garbled_device_raises():
    netlist = pump_mismatch.load_netlist(GARBLED)
    with pytest.raises(ValueError, match="without nfin"):
        pump_mismatch.devices(netlist)
    with pytest.raises(ValueError):
        pump_mismatch.with_offsets(netlist, 1)


def test_netlist_without_devices_raises():
    with pytest.raises(ValueError, match="no transistors"):
        pump_mismatch.devices([".subckt empty a b", "r1 a b 1k", ".ends"])


def test_missing_or_empty_netlist_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        pump_mismatch.load_netlist(tmp_path / "absent.sp")
    with pytest.raises(spice.SpiceError):
        pump_mismatch.load_netlist(tmp_path)
    empty = tmp_path / "empty.sp"
    empty.write_text("\n\n")
    with pytest.raises(spice.SpiceError):
        pump_mismatch.load_netlist(empty)


def seed_table(values):
    return {seed: {"offset": value} for seed, value in values.items()}


@pytest.mark.parametrize(
    "values, expected",
    [
        ({3: 2.0, 8: -5.0, 1: 0.5, 5: -1.0, 2: 4.0}, (4.0, 2, -5.0, 8)),
        ({3: 2.0, 8: 4.0, 1: 0.5, 5: -1.0, 2: -5.0}, (4.0, 8, -5.0, 2)),
    ],
)
def test_worst_of_either_sign(values, expected):
    assert pump_mismatch.worst(seed_table(values), "offset") == expected
    reversed_table = seed_table(dict(reversed(list(values.items()))))
    assert pump_mismatch.worst(reversed_table, "offset") == expected


@pytest.mark.parametrize("swap", [False, True])
def test_worst_over_figures(swap):
    first, second = (3.0, 7, -1.0, 4), (6.0, 2, -8.0, 9)
    if swap:
        first, second = second, first
    summary = {"offset_ps_a": first, "offset_ps_b": second}
    high, low = pump_mismatch.worst_over(summary, ["offset_ps_a", "offset_ps_b"])
    assert high == (6.0, 2)
    assert low == (-8.0, 9)


def test_dominant_picks_the_larger_magnitude():
    assert pump_mismatch.dominant((3.0, 4), (-5.0, 9)) == (-5.0, 9)
    assert pump_mismatch.dominant((5.0, 4), (-3.0, 9)) == (5.0, 4)


def pump_values(up, down):
    return {
        "i_up_code43_v039": up,
        "i_dn_code43_v039": down,
        "up_width": 100e-12,
        "dn_width": 60e-12,
        "charge": 2e-17,
    }


def test_offset_from_currents_and_widths():
    result = pump_mismatch.offsets(pump_values(10e-6, 9e-6))
    assert result["reset_pulse_ps"] == pytest.approx(80.0)
    assert result["width_diff_ps"] == pytest.approx(40.0)
    assert result["mismatch_pct_code43_v039"] == pytest.approx(100 / 9.5)
    assert result["offset_ps_code43_v039"] == pytest.approx(80 / 9.5)
    assert result["offset_edge_ps"] == pytest.approx(1e12 * 2e-17 / 9.5e-6)


def test_offset_sign_follows_the_larger_side():
    result = pump_mismatch.offsets(pump_values(9e-6, 10e-6))
    assert result["mismatch_pct_code43_v039"] == pytest.approx(-100 / 9.5)
    assert result["offset_ps_code43_v039"] == pytest.approx(-80 / 9.5)


def test_offset_rejects_dead_or_missing_currents():
    with pytest.raises(spice.SpiceError):
        pump_mismatch.offsets(pump_values(10e-6, 0.0))
    with pytest.raises(spice.SpiceError):
        pump_mismatch.offsets(pump_values(-1e-6, 9e-6))
    values = pump_values(10e-6, 9e-6)
    del values["i_dn_code43_v039"]
    with pytest.raises(KeyError):
        pump_mismatch.offsets(values)


def test_seed_job_returns_its_own_offsets(monkeypatch, tmp_path):
    def fake_simulate(header, netlist, folder, seed):
        return pump_values(10e-6 + seed * 1e-7, 9e-6), 2.0 * seed

    monkeypatch.setattr(pump_mismatch, "simulate", fake_simulate)
    low, _ = pump_mismatch.run_seed(("", [], tmp_path / "seed1", 1))
    high, seconds = pump_mismatch.run_seed(("", [], tmp_path / "seed5", 5))
    assert seconds == 10.0
    assert low["mismatch_pct_code43_v039"] == pytest.approx(100 * 1.1e-6 / 9.55e-6)
    assert high["mismatch_pct_code43_v039"] == pytest.approx(100 * 1.5e-6 / 9.75e-6)


def test_pool_never_exceeds_the_cores():
    assert 1 <= pump_mismatch.JOBS <= os.cpu_count()


def copies_netlist():
    return [
        ".subckt top vdd vss a b",
        "Ntop a b vss vss nmos_lvt nfin=4 l=20n",
        ".ends",
        ".subckt cell vdd vss in out",
        "Nn out in vss vss nmos_lvt nfin=2 l=20n $ pull down",
        "Np out in vdd vdd pmos_lvt nfin=1 l=20n",
        ".ends cell",
    ]


def test_copies_carry_draws_of_their_own():
    netlist = copies_netlist()
    text = pump_mismatch.with_copies(netlist, 7, "cell", ["cell_one", "cell_two", "cell_three"])
    lines = text.splitlines()
    assert lines[:7] == pump_mismatch.with_offsets(netlist, 7).splitlines()
    for place, name in enumerate(["cell_one", "cell_two", "cell_three"]):
        head = lines.index(f".subckt {name} vdd vss in out")
        assert lines[head + 3] == f".ends {name}"
        values = offsets_of("\n".join(lines[head:head + 3]))
        draws = np.random.default_rng([7, place + 1]).standard_normal(2)
        sigmas = np.array([pump_mismatch.sigma(2, 20e-9), pump_mismatch.sigma(1, 20e-9)])
        assert values == pytest.approx(sigmas * draws, rel=1e-5)
    shared = offsets_of("\n".join(lines[3:7]))
    assert len(set(offsets_of(text))) == len(offsets_of(text)) == 3 + 2 * 3
    assert shared == offsets_of(pump_mismatch.with_offsets(netlist, 7))[1:]


def test_copies_keep_their_offsets_whatever_follows():
    netlist = copies_netlist()
    short = pump_mismatch.with_copies(netlist, 4, "cell", ["cell_one"])
    long = pump_mismatch.with_copies(netlist, 4, "cell", ["cell_one", "cell_two"])
    assert long.startswith(short)
    assert pump_mismatch.with_copies(netlist, 4, "cell", ["cell_one", "cell_two"]) == long
    assert pump_mismatch.with_copies(netlist, 5, "cell", ["cell_one", "cell_two"]) != long


def test_copies_of_an_absent_or_open_cell_raise():
    netlist = copies_netlist()
    with pytest.raises(ValueError, match="no subcircuit"):
        pump_mismatch.with_copies(netlist, 1, "absent", ["absent_one"])
    with pytest.raises(ValueError, match="no .ends"):
        pump_mismatch.with_copies(netlist[:-1], 1, "cell", ["cell_one"])
    with pytest.raises(ValueError, match="differ"):
        pump_mismatch.with_copies(netlist, 1, "cell", ["cell_one", "CELL_ONE"])
    with pytest.raises(ValueError, match="cannot take"):
        pump_mismatch.with_copies(netlist, 1, "cell", ["cell"])
