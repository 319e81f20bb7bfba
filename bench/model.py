"""Behavioural loop at one corner: block figures, model fit, calibration, lock and phase step at each N."""

import dataclasses
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import pump_mismatch, ring
from model import loop_model, loopfit, measure, rawfile, spice

COLD = ring.COLD
ROOM = 25.0
HOT = ring.HOT
JOBS = int(os.environ.get("SISLOK_MODEL_JOBS", "4"))
TARGET_HZ = 10e6
FALLBACK_CODE = 26
GAIN_CONSTANT = 382
LOCK_LIMIT_S = 3.0e-6
CALIBRATION_STOP_S = 3.6e-6
CALIBRATION_STEP_S = 20e-12
STEP_STOP_S = 160e-9
STEP_STEP_S = 1e-12
SEEDS = pump_mismatch.SEEDS
SEED_GROUPS = 3
PUMP_CODE = 43
HOLD_V = 0.39
SMALLEST_ICP_A = 10.9e-6

# edge pair timing of the offset deck: the first pair clears whatever state the
# operating point left in the detector latches, the second is integrated
# The pairs are 0.32 ns apart because at ss, 125 C with doubled wire loads the
# detector's reset lets go about 0.25 ns after the first pair and misses a second
# pair at 0.22 ns.
EDGE_FIRST_S = 0.01e-9
EDGE_PERIOD_S = 0.32e-9
EDGE_WIDTH_S = 80e-12
EDGE_START_S = 0.31e-9
EDGE_STOP_S = 0.54e-9

# the charge of one edge needs 1 ps (2 ps with trap doubles it), while the difference
# between two copies at 2 ps with gear stays within a few percent of the one at 0.5 ps
EDGE_STEPS = {
    False: f"tran 1p {EDGE_STOP_S:.4e}",
    True: f"tran 2p {EDGE_STOP_S:.4e} 0 2p",
}

REGULATOR_STEP_V = 0.01
REGULATOR_STEP_S = 6e-9
REGULATOR_STOP_S = 12e-9
DIVIDER_STOP_S = 4.8e-9

FIGURES = {
    "pump": [
        "i_up_ua_vlo", "i_dn_ua_vlo", "i_up_ua_vmid", "i_dn_ua_vmid", "i_up_ua_vhi", "i_dn_ua_vhi",
        "leak_off_na", "leak_off_signed_na",
    ],
    "preset": ["v1_v", "vmid_v", "v2_v", "r_source_ohm", "leak_vctrl_na", "leak_vc1_na"],
    "regulator": ["settle_ns", "i_vctrl_na"],
    "divider": ["delay_ps"],
}


def header(temp):
    return f"{spice.header()}.temp {temp:g}\n"


def pump_deck(temp):
    """Pump currents at code 43 over the window and its leakage with both switches off, as in the pump bench."""
    return f"""sislok model pump figures
{header(temp)}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xref vdd 0 en ibias amp sislok_ref
vamp amp 0 0.3
vhold hold 0 {HOLD_V}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{pump_mismatch.code_sources(PUMP_CODE)}
xcp vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias en hold sislok_cp

.control
let supply = @vsupply[dc]
set supply = $&supply

op
let leak_off_signed_na = 1e9*i(vhold)
let leak_off_na = abs(leak_off_signed_na)
echo leak_off_signed_na = $&leak_off_signed_na
echo leak_off_na = $&leak_off_na
destroy all

let vmid = 0.571*supply
let vhi = supply - 0.2
set levels = ( 0.30 $&vmid $&vhi )
set tags = ( vlo vmid vhi )
foreach index 1 2 3
  set tag = $tags[$index]
  alter vhold dc = $levels[$index]
  alter vup dc = $supply
  alter vupb dc = 0
  op
  let iup = 1e6*i(vhold)
  echo i_up_ua_$tag = $&iup
  destroy all
  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  let idn = -1e6*i(vhold)
  echo i_dn_ua_$tag = $&idn
  destroy all
  alter vdn dc = 0
  alter vdnb dc = $supply
end
.endc
.end
"""


