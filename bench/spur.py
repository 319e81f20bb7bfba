"""Reference spur at N = 16 from the detector, pump and filter in lock, with the pump's worst
mismatch seed and the largest gain of the bands in use."""

import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import pump_mismatch, ring
from model import measure, rawfile, spice

JOBS = max(1, int(os.environ.get("SISLOK_SPUR_JOBS", "2")))
DIVIDE = 16
FREF_HZ = 250e6
PERIOD_S = 1 / FREF_HZ
SEEDED = ("sislok_cp", "sislok_pfd", "sislok_ref")
CODE_BITS = 6
CODE_MAX = 2 ** CODE_BITS - 1

# the decoder's constant and the length of each gain count, from the logic
DECODER = spice.ROOT / "rtl" / "sislok_decoder.sv"
SEQUENCER = spice.ROOT / "rtl" / "sislok_sequencer.sv"

# reference edges of the lock decks, and the lead of each integrated cycle
FIRST_EDGE_S = 0.5e-9
LEAD_S = 0.5e-9
EDGE_RISE_S = 20e-12
LOCK_CYCLES = 2
LOCK_RUNS = 4
RESIDUAL_LIMIT_S = 0.5e-12
RIPPLE_GRID_S = 0.25e-12

# The step follows the truncation error of every charge down to 1e-18 C, as in the pump
# bench, so the pump pulses get fine steps and the quiet part of each cycle coarse ones.
# A ceiling of 20 ps moved no ripple by more than 0.02 uV against 100 ps.
STEP_OPTIONS = ".options method=trap chgtol=1e-18 trtol=1 rshunt=1e9"
STEP_CEILING = "100p"


class SpurError(RuntimeError):
    pass


def rtl_constant(path, name):
    """An integer parameter of the logic, read from its source."""
    text = Path(path).read_text()
    found = re.findall(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)", text)
    if len(found) != 1:
        raise SpurError(f"{path} sets {name} {len(found)} times")
    return int(found[0])