def preset_deck(temp):
    """Preset taps onto open outputs, source resistance and idle leakage, from a supply ramp.

    The supply is ramped with no operating point, because at the cold ends the
    operating point of the idle cells is singular, as in the preset bench.
    """
    return f"""sislok model preset figures
{header(temp)}
vsupply vdd 0 pwl(0 0 1n {{vdd}})

* taps onto open outputs: mid tap, low tap from 10 ns, high tap from 20 ns
vsel1 sel1 0 pwl(0 0 20n 0 20.02n {{vdd}})
vsel0 sel0 0 pwl(0 0 10n 0 10.02n {{vdd}} 20n {{vdd}} 20.02n 0)
xtaps vdd 0 tap tapc1 vdd sel1 sel0 sislok_preset
ctap tap 0 {{wire_cap}}
ctapc1 tapc1 0 {{wire_cap}}

* source resistance at the mid tap, vctrl stepped by 10 mV at 15 ns and vc1 left open
xforce vdd 0 force open vdd 0 0 sislok_preset
vforce force 0 pwl(0 0.38 15n 0.38 15.1n 0.39)
copen open 0 {{wire_cap}}

* idle leakage with the outputs held at the mid tap and at both window ends
xidlemid vdd 0 leakmid leakmidc1 0 0 0 sislok_preset
vleakmid leakmid 0 {{0.571*vdd}}
vleakmidc1 leakmidc1 0 {{0.571*vdd}}
xidlelow vdd 0 leaklow leaklowc1 0 0 0 sislok_preset
vleaklow leaklow 0 0.30
vleaklowc1 leaklowc1 0 0.30
xidlehigh vdd 0 leakhigh leakhighc1 0 0 0 sislok_preset
vleakhigh leakhigh 0 {{vdd-0.20}}
vleakhighc1 leakhighc1 0 {{vdd-0.20}}

.option method=gear
.tran 10p 30n 0 20p uic

.control
run
meas tran vmid_v avg v(tap) from=8n to=10n
meas tran v1_v avg v(tap) from=18n to=20n
meas tran v2_v avg v(tap) from=28n to=30n
meas tran iforce_low avg i(vforce) from=13n to=15n
meas tran iforce_high avg i(vforce) from=28n to=30n
let r_source_ohm = 10m/(iforce_low - iforce_high)
meas tran ileakmid avg i(vleakmid) from=25n to=30n
meas tran ileaklow avg i(vleaklow) from=25n to=30n
meas tran ileakhigh avg i(vleakhigh) from=25n to=30n
meas tran ileakmidc1 avg i(vleakmidc1) from=25n to=30n
meas tran ileaklowc1 avg i(vleaklowc1) from=25n to=30n
meas tran ileakhighc1 avg i(vleakhighc1) from=25n to=30n
let leak_vctrl_na = 1e9*max(abs(ileakmid), max(abs(ileaklow), abs(ileakhigh)))
let leak_vc1_na = 1e9*max(abs(ileakmidc1), max(abs(ileaklowc1), abs(ileakhighc1)))
echo vmid_v = $&vmid_v
echo v1_v = $&v1_v
echo v2_v = $&v2_v
echo r_source_ohm = $&r_source_ohm
echo leak_vctrl_na = $&leak_vctrl_na
echo leak_vc1_na = $&leak_vc1_na
.endc
.end
"""


def regulator_deck(temp):
    """Regulator with the ring at band 7 as its load, a 10 mV step on vctrl at the mid tap."""
    step, stop = REGULATOR_STEP_S, REGULATOR_STOP_S
    return f"""sislok model regulator step
{header(temp)}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vband band 0 {{vdd}}

* the operating point is found at the window bottom with the ring held in its kick,
* then vctrl rises to the mid tap, which the pass device follows quickly
vkick ring_en 0 pwl(0 0 0.2n 0 0.22n {{vdd}})
vcontrol vctrl 0 pwl(0 0.30 0.2n 0.30 0.7n {{0.571*vdd}} {step:.4e} {{0.571*vdd}} {step + 20e-12:.4e} {{0.571*vdd+{REGULATOR_STEP_V}}})

xref vdd 0 en ibias_cp ibias_amp sislok_ref
Npump ibias_cp ibias_cp vdd vdd pmos_lvt nfin=8 l=40n
xreg vdd 0 vctrl ibias_amp en vring sislok_reg
xring vdd 0 vring ring_en band band band ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

* with no shunt the operating point failed at ss and -40 C
.options method=trap rshunt=1e9
.tran 2p {stop:.4e}

.control
run
meas tran v_before avg v(vring) from={step - 2e-9:.4e} to={step:.4e}
meas tran v_after avg v(vring) from={stop - 2e-9:.4e} to={stop:.4e}
meas tran i_before avg i(vcontrol) from={step - 2e-9:.4e} to={step:.4e}

* settling to 5% of the step, as in the regulator bench
let late = (time gt {step + 20e-12:.4e}) * (abs(v(vring) - v_after) gt 0.05*abs(v_after - v_before))
let settle_ns = 1e9*(vecmax(late*time) - {step + 20e-12:.4e})
let i_vctrl_na = 1e9*abs(i_before)
let step_mv = 1e3*(v_after - v_before)
echo step_mv = $&step_mv
echo settle_ns = $&settle_ns
echo i_vctrl_na = $&i_vctrl_na
.endc
.end
"""


def divider_deck(temp):
    """Divide-by-2 and counter at N = 10 from their own buffer at 4 GHz, delay from the clock edge."""
    return f"""sislok model divider delay
{header(temp)}.option method=trap

* supplies ramped from zero, because the dynamic nodes have no dc solution
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vdivider vdiv 0 pwl(0 0 100p {{vdd}})
vring ring 0 pwl(0 0 100p 0.55)

* ring-level drivers, as in the divider bench
vpa pa 0 pulse(0 0.55 100p 20p 20p 105p 250p)
vpb pb 0 pulse(0.55 0 100p 20p 20p 105p 250p)
Nan in pa 0 0 nmos_lvt nfin=4 l=20n
Nap in pa ring ring pmos_lvt nfin=4 l=20n
Nbn inb pb 0 0 nmos_lvt nfin=4 l=20n
Nbp inb pb ring ring pmos_lvt nfin=4 l=20n
xbuf vdd 0 in inb clk sislok_buf

xdiv2 vdiv 0 clk div2 sislok_div2
xdiv58 vdiv 0 div2 clk 0 0 div_out sislok_div58
xpfd vdd 0 0 div_out up upb dn dnb sislok_pfd

.control
tran 2p {DIVIDER_STOP_S:.4e} uic
let mid = v(vdd)[length(v(vdd)) - 1]/2
meas tran divided when v(div_out)=mid rise=1 from=2n
let before = divided - 240p
meas tran clocked when v(clk)=mid rise=1 from=before
let delay_ps = 1e12*(divided - clocked)
echo delay_ps = $&delay_ps
.endc
.end
"""


def subcircuits(netlist, names):
    """The lines of the named subcircuits of a netlist."""
    picked, found, inside = [], set(), False
    for line in netlist:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] in names
            if inside:
                found.add(words[1])
        if inside:
            picked.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    if found != set(names):
        raise spice.SpiceError(f"netlist lacks {', '.join(sorted(set(names) - found))}")
    return picked


def edge_copies(netlist, seeds):
    """Detector, pump and reference cells once a seed, renamed by seed; seed 0 has no offsets."""
    names = ("sislok_pfd", "sislok_cp", "sislok_ref")
    cells = subcircuits(netlist, names)
    pattern = re.compile(r"\b(" + "|".join(names) + r")\b")
    texts = []
    for seed in seeds:
        text = "\n".join(cells) + "\n" if seed == 0 else pump_mismatch.with_offsets(cells, seed)
        texts.append(pattern.sub(lambda match: f"{match.group(1)}_s{seed}", text))
    return "".join(texts)


# KLU found no operating point for the pump's regulated master in the single copy at tt and
# 125 C (singular matrix at its amplifier's nodes), where the default solver finds one and
# both agree to five figures at the other runs, so only the many-copy seed decks take KLU.
EDGE_OPTIONS = {
    False: ".options rshunt=1e9 method=trap",
    True: ".options rshunt=1e9 method=gear klu",
}