def decoder_code(dcount, divide, gain):
    """Pump code of the logic's decoder, round(gain*N/dcount) clamped to 1..63, and the clamp."""
    if dcount <= 0:
        raise SpurError(f"dcount {dcount} gives no pump code")
    quotient = (gain * divide + dcount // 2) // dcount
    return int(min(max(quotient, 1), CODE_MAX)), not 1 <= quotient <= CODE_MAX


def tap_count(frequency_hz, cycles):
    """div2 edges that the gain counter sees in a count of the given reference cycles."""
    return int(math.floor(frequency_hz / 2 * cycles / FREF_HZ))


def subcircuits(netlist, names):
    """Lines of the named subcircuits, in netlist order."""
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
        raise SpurError(f"netlist lacks {', '.join(sorted(set(names) - found))}")
    return picked


def seeded_cells(netlist, seed):
    """Detector, pump and reference with the seed's offsets, renamed with the seed."""
    text = pump_mismatch.with_offsets(subcircuits(netlist, SEEDED), seed)
    pattern = re.compile(r"\b(" + "|".join(SEEDED) + r")\b")
    return pattern.sub(lambda match: f"{match.group(1)}_s{seed}", text)


def code_sources(code):
    """One source a code bit, code5 the most significant."""
    if not 0 <= code <= CODE_MAX:
        raise SpurError(f"pump code {code} is outside 0..{CODE_MAX}")
    return "\n".join(
        f"vcode{bit} code{bit} 0 " + ("{vdd}" if (code >> bit) & 1 else "0") for bit in range(CODE_BITS)
    )


def code_ports():
    return " ".join(f"code{bit}" for bit in reversed(range(CODE_BITS)))


def clock_pwl(edges, high, vdd):
    """PWL text of a clock with a rising edge at each time, high for the given time."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE_RISE_S, vdd), (edge + high, vdd), (edge + high + EDGE_RISE_S, 0.0)]
    times = [time for time, _ in points]
    if np.any(np.diff(times) < 0):
        raise SpurError("clock edges overlap")
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def seed_deck(header, netlist, seeds, code, vctrl):
    """Up and down currents of one pump and reference a seed, each held at the lock point's
    vctrl and code."""
    cells = "".join(seeded_cells(netlist, seed) for seed in seeds)
    copies, up, down = [], [], []
    for seed in seeds:
        copies += [
            f"xref{seed} vdd 0 en ibias{seed} amp{seed} sislok_ref_s{seed}",
            f"vamp{seed} amp{seed} 0 0.3",
            f"xcp{seed} vdd 0 up upb dn dnb {code_ports()} ibias{seed} en hold{seed} sislok_cp_s{seed}",
            f"vhold{seed} hold{seed} 0 {vctrl:.6f}",
        ]
        up += [f"let i_up_s{seed} = i(vhold{seed})", f"echo i_up_s{seed} = $&i_up_s{seed}"]
        down += [f"let i_dn_s{seed} = -i(vhold{seed})", f"echo i_dn_s{seed} = $&i_dn_s{seed}"]
    return f"""sislok spur pump currents under mismatch
{header}{cells}
.options rshunt=1e9 klu

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{code_sources(code)}
{chr(10).join(copies)}

.control
let supply = @vsupply[dc]
set supply = $&supply

* up switches on
op
{chr(10).join(up)}
destroy all

* down switches on
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
op
{chr(10).join(down)}
.endc
.end
"""


def seed_table(log, seeds):
    """Up and down current and their mismatch (%) of each seed, from the seed deck's log."""
    values = spice.measures(log, [f"i_{side}_s{seed}" for seed in seeds for side in ("up", "dn")])
    table = {}
    for seed in seeds:
        up, down = values[f"i_up_s{seed}"], values[f"i_dn_s{seed}"]
        if not (up > 0 and down > 0):
            raise SpurError(f"seed {seed}: up {up:.3e} A, down {down:.3e} A")
        table[seed] = {"i_up": up, "i_dn": down, "mismatch_pct": 200 * (up - down) / (up + down)}
    return table


def seed_currents(header, netlist, seeds, code, vctrl, folder):
    """Currents of every seed at the code and vctrl, and the CPU seconds."""
    log, cpu = spice.run(seed_deck(header, netlist, seeds, code, vctrl), folder, "seeds")
    return seed_table(log, seeds), cpu


def worst_seeds(table):
    """Seeds of the largest and of the smallest current mismatch, in that order."""
    if not table:
        raise SpurError("no seeds to choose from")
    for seed, figures in table.items():
        if not np.isfinite(figures.get("mismatch_pct", np.nan)):
            raise SpurError(f"seed {seed} has no finite mismatch")
    _, high_seed, _, low_seed = pump_mismatch.worst(table, "mismatch_pct")
    return int(high_seed), int(low_seed)


def steepest(curve):
    """Largest secant gain between adjacent points of a band's curve (Hz/V)."""
    controls = np.asarray(curve["vctrl"], dtype=float)
    frequency = np.asarray(curve["f_hz"], dtype=float)
    if controls.size < 2 or controls.shape != frequency.shape or np.any(np.diff(controls) <= 0):
        raise SpurError(f"band {curve['band']} has no curve over the window")
    return float(np.max(np.diff(frequency) / np.diff(controls)))


def lock_points(curves, centre, targets, controls):
    """Band, vctrl and gain for each target; a target outside its band takes the band's
    largest gain over the window as a bound, at the window edge nearer the target."""
    points = []
    for target in targets:
        band = ring.chosen_band(centre, target)
        curve = curves[band]
        if ring.room_pct(curve, target) >= 0:
            vctrl, kvco = ring.lock_point(curve, target)
            reached = True
        else:
            vctrl = controls[-1] if curve["f_hz"][-1] < target else controls[0]
            kvco = steepest(curve)
            reached = False
        points.append({"target_hz": target, "band": band, "vctrl": float(vctrl), "kvco": float(kvco), "reached": reached})
    return points


def band_gains(corner, folder, targets=ring.TARGETS_HZ):
    """Centre-tap frequency of every band, then the bands in use over the window, one ring run each."""
    vdd, temp = corner["vdd"], corner["temp"]
    controls = ring.window(vdd)
    table, cpu = ring.characterise(corner, Path(folder) / "centre", bands=range(ring.BANDS), controls=[controls[2]])
    centre = [table[temp][band]["f_hz"][0] for band in range(ring.BANDS)]
    in_use = sorted({ring.chosen_band(centre, target) for target in targets})
    table, spent = ring.characterise(corner, Path(folder) / "window", bands=in_use, controls=controls)
    curves = table[temp]
    return lock_points(curves, centre, targets, controls), curves, cpu + spent


def tap_gain_code(curve, controls, gain, cycles):
    """dcount between the taps V1 and V2 and the pump code the decoder sets for it at N = 16."""
    found = dict(zip(np.round(curve["vctrl"], 6), curve["f_hz"]))
    low, high = (found.get(round(controls[index], 6)) for index in (1, 3))
    if low is None or high is None:
        raise SpurError(f"band {curve['band']} was not run at both gain taps")
    dcount = tap_count(high, cycles) - tap_count(low, cycles)
    code, clamped = decoder_code(dcount, DIVIDE, gain)
    return dcount, code, clamped


def cycle_edges(count):
    return [FIRST_EDGE_S + index * PERIOD_S for index in range(count)]


def lock_deck(header, netlist, seed, code, vctrl, phases, vdd):
    """Reference and feedback at 250 MHz through the drivers into the seed's detector, pump and
    reference, the filter, the idle preset and the regulator's input on vctrl; the feedback edge
    of cycle k comes phases[k] after the reference edge. Each cycle's net charge into the filter
    is printed, and vctrl written to the raw file."""
    driver = spice.ROOT / "bench" / "sislok_driver.sp"
    edges = cycle_edges(len(phases))
    stop = edges[-1] - LEAD_S + PERIOD_S
    reference = clock_pwl(edges, PERIOD_S / 2, vdd)
    feedback = clock_pwl([edge + phase for edge, phase in zip(edges, phases)], PERIOD_S / 2, vdd)
    measures = []
    for index, edge in enumerate(edges):
        start = edge - LEAD_S
        measures += [
            f"meas tran pump{index} integ i(vsense) from={start:.6e} to={start + PERIOD_S:.6e}",
            f"meas tran preset{index} integ i(vsensevc1) from={start:.6e} to={start + PERIOD_S:.6e}",
            f"let charge{index} = pump{index} + preset{index}",
            f"echo charge{index} = $&charge{index}",
        ]
    return f"""sislok spur detector, pump and filter in lock
{header}.include {driver}
{seeded_cells(netlist, seed)}
{STEP_OPTIONS}

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vpre_en pre_en 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
{code_sources(code)}

* reference and feedback clocks
vrefsrc refsrc 0 pwl({reference})
vfbsrc fbsrc 0 pwl({feedback})
xdriveref refsrc ref vdd 0 bench_driver
xdrivefb fbsrc fb vdd 0 bench_driver

* detector, pump and bias
xref vdd 0 en ibias_cp ibias_amp sislok_ref_s{seed}
xpfd vdd 0 ref fb up upb dn dnb sislok_pfd_s{seed}
xcp vdd 0 up upb dn dnb {code_ports()} ibias_cp en vctrl sislok_cp_s{seed}

* filter and preset behind sense sources
vsense vctrl filter 0
xlf vdd 0 filter vc1 sislok_lf
xpreset vdd 0 vctrl presetvc1 pre_en sel1 sel0 sislok_preset
vsensevc1 presetvc1 vc1 0

* the regulator's attenuator is the next stage on vctrl
xreg vdd 0 vctrl ibias_amp en vring sislok_reg

* wiring between blocks
cup up 0 {{wire_cap}}
cupb upb 0 {{wire_cap}}
cdn dn 0 {{wire_cap}}
cdnb dnb 0 {{wire_cap}}
cibcp ibias_cp 0 {{wire_cap}}
cibamp ibias_amp 0 {{wire_cap}}
cvring vring 0 {{wire_cap}}

.ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}

.control
tran 1p {stop:.6e} 0 {STEP_CEILING}
{chr(10).join(measures)}
write lock.raw v(vctrl)
.endc
.end
"""


def zero_charge(first, second):
    """Phase and ripple phasor at zero net charge a cycle, on the line through two runs, each
    given as (phase, charge a cycle, phasor)."""
    (phase_first, charge_first, phasor_first), (phase_second, charge_second, phasor_second) = first, second
    if not charge_first != charge_second:
        raise SpurError("two runs with one net charge give no line through zero")
    weight = charge_second / (charge_second - charge_first)
    return (phase_second + weight * (phase_first - phase_second),
            phasor_second + weight * (phasor_first - phasor_second))


def ripple_phasor(time, value, frequency, start, stop, grid=RIPPLE_GRID_S):
    """Phasor at the frequency over whole periods from start to stop; its magnitude is the amplitude.

    The drift over the window is the line through its two ends, which a periodic wave leaves
    untouched, and is taken out before the Fourier sum. A fitted line would take in part of
    every harmonic of the pump's spikes."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time is not monotonic")
    # the last time point of a run may fall short of its stop by rounding
    slack = 1e-6 * (stop - start)
    if not (frequency > 0 and stop > start and start >= time[0] - slack and stop <= time[-1] + slack):
        raise measure.MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise measure.MeasureError(f"window holds {periods:.6f} periods, not a whole number")

    # the last of repeated time points stands, as ngspice writes at breakpoints
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]

    count = int(math.ceil((stop - start) / grid))
    points = start + (np.arange(count) + 0.5) * (stop - start) / count
    ends = np.interp([start, stop], time, value)
    samples = np.interp(points, time, value) - (ends[1] - ends[0]) * (points - start) / (stop - start)
    phase = 2 * np.pi * frequency * (points - start)
    return complex(2 * np.mean(samples * np.exp(-1j * phase)))


def spur_dbc(kvco, amplitude, fref=FREF_HZ):
    """Sideband of a sinusoidal control ripple, 20 log10(Kvco A / (2 fref))."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise SpurError(f"spur needs a positive gain, ripple and reference (kvco {kvco}, ripple {amplitude})")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def run_lock(header, netlist, seed, code, vctrl, phases, vdd, folder, name):
    """Net charge of every cycle and vctrl of one lock deck, and the CPU seconds."""
    folder = Path(folder)
    log, cpu = spice.run(lock_deck(header, netlist, seed, code, vctrl, phases, vdd), folder, name)
    values = spice.measures(log, [f"charge{index}" for index in range(len(phases))])
    raw = folder / "lock.raw"
    waves = rawfile.read(raw)
    raw.rename(folder / f"{name}.raw")
    if "v(vctrl)" not in waves:
        raise SpurError(f"{name}: vctrl is not in the raw file")
    charges = [values[f"charge{index}"] for index in range(len(phases))]
    return charges, waves["time"], waves["v(vctrl)"], cpu


def seed_in_lock(job):
    """Static phase and ripple of one seed in lock, with the CPU seconds.

    Every run holds one feedback phase for its cycles and measures the last. The first, with
    the feedback aligned, gives the net charge a cycle, and the seed's static currents the phase
    that cancels it; each later phase comes from the line through the last two runs. Charge and
    phasor are both linear in the phase near lock, so the phasor at zero charge is read off that
    line once the charge left is under RESIDUAL_LIMIT_S of current."""
    header, netlist, seed, code, vctrl, vdd, currents, folder = job
    folder = Path(folder)
    runs, cpu, phase = [], 0.0, 0.0
    for attempt in range(LOCK_RUNS):
        charges, time, wave, spent = run_lock(
            header, netlist, seed, code, vctrl, [phase] * LOCK_CYCLES, vdd, folder, f"lock{attempt}")
        cpu += spent
        start = cycle_edges(LOCK_CYCLES)[-1] - LEAD_S
        runs.append((phase, charges[-1], ripple_phasor(time, wave, FREF_HZ, start, start + PERIOD_S)))
        if attempt == 0:
            # a late feedback lengthens the up pulse, an early one the down pulse
            phase = -charges[-1] / (currents["i_up"] if charges[-1] < 0 else currents["i_dn"])
            continue
        slope = (runs[-1][1] - runs[-2][1]) / (runs[-1][0] - runs[-2][0])
        if not slope > 0:
            raise SpurError(f"seed {seed}: the net charge a cycle does not rise with the feedback phase")
        residual = runs[-1][1] / slope
        if abs(residual) <= RESIDUAL_LIMIT_S:
            break
        phase = zero_charge(runs[-2], runs[-1])[0]
    else:
        raise SpurError(f"seed {seed}: {residual * 1e12:.3f} ps of net charge left a cycle after {LOCK_RUNS} runs")
    phase, phasor = zero_charge(runs[-2], runs[-1])
    return {
        "seed": seed, "phase_s": phase, "ripple_v": abs(phasor), "residual_s": residual,
        "last_ripple_v": abs(runs[-1][2]), "slope_a": slope, "runs": len(runs), "cpu_s": cpu,
    }


def worst_in_lock(results):
    """The result of the largest ripple, whichever order the seeds come in."""
    if not results:
        raise SpurError("no seed ran in lock")
    ripples = [result["ripple_v"] for result in results]
    if not all(np.isfinite(ripples)):
        raise SpurError("a seed gave no finite ripple")
    return results[int(np.argmax(ripples))]


def side_by_side(function, jobs):
    with ProcessPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as pool:
        return list(pool.map(function, jobs))


def main():
    corner = spice.corner()
    header = spice.header()
    netlist = pump_mismatch.load_netlist(os.environ["SIGNOFF_NETLIST"])
    folder = spice.workdir("spur").resolve()
    vdd = corner["vdd"]
    gain = rtl_constant(DECODER, "GAIN")
    cycles = rtl_constant(SEQUENCER, "TAP_COUNT")

    # largest gain of the bands in use, and its code
    os.environ.setdefault("SISLOK_RING_JOBS", "1")
    points, curves, ring_cpu = band_gains(corner, folder / "ring")
    steepest_point = max(points, key=lambda point: point["kvco"])
    dcount, code, clamped = tap_gain_code(curves[steepest_point["band"]], ring.window(vdd), gain, cycles)
    vctrl = steepest_point["vctrl"]

    # seeds of extreme mismatch
    table, seed_cpu = seed_currents(header, netlist, list(pump_mismatch.SEEDS), code, vctrl, folder / "seeds")
    candidates = worst_seeds(table)

    # both seeds in lock
    jobs = [(header, netlist, seed, code, vctrl, vdd, table[seed], folder / f"lock_s{seed}") for seed in candidates]
    results = side_by_side(seed_in_lock, jobs)
    worst = worst_in_lock(results)
    spur = spur_dbc(steepest_point["kvco"], worst["ripple_v"])

    print(f"temp_c = {corner['temp']:g}")
    for point in points:
        label = f"{point['target_hz'] / 1e9:g}".replace(".", "p")
        print(f"target_reached_{label}ghz = {int(point['reached'])}")
        print(f"band_{label}ghz = {point['band']}")
        print(f"kvco_{label}ghz_ghz_v = {point['kvco'] / 1e9:.4f}")
    print(f"band = {steepest_point['band']}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"kvco_ghz_v = {steepest_point['kvco'] / 1e9:.4f}")
    print(f"dcount = {dcount}")
    print(f"code = {code}")
    print(f"code_clamped = {int(clamped)}")
    for seed, result, name in zip(candidates, results, ("high", "low")):
        print(f"seed_{name} = {seed}")
        print(f"mismatch_{name}_pct = {table[seed]['mismatch_pct']:.3f}")
        print(f"ripple_{name}_mv = {result['ripple_v'] * 1e3:.5f}")
    print(f"worst_seed = {worst['seed']}")
    print(f"i_up_ua = {table[worst['seed']]['i_up'] * 1e6:.3f}")
    print(f"i_dn_ua = {table[worst['seed']]['i_dn'] * 1e6:.3f}")
    print(f"charge_slope_ua = {worst['slope_a'] * 1e6:.3f}")
    print(f"static_phase_ps = {worst['phase_s'] * 1e12:.3f}")
    print(f"residual_phase_ps = {worst['residual_s'] * 1e12:.4f}")
    print(f"lock_runs = {worst['runs']}")
    print(f"ripple_last_run_mv = {worst['last_ripple_v'] * 1e3:.5f}")
    print(f"ripple_mv = {worst['ripple_v'] * 1e3:.5f}")
    print(f"spur_dbc = {spur:.3f}")
    print(f"cpu_ring_s = {ring_cpu:.1f}")
    print(f"cpu_seeds_s = {seed_cpu:.1f}")
    print(f"cpu_lock_s = {sum(result['cpu_s'] for result in results):.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, SpurError, KeyError, ValueError) as failure:
        print(f"spur bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