def edge_deck(temp, netlist, seeds, coarse=False):
    """One aligned edge pair through detector and pump at code 43, one copy a seed.

    The coarse deck runs gear at 2 ps and serves only for differences between copies.
    """
    driver = spice.ROOT / "bench" / "sislok_driver.sp"
    copies, measures = [], []
    for seed in seeds:
        copies += [
            f"xdriveref{seed} edge refin{seed} vdd 0 bench_driver",
            f"xdrivefeedback{seed} edge fbin{seed} vdd 0 bench_driver",
            f"xpfd{seed} vdd 0 refin{seed} fbin{seed} up{seed} upb{seed} dn{seed} dnb{seed} sislok_pfd_s{seed}",
            f"xcp{seed} vdd 0 up{seed} upb{seed} dn{seed} dnb{seed} vdd 0 vdd 0 vdd vdd ibias{seed} en hold{seed} sislok_cp_s{seed}",
            f"xref{seed} vdd 0 en ibias{seed} amp sislok_ref_s{seed}",
            f"vhold{seed} hold{seed} 0 {HOLD_V}",
        ]
        measures += [
            f"meas tran charge{seed} integ i(vhold{seed}) from={EDGE_START_S:.4e} to={EDGE_STOP_S:.4e}",
            f"echo charge_s{seed} = $&charge{seed}",
        ]
    nominal = ""
    if 0 in seeds:
        nominal = f"""
* detector figures of the copy without offsets
meas tran up_rise when v(up0)=half rise=1 td={EDGE_START_S:.4e}
meas tran up_fall when v(up0)=half fall=1 td={EDGE_START_S:.4e}
meas tran dn_rise when v(dn0)=half rise=1 td={EDGE_START_S:.4e}
meas tran dn_fall when v(dn0)=half fall=1 td={EDGE_START_S:.4e}
meas tran ref_rise when v(refin0)=half rise=1 td={EDGE_START_S:.4e}
let reset_pulse_ps = 1e12*((up_fall - up_rise) + (dn_fall - dn_rise))/2
let delay_ps = 1e12*(up_rise - ref_rise)
echo reset_pulse_ps = $&reset_pulse_ps
echo delay_ps = $&delay_ps
"""
    return f"""sislok model pump offset under mismatch
{header(temp)}.include {driver}
{edge_copies(netlist, seeds)}
{EDGE_OPTIONS[coarse]}

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vamp amp 0 0.3
vedge edge 0 pulse(0 {{vdd}} {EDGE_FIRST_S:.4e} 20p 20p {EDGE_WIDTH_S:.4e} {EDGE_PERIOD_S:.4e})
{chr(10).join(copies)}

.control
let half = @vsupply[dc]/2

{EDGE_STEPS[coarse]}
{chr(10).join(measures)}
{nominal}
.endc
.end
"""


def seed_groups():
    """Seeds split for side-by-side runs, each group with the copy without offsets."""
    seeds = list(SEEDS)
    size = math.ceil(len(seeds) / SEED_GROUPS)
    return [[0] + seeds[start:start + size] for start in range(0, len(seeds), size)]


def seed_charges(nominal, differences, seeds=SEEDS):
    """Edge charge of each seed: the nominal charge at 1 ps plus the seed's difference from
    the nominal copy of its own coarse deck."""
    charges = {}
    for seed in seeds:
        key = f"difference_s{seed}"
        if key not in differences:
            raise measure.MeasureError(f"seed {seed} has no edge charge")
        charges[f"charge_s{seed}"] = nominal["charge_s0"] + differences[key]
    return charges


def run_block(job):
    """Figures of one block deck."""
    name, temp, folder, seeds = job
    if name == "edge":
        netlist = pump_mismatch.load_netlist(os.environ["SIGNOFF_NETLIST"])
        log, cpu = spice.run(edge_deck(temp, netlist, [0]), Path(folder), name)
        return spice.measures(log, ["charge_s0", "reset_pulse_ps", "delay_ps"]), cpu
    if name == "seeds":
        netlist = pump_mismatch.load_netlist(os.environ["SIGNOFF_NETLIST"])
        log, cpu = spice.run(edge_deck(temp, netlist, seeds, coarse=True), Path(folder), name)
        charges = spice.measures(log, [f"charge_s{seed}" for seed in seeds])
        differences = {
            f"difference_s{seed}": charges[f"charge_s{seed}"] - charges["charge_s0"] for seed in seeds if seed
        }
        return differences, cpu
    decks = {"pump": pump_deck, "preset": preset_deck, "regulator": regulator_deck, "divider": divider_deck}
    log, cpu = spice.run(decks[name](temp), Path(folder), name)
    return spice.measures(log, FIGURES[name]), cpu


def side_by_side(function, jobs):
    if not jobs:
        return []
    with ProcessPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as pool:
        return list(pool.map(function, jobs))


def block_jobs(corner, folder, ends=(COLD, HOT), seeds=True):
    jobs = []
    for temp in ends:
        jobs.append(("regulator", temp, folder / f"regulator_t{temp:g}", None))
        for index, group in enumerate(seed_groups() if seeds else []):
            jobs.append(("seeds", temp, folder / f"seeds_t{temp:g}_{index}", group))
        jobs.append(("edge", temp, folder / f"edge_t{temp:g}", [0]))
        jobs.append(("pump", temp, folder / f"pump_t{temp:g}", None))
        jobs.append(("preset", temp, folder / f"preset_t{temp:g}", None))
    jobs.append(("divider", corner["temp"], folder / f"divider_t{corner['temp']:g}", None))
    return jobs


def measure_blocks(corner, folder, ends=(COLD, HOT), seeds=True):
    """Block figures and the ring's tables at each of ends (the divider at the temperature of test)."""
    folder = Path(folder)
    os.environ.setdefault("SISLOK_RING_JOBS", str(JOBS))
    curves, ring_cpu = ring.characterise(corner, folder / "ring", temps=list(ends))
    jobs = block_jobs(corner, folder, ends, seeds)
    figures = {"cpu": {"ring": ring_cpu}}
    for (name, temp, _, _), (values, cpu) in zip(jobs, side_by_side(run_block, jobs)):
        figures.setdefault((name, temp), {}).update(values)
        figures["cpu"][name] = figures["cpu"].get(name, 0.0) + cpu
    return figures, curves


def window_table(curve, controls):
    """Frequencies at the window's five points from the polynomial through the band's points."""
    vctrl = np.asarray(curve["vctrl"], dtype=float)
    frequency = np.asarray(curve["f_hz"], dtype=float)
    if vctrl.size < 3 or vctrl.shape != frequency.shape or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError(f"band {curve.get('band')} has {vctrl.size} usable points, 3 needed")
    if np.any(frequency <= 0):
        raise measure.MeasureError(f"band {curve.get('band')} has a frequency at or below zero")
    fit = np.polyfit(vctrl - vctrl.mean(), frequency, vctrl.size - 1)
    return tuple(float(value) for value in np.polyval(fit, np.asarray(controls) - vctrl.mean()))


def worst_offset(offsets):
    """The larger in size of the most positive and the most negative offset over the seeds."""
    values = np.array(list(offsets.values()), dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no mismatch seeds")
    high, low = float(values.max()), float(values.min())
    return high if abs(high) >= abs(low) else low


def seed_offsets(edge, icp, leak, window=EDGE_STOP_S - EDGE_START_S, seeds=SEEDS):
    """Offset in seconds of each seed, the pump's own leakage over the window taken out.

    The integrated charge holds the off-state leakage for the whole window, which the model
    carries as a current of its own.
    """
    if not icp > 0:
        raise measure.MeasureError(f"pump current {icp} A is not positive")
    offsets = {}
    for seed in seeds:
        key = f"charge_s{seed}"
        if key not in edge:
            raise measure.MeasureError(f"seed {seed} has no edge charge")
        offsets[seed] = (edge[key] - leak * window) / icp
    return offsets


def end_offsets(corner, figures, end, seeds=SEEDS):
    """Offset in seconds of each seed at one end (of the copy without offsets, seed 0, where
    no seeds ran), and the up and down current per code at the hold voltage."""
    vdd = corner["vdd"]
    pump_controls = (ring.WINDOW_LOW, ring.TAPS[1] * vdd, vdd - ring.WINDOW_HEADROOM)
    values = figures[("pump", end)]

    def per_code(side):
        points = [values[f"i_{side}_ua_{tag}"] * 1e-6 / PUMP_CODE for tag in ("vlo", "vmid", "vhi")]
        return float(np.interp(HOLD_V, pump_controls, points))

    up, down = per_code("up"), per_code("dn")
    icp = PUMP_CODE * (up + down) / 2
    leak = values["leak_off_signed_na"] * 1e-9
    if ("seeds", end) not in figures:
        return seed_offsets(figures[("edge", end)], icp, leak, seeds=[0]), up, down
    charges = seed_charges(figures[("edge", end)], figures[("seeds", end)], seeds)
    return seed_offsets(charges, icp, leak, seeds=seeds), up, down


def fit_blocks(corner, figures, curves, ends=(COLD, HOT), seeds_at=None):
    """Model parameters from the block figures at the corner.

    With one end, every block is taken at that temperature alone, and without mismatch
    seeds the pump carries only its own nominal up and down mismatch. With two ends every
    table is straight in temperature, and with three (cold, room, hot) it is the quadratic
    through them. seeds_at names the seeds that ran at an end, where not all of them did.
    """
    vdd = corner["vdd"]
    temp = corner["temp"]
    ends = tuple(float(end) for end in ends)
    if len(ends) not in (1, 2, 3) or list(ends) != sorted(set(ends)):
        raise measure.MeasureError(f"block temperatures {ends} are not one to three rising ones")
    cold_end, hot_end = ends[0], ends[-1]
    room_end = ends[1] if len(ends) == 3 else None
    controls = tuple(ring.window(vdd))

    def table(end):
        return tuple(window_table(curves[end][band], controls) for band in range(loop_model.BANDS))

    pump_controls = (ring.WINDOW_LOW, ring.TAPS[1] * vdd, vdd - ring.WINDOW_HEADROOM)

    def pump(end, side):
        values = figures[("pump", end)]
        return tuple(values[f"i_{side}_ua_{tag}"] * 1e-6 / PUMP_CODE for tag in ("vlo", "vmid", "vhi"))

    def at_temp(name, key):
        return float(loop_model.lagrange(ends, [figures[(name, end)][key] for end in ends], temp))

    reset_pulse = at_temp("edge", "reset_pulse_ps") * 1e-12

    def measured(end):
        offsets, up, down = end_offsets(corner, figures, end, (seeds_at or {}).get(end, SEEDS))
        return worst_offset(offsets), up, down

    # the model's own up and down currents already give the nominal mismatch over its
    # reset pulse, so that part of the measured offset is not added again
    def offset(end):
        worst, up, down = measured(end)
        return worst - (up - down) / ((up + down) / 2) * reset_pulse

    # the hot end wins a tie, then the cold end
    worsts = [measured(end)[0] for end in (hot_end, cold_end) + ((room_end,) if room_end is not None else ())]
    sign = math.copysign(1.0, max(worsts, key=abs))

    # leakage figures are magnitudes, so they are given the offset's sign and add to it
    def leak(end, node):
        preset = figures[("preset", end)]
        if node == "vc1":
            return sign * preset["leak_vc1_na"] * 1e-9
        pump = figures[("pump", end)]["leak_off_na"]
        regulator = figures[("regulator", end)]["i_vctrl_na"]
        return sign * 1e-9 * (preset["leak_vctrl_na"] + pump + regulator)

    def taps(end):
        values = figures[("preset", end)]
        return (values["v1_v"], values["vmid_v"], values["v2_v"])

    def tau(end):
        return figures[("regulator", end)]["settle_ns"] * 1e-9 / math.log(20)

    room = {}
    if room_end is not None:
        room = dict(
            troom=room_end, ring_room=table(room_end), up_room=pump(room_end, "up"), down_room=pump(room_end, "dn"),
            offset_room=offset(room_end), leak_vctrl_room=leak(room_end, "vctrl"),
            leak_vc1_room=leak(room_end, "vc1"), taps_room=taps(room_end), regulator_tau_room=tau(room_end),
        )

    delay = figures[("divider", temp)]["delay_ps"] * 1e-12
    return loop_model.Blocks(
        vdd=vdd,
        res_scale=corner["res_scale"],
        cap_scale=corner["cap_scale"],
        controls=controls,
        ring_cold=table(cold_end),
        ring_hot=table(hot_end),
        pump_controls=pump_controls,
        up_cold=pump(cold_end, "up"),
        up_hot=pump(hot_end, "up"),
        down_cold=pump(cold_end, "dn"),
        down_hot=pump(hot_end, "dn"),
        offset_cold=offset(cold_end),
        offset_hot=offset(hot_end),
        leak_vctrl_cold=leak(cold_end, "vctrl"),
        leak_vctrl_hot=leak(hot_end, "vctrl"),
        leak_vc1_cold=leak(cold_end, "vc1"),
        leak_vc1_hot=leak(hot_end, "vc1"),
        taps_cold=taps(cold_end),
        taps_hot=taps(hot_end),
        preset_ohm=at_temp("preset", "r_source_ohm"),
        regulator_tau=tau(cold_end),
        regulator_tau_hot=tau(hot_end),
        divider_delays=(delay,) * len(loop_model.DIVIDES),
        detector_delay=at_temp("edge", "delay_ps") * 1e-12,
        reset_pulse=reset_pulse,
        # one end is spread over a degree either side, so the blend returns it at temp
        tcold=cold_end if hot_end != cold_end else temp - 1.0,
        thot=hot_end if hot_end != cold_end else temp + 1.0,
        **room,
    )


def pump_offset(blocks, temp, vctrl=HOLD_V):
    """Untrimmed pump offset at temp: the model's offset and its own up and down mismatch over the reset pulse."""
    up = float(np.interp(vctrl, blocks.pump_controls, blocks.at("up", temp)))
    down = float(np.interp(vctrl, blocks.pump_controls, blocks.at("down", temp)))
    offset = float(blocks.at("offset", temp))
    return offset + (up - down) / ((up + down) / 2) * blocks.reset_pulse


def static_error(blocks, temp, icp):
    """Pump offset and every leakage onto vctrl and vc1 at temp, as a current and as a phase at icp."""
    offset = pump_offset(blocks, temp)
    leakage = float(blocks.at("leak_vctrl", temp)) + float(blocks.at("leak_vc1", temp))
    current = abs(offset * icp / loop_model.TREF + leakage)
    return current, current * loop_model.TREF / icp


def calibration_case(divide, temp, mode):
    return loop_model.Case(
        divide=divide, temp=temp, mode=mode, logic=True, fallback_code=FALLBACK_CODE,
        gain_constant=GAIN_CONSTANT, stop=CALIBRATION_STOP_S, max_step=CALIBRATION_STEP_S,
        stop_on_failure=True,
    )


def step_case(divide, temp, band, code, mode=1):
    return loop_model.Case(
        divide=divide, temp=temp, mode=mode, band=band, code=code, fallback_code=FALLBACK_CODE,
        gain_constant=GAIN_CONSTANT, stop=STEP_STOP_S, max_step=STEP_STEP_S,
    )


def write_response(folder, figures):
    with open(Path(folder) / "step_response.csv", "w") as handle:
        handle.write("time_s,phase_error_s\n")
        for moment, error in zip(figures["time"], figures["errors"]):
            handle.write(f"{moment:.6e},{error:.6e}\n")


def run_case(job):
    kind, blocks, case, folder = job
    if kind == "calibration":
        return loop_model.calibration_run(blocks, case, folder)
    figures = loop_model.step_run(blocks, case, folder)
    write_response(folder, figures)
    return figures


def calibrate(corner, folder, divide, temp=None):
    """Blocks measured and fitted at temp alone, then calibration from reset with the logic at N = divide.

    The loop bench starts its nominal transistor deck from this calibration, so the blocks
    are taken at its own temperature and without the mismatch seeds, which that deck
    does not have either. Returns the fitted blocks and the calibration figures (band,
    code, vctrl, vc1, locked, flags).
    """
    temp = corner["temp"] if temp is None else temp
    folder = Path(folder)
    at = {**corner, "temp": temp}
    figures, curves = measure_blocks(at, folder / "blocks", ends=(temp,), seeds=False)
    blocks = fit_blocks(at, figures, curves, ends=(temp,))
    calibration = loop_model.calibration_run(blocks, calibration_case(divide, temp, 1), folder / f"calibrated_n{divide}")
    return blocks, calibration


def model_step(blocks, divide, temp, band, code, folder):
    """The model's response to the 50 ps reference step from its lock point in band at code."""
    figures = loop_model.step_run(blocks, step_case(divide, temp, band, code), Path(folder))
    write_response(folder, figures)
    return figures


def loop_runs(blocks, temp, folder):
    """Calibration from reset at each N in both modes, then the phase step from each lock."""
    cases = []
    for mode in (1, 0):
        for divide in loop_model.DIVIDES:
            cases.append((f"{'calibrated' if mode else 'fallback'}_n{divide}", calibration_case(divide, temp, mode)))
    calibrations = side_by_side(run_case, [("calibration", blocks, case, folder / name) for name, case in cases])

    steps = []
    for (name, case), calibration in zip(cases, calibrations):
        if calibration["locked"]:
            # the step starts from the model's own lock point in the chosen band, so no
            # frequency error left from calibration runs into the fitted response
            held = step_case(case.divide, temp, calibration["band"], calibration["code"], case.mode)
            steps.append((name, ("step", blocks, held, folder / name)))
    fitted = dict(zip([name for name, _ in steps], side_by_side(run_case, [job for _, job in steps])))
    return [(name, case, calibration, fitted.get(name)) for (name, case), calibration in zip(cases, calibrations)]


def centred_gain(crossovers, gain=GAIN_CONSTANT, target=TARGET_HZ):
    """Decoder constant that puts the lowest and highest crossover equally far from the target.

    The crossover is taken as proportional to the constant, before the code is rounded.
    """
    crossovers = np.asarray(crossovers, dtype=float)
    if crossovers.size == 0 or not np.all(np.isfinite(crossovers)) or np.any(crossovers <= 0):
        raise measure.MeasureError("crossovers must be finite and positive")
    return gain * 2 * target / (crossovers.min() + crossovers.max())


def summary(results, mode):
    """Per-N lines and summary lines of one mode; a summary needs a figure from every N."""
    prefix = "" if mode else "fallback_"
    picked = [(case, calibration, step) for _, case, calibration, step in results if case.mode == mode]
    lines = []
    for case, calibration, step in picked:
        tag = f"n{case.divide}"
        lines.append((f"{prefix}band_{tag}", calibration["band"], "d"))
        lines.append((f"{prefix}code_{tag}", calibration["code"], "d"))
        lines.append((f"{prefix}locked_{tag}", int(calibration["locked"]), "d"))
        lines.append((f"{prefix}clamp_{tag}", int("clamp" in calibration["flags"]), "d"))
        for flag in ("search_fail", "cal_fail", "lock_fail", "osc_fail"):
            lines.append((f"{prefix}{flag}_{tag}", int(flag in calibration["flags"]), "d"))
        if calibration["lock_time"] is not None:
            lines.append((f"{prefix}lock_time_{tag}_us", calibration["lock_time"] * 1e6, ".4f"))
            lines.append((f"{prefix}lock_error_{tag}_ps", calibration["error_at_lock"] * 1e12, ".2f"))
        if step is not None:
            lines.append((f"{prefix}crossover_{tag}_mhz", step["crossover"] / 1e6, ".4f"))
            lines.append((f"{prefix}phase_margin_{tag}_deg", step["margin"], ".3f"))

    locked = all(
        calibration["locked"] and calibration["lock_time"] <= LOCK_LIMIT_S for _, calibration, _ in picked
    )
    lines.append((f"{prefix}locked", int(locked), "d"))
    steps = [step for _, _, step in picked]
    if not picked or any(step is None for step in steps):
        return lines
    crossovers = np.array([step["crossover"] for step in steps])
    margins = np.array([step["margin"] for step in steps])
    if mode:
        worst = crossovers[np.argmax(np.abs(crossovers - TARGET_HZ))]
        lines.append(("crossover_mhz", worst / 1e6, ".4f"))
        lines.append(("crossover_min_mhz", crossovers.min() / 1e6, ".4f"))
        lines.append(("crossover_max_mhz", crossovers.max() / 1e6, ".4f"))
        lines.append(("phase_margin_deg", margins.min(), ".3f"))
        lines.append(("lock_time_us", max(calibration["lock_time"] for _, calibration, _ in picked) * 1e6, ".4f"))
        for case, _, step in picked:
            lines.append((f"gain_constant_10mhz_n{case.divide}", GAIN_CONSTANT * TARGET_HZ / step["crossover"], ".1f"))
        lines.append(("gain_constant_centred", centred_gain(crossovers), ".1f"))
    else:
        lines.append(("fallback_crossover_max_mhz", crossovers.max() / 1e6, ".4f"))
        lines.append(("fallback_margin_deg", margins.min(), ".3f"))
    return lines


def main():
    corner = spice.corner()
    folder = spice.workdir("model").resolve()
    temp = corner["temp"]

    # a run at one temperature blends every figure at that end alone, so the other end is not
    # measured, and the pump carries the offset of its copy without mismatch, because the
    # worst seed moves no row of this bench; the ramp bench runs the seeds
    ends = (temp,)
    figures, curves = measure_blocks(corner, folder / "blocks", ends=ends, seeds=False)
    blocks = fit_blocks(corner, figures, curves, ends=ends)
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(blocks), indent=1) + "\n")
    results = loop_runs(blocks, temp, folder / "loop")

    lines = summary(results, 1) + summary(results, 0)
    lines.append((f"pump_offset_t{temp:g}_ps", pump_offset(blocks, temp) * 1e12, ".4f"))
    tau = blocks.regulator_tau * blocks.regulator_scale(temp)
    lines.append((f"regulator_pole_t{temp:g}_mhz", 1 / (2 * math.pi * float(tau)) / 1e6, ".1f"))
    leakage = blocks.at("leak_vctrl", temp) + blocks.at("leak_vc1", temp)
    lines.append(("leakage_na", abs(float(leakage)) * 1e9, ".3f"))

    spent = dict(figures["cpu"])
    spent["calibration"] = sum(calibration["cpu"] for _, _, calibration, _ in results)
    spent["step"] = sum(step["cpu"] for _, _, _, step in results if step is not None)
    for name, value in spent.items():
        lines.append((f"cpu_{name}_s", value, ".1f"))
    lines.append(("cpu_s", spice.cpu_seconds(), ".1f"))
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, rawfile.RawError, loop_model.ModelError, loopfit.FitError,
            measure.MeasureError, ValueError, OSError, KeyError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
