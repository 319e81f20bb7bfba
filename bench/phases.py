"""Phase spacing and duty cycle of the eight buffered clocks at 4.0 GHz over fixed mismatch seeds."""

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import pump_mismatch, ring
from model import measure, rawfile, spice

TARGET_HZ = 4.0e9
SEEDS = pump_mismatch.SEEDS
# a seed whose operating point fails runs again with the next shunt
SHUNTS = ("1e8", "2e8", "5e7")
JOBS = max(1, int(os.environ.get("SISLOK_PHASES_JOBS", "2")))

MAX_STEP = "3p"
KICK_S = 0.1e-9
NOMINAL_S = 5.0e-9
KEEP_S = 1.5e-9
MEASURE_S = 0.5e-9
# room for a seed whose offsets slow the ring
SLOW = 1.06
CYCLES = 2

# nets and instances of the ring and the buffers, held at the start state in a seed's
# operating point; the regulator and reference find their own
HELD = re.compile(r"v\((ph\d|clk\d|divclk|dummy\d|xring\.|xbuf|xdummy)")

# buffer instances, each given a copy of the buffer cell with its own offsets in a seed
BUFFER = "sislok_buf"
BUFFERS = [f"buf{index}" for index in range(8)] + ["bufdiv"] + [f"dummy{index}" for index in range(1, 4)]


def clock_edges(time, waves, level):
    """Rising and falling crossings of the eight clocks at level, in clock order."""
    rising, falling = [], []
    for index in range(8):
        name = f"v(clk{index})"
        if name not in waves:
            raise measure.MeasureError(f"{name} is not in the waveforms")
        rising.append(measure.crossings(time, waves[name], level, "rising"))
        falling.append(measure.crossings(time, waves[name], level, "falling"))
    return rising, falling


def clock_errors(rising, falling, start, stop):
    """Spacing error (s) and duty error (fraction of a period) of each clock in each whole cycle.

    The cycles run between the rising edges of clk0 from start to stop. The period is the
    local slope of a quadratic through those edges, so that a period still settling after
    the start does not enter the errors; with a steady period it is the plain period.
    The duty of a clock in a cycle is that of its high pulse that ends in the cycle, so
    that no edge after the last clk0 edge is needed. Returns two arrays of shape
    (cycles, 8), the mean period and the relative change of the period from the first to
    the last cycle.
    """
    if len(rising) != 8 or len(falling) != 8:
        raise measure.MeasureError("eight clocks are needed")
    rising = [np.asarray(edges, dtype=float) for edges in rising]
    falling = [np.asarray(edges, dtype=float) for edges in falling]
    for index, edges in enumerate(rising + falling):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise measure.MeasureError("clock edges must be finite lists")
        if edges.size == 0:
            raise measure.MeasureError(f"clk{index % 8} has no edges")
    first = rising[0][(rising[0] >= start) & (rising[0] <= stop)]
    cycles = first.size - 1
    if cycles < CYCLES:
        raise measure.MeasureError(
            f"{cycles} whole cycles of clk0 between {start:.3e} and {stop:.3e} s, {CYCLES} needed"
        )
    if np.any(np.diff(first) <= 0):
        raise measure.MeasureError("clk0 edges are not increasing")

    fit = np.polyfit(np.arange(first.size), first, 2)
    slope = np.polyder(fit)
    periods = np.diff(first)
    spacing = np.zeros((cycles, 8))
    duty = np.zeros((cycles, 8))
    for cycle in range(cycles):
        for index in range(8):
            place = cycle + index / 8
            ideal = first[cycle] + np.polyval(fit, place) - np.polyval(fit, cycle)
            period = np.polyval(slope, place)
            rise = rising[index][np.argmin(np.abs(rising[index] - ideal))]
            # an edge more than a sixteenth of a period off belongs to another phase
            if abs(rise - ideal) >= period / 16:
                raise measure.MeasureError(f"clk{index} is out of phase order at {ideal:.4e} s")
            spacing[cycle, index] = rise - ideal

            place = cycle + (index / 8 + 0.5) % 1
            ideal = first[cycle] + np.polyval(fit, place) - np.polyval(fit, cycle)
            period = np.polyval(slope, place)
            fall = falling[index][np.argmin(np.abs(falling[index] - ideal))]
            before = rising[index][(rising[index] < fall) & (rising[index] > fall - period)]
            if abs(fall - ideal) >= period / 4 or before.size == 0:
                raise measure.MeasureError(f"clk{index} has no high pulse ending near {ideal:.4e} s")
            duty[cycle, index] = (fall - before[-1]) / period - 0.5
    drift = (periods[-1] - periods[0]) / periods.mean()
    return spacing, duty, float(periods.mean()), float(drift)


def seed_figures(rising, falling, start, stop):
    """Worst spacing error (s), worst duty error (fraction), frequency and period drift of one seed."""
    spacing, duty, period, drift = clock_errors(rising, falling, start, stop)
    return {
        "spacing_s": float(np.abs(spacing).max()),
        "duty": float(np.abs(duty).max()),
        "f_hz": 1 / period,
        "drift": drift,
    }


def worst(table, name):
    """Largest value of a figure over the seeds and the seed that gave it (the lowest on a tie)."""
    if not table:
        raise measure.MeasureError("no seeds to pick a worst from")
    seeds = sorted(table)
    values = np.array([table[seed][name] for seed in seeds], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} is not finite for every seed")
    index = int(np.argmax(values))
    return float(values[index]), seeds[index]


def spread(frequencies, nominal):
    """Lowest and highest frequency over the seeds as a change from the nominal, in percent."""
    try:
        values = np.asarray(frequencies, dtype=float)
        nominal = float(nominal)
    except (TypeError, ValueError):
        raise measure.MeasureError("seed and nominal frequencies must be numbers")
    if values.ndim != 1 or values.size == 0:
        raise measure.MeasureError("no seed frequencies to spread")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("seed frequencies must be finite and positive")
    if not np.isfinite(nominal) or nominal <= 0:
        raise measure.MeasureError(f"nominal frequency {nominal} is not finite and positive")
    return float(100 * (values.min() / nominal - 1)), float(100 * (values.max() / nominal - 1))


def lock(corner, folder):
    """Band and vctrl for 4.0 GHz, or the window edge nearest it where no band reaches it.

    The bands are compared at the centre tap alone, and the chosen band alone is swept
    over the window bottom, the centre tap and the window top.
    """
    temp = corner["temp"]
    controls = ring.window(corner["vdd"])
    table, cpu = ring.characterise(corner, Path(folder) / "bands", controls=[controls[2]])
    centre = [table[temp][band]["f_hz"][0] for band in range(ring.BANDS)]
    band = ring.chosen_band(centre, TARGET_HZ)

    picked = [controls[0], controls[2], controls[-1]]
    table, spent = ring.characterise(corner, Path(folder) / "window", bands=[band], controls=picked)
    curve = table[temp][band]
    frequency = curve["f_hz"]
    if frequency.min() <= TARGET_HZ <= frequency.max():
        vctrl, _ = ring.lock_point(curve, TARGET_HZ)
        edge = None
    elif TARGET_HZ > frequency.max():
        vctrl, edge = picked[-1], "fastest"
    else:
        vctrl, edge = picked[0], "slowest"
    return {"band": band, "vctrl": float(vctrl), "edge": edge, "cpu_s": cpu + spent}


def buffer_cell(name, copies):
    """Subcircuit of the buffer instance name, its own copy where the cells hold copies."""
    return f"{BUFFER}_{name}" if copies else BUFFER


def deck(corner, header, cells, band, vctrl, start=None, stop=NOMINAL_S, shunt=SHUNTS[0], copies=False):
    """The ring-and-buffer deck at one band and vctrl.

    With no start it is the settling run: its operating point is found with vctrl at the
    window bottom and the ring held in a short kick, and every node is saved over its
    last KEEP_S. With start, a file of initial conditions and node guesses from one point
    of the settling run's last cycle, the ring runs on from that point and the deck saves
    the clocks. With copies, each buffer instance is its own copy of the buffer cell.
    """
    vdd = corner["vdd"]
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3))
    buffers = []
    for index in range(8):
        buffers.append(f"Xbuf{index} vdd 0 ph{index} ph{(index + 4) % 8} clk{index} {buffer_cell(f'buf{index}', copies)}")
        buffers.append(f"Xload{index} clk{index} vdd 0 sislok_sampler_load")
    buffers.append(f"Xbufdiv vdd 0 ph0 ph4 divclk {buffer_cell('bufdiv', copies)}")
    buffers.append("Xdivload divclk vdd 0 divider_clock_load")
    for index in range(1, 4):
        buffers.append(f"Xdummy{index} vdd 0 ph{index} ph{index + 4} dummy{index} {buffer_cell(f'dummy{index}', copies)}")
        buffers.append(f"Xdummyload{index} dummy{index} vdd 0 divider_clock_load")
    phases = " ".join(f"ph{index}" for index in range(8))

    if start is None:
        # the operating point fails at ff and -40 C with vctrl much above the window
        # bottom, so vctrl moves to the lock point during the kick
        controls = f"""vring_en ring_en 0 pwl(0 0 {KICK_S:.3e} 0 {KICK_S + ring.EDGE_S:.3e} {vdd})
vctrl vctrl 0 pwl(0 {ring.WINDOW_LOW:.6f} {KICK_S:.3e} {vctrl:.6f})"""
        # the direct Newton start spends up to 7 s on the gate-only loads at ff before
        # gmin stepping takes over, so it is skipped
        analysis = f""".options noopiter
.tran {MAX_STEP} {stop:.4e} {stop - KEEP_S:.4e} {MAX_STEP}"""
    else:
        controls = f"vring_en ring_en 0 {vdd}\nvctrl vctrl 0 {vctrl:.6f}"
        saved = " ".join(f"v(clk{index})" for index in range(8))
        analysis = f""".include {start}
.save {saved}
.tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}"""

    return f"""sislok phases under mismatch
.include {header}
.include {cells}

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
{controls}
{bands}

{ring.REFERENCE}
Xreg vdd 0 vctrl ibias_amp bias_en vring sislok_reg
* ring current alone, for the start state
vsense vring vring_ring 0
Xring vdd 0 vring_ring ring_en band2 band1 band0 {phases} sislok_ring

{chr(10).join(buffers)}

* clock gates of the divide-by-2 and the retimer, also hung on the dummies
.subckt divider_clock_load in vdd vss
Nn vss in vss vss nmos_lvt nfin=7 l=20n
Np vdd in vdd vdd pmos_lvt nfin=7 l=20n
cwire in vss {{wire_cap}}
.ends

* With 1 Gohm a seed's operating point failed at ff. vctrl is a source here, so the
* shunt draws nothing from the loop.
.options method=trap rshunt={shunt} reltol=3e-3
{analysis}
.control
run
write phases.raw
.endc
.end
"""


def start_point(waves, vdd):
    """Index of the time point in the last whole cycle of clk0 at which the ring draws
    nearest its mean current over that cycle.

    A seed's regulator finds its operating point under the ring current of that point,
    and the current swings by about a quarter over a cycle (181.6 to 233.6 uA at ss,
    125 C), so the point is chosen where it equals the mean.
    """
    time = np.asarray(waves["time"], dtype=float)
    for name in ("v(clk0)", "i(vsense)"):
        if name not in waves:
            raise measure.MeasureError(f"{name} is not in the waveforms")
    rising = measure.crossings(time, waves["v(clk0)"], vdd / 2, "rising")
    if rising.size < 2:
        raise measure.MeasureError("no whole cycle of clk0 to take the start state from")
    inside = np.flatnonzero((time >= rising[-2]) & (time <= rising[-1]))
    if inside.size < 2:
        raise measure.MeasureError("the last cycle of clk0 holds fewer than two time points")
    current = np.asarray(waves["i(vsense)"], dtype=float)[inside]
    mean = np.trapezoid(current, time[inside]) / (time[inside[-1]] - time[inside[0]])
    return int(inside[np.argmin(np.abs(current - mean))])


def conditions(waves, index=-1):
    """Initial conditions for the ring and buffer nodes and guesses for every other circuit
    node, each at its value at the time point index."""
    lines = []
    for name, values in waves.items():
        # device-internal nodes and currents cannot be set
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.isfinite(values[index]):
            raise measure.MeasureError(f"{name} has no value at the start point")
        card = ".ic" if HELD.match(name) else ".nodeset"
        lines.append(f"{card} {name}={values[index]:.6e}")
    if not lines:
        raise measure.MeasureError("the waveforms hold no node voltage")
    return "\n".join(lines) + "\n"


def waves_figures(waves, vdd, stop, start=MEASURE_S):
    """Figures over the last CYCLES whole cycles of clk0; a run cut short, a clock at rest
    or cycles that begin before start are errors."""
    time = waves["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"run stopped at {time[-1]:.3e} s")
    rising, falling = clock_edges(time, waves, vdd / 2)
    first = rising[0]
    if first.size < CYCLES + 1 or first[-CYCLES - 1] < start:
        raise measure.MeasureError(f"fewer than {CYCLES} whole cycles after {start:.3e} s")
    return seed_figures(rising, falling, first[-CYCLES - 1], time[-1])


def run_figures(path, vdd, stop, start=MEASURE_S):
    """Figures of one run from its raw file."""
    try:
        return waves_figures(rawfile.read(path), vdd, stop, start)
    except measure.MeasureError as failure:
        raise measure.MeasureError(f"{path}: {failure}")


def nominal(corner, header, cells, folder, band, vctrl):
    """Start state for the seeds from a settled run without mismatch, the seeds' stop
    time, the run's own figures and its CPU seconds.

    The regulator settles after the vctrl step with a time constant of up to 1 ns (ss,
    125 C), and a seed that started from the window bottom would need that settling
    again. In a seed's operating point the ring and buffer nodes are held at one point of
    this run's last cycle, so the ring runs on from there, while the regulator and
    reference find their own point under the seed's offsets and the ring's mean current,
    with this run's values as guesses. Without uic the kit model's internal nodes start
    consistent with the held nodes; with uic they started at zero, which moved vring by
    30 mV and the frequency by 8% during a seed.
    """
    folder = Path(folder)
    _, cpu = spice.run(deck(corner, header, cells, band, vctrl), folder, "nominal")
    raw = folder / "phases.raw"
    waves = rawfile.read(raw)
    figures = waves_figures(waves, corner["vdd"], NOMINAL_S, NOMINAL_S - KEEP_S)
    path = folder / "initial.spice"
    path.write_text(conditions(waves, start_point(waves, corner["vdd"])))
    # every node is saved here, so the raw file is not kept
    raw.unlink()

    # on a whole picosecond, so that the deck's stop time is the one checked
    stop = np.ceil((MEASURE_S + (CYCLES + 1) * SLOW / figures["f_hz"]) / 1e-12) * 1e-12
    return {"initial": path.resolve(), "stop_s": float(stop), "figures": figures, "cpu_s": cpu}


def simulate(job):
    """Figures of one seed and the CPU seconds of its run."""
    corner, header, netlist, folder, band, vctrl, start, seed = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    copies = [buffer_cell(name, True) for name in BUFFERS]
    cells.write_text(pump_mismatch.with_copies(netlist, seed, BUFFER, copies))
    _, cpu, shunt = spice.run_shunts(
        lambda shunt: deck(corner, header, cells.resolve(), band, vctrl, start["initial"], start["stop_s"], shunt, True),
        folder, "phases", SHUNTS)
    figures = run_figures(folder / "phases.raw", corner["vdd"], start["stop_s"])
    figures["shunt"] = shunt
    return figures, cpu


def main():
    corner = spice.corner()
    spice.header()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    netlist = pump_mismatch.load_netlist(cells)
    folder = spice.workdir("phases")

    point = lock(corner, folder / "lock")
    start = nominal(corner, header, cells, folder / "nominal", point["band"], point["vctrl"])

    # one process a seed, each with its own folder and ngspice thread
    jobs = [
        (corner, header, netlist, folder / f"seed{seed}", point["band"], point["vctrl"], start, seed)
        for seed in SEEDS
    ]
    with ProcessPoolExecutor(max_workers=min(JOBS, len(jobs))) as pool:
        results = list(pool.map(simulate, jobs))
    table = {seed: figures for seed, (figures, _) in zip(SEEDS, results)}
    cpu = point["cpu_s"] + start["cpu_s"] + sum(seconds for _, seconds in results)

    spacing, spacing_seed = worst(table, "spacing_s")
    duty, duty_seed = worst(table, "duty")
    drift = max(abs(figures["drift"]) for figures in table.values())
    frequencies = [figures["f_hz"] for figures in table.values()]
    low, high = spread(frequencies, start["figures"]["f_hz"])

    # where no band reaches 4.0 GHz the rows get no figure, and the nearest point is printed apart
    suffix = "" if point["edge"] is None else f"_{point['edge']}"
    print(f"seeds = {len(table)}")
    print(f"sigma_unit_mv = {pump_mismatch.SIGMA_UNIT_V * 1e3:g}")
    print(f"lock_band = {point['band']}")
    print(f"lock_vctrl_v = {point['vctrl']:.4f}")
    print(f"target_reached = {int(point['edge'] is None)}")
    print(f"f{suffix}_mean_ghz = {np.mean(frequencies) / 1e9:.4f}")
    print(f"f{suffix}_min_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f{suffix}_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"spacing_error{suffix}_ps = {spacing * 1e12:.3f}")
    print(f"spacing_worst{suffix}_seed = {spacing_seed}")
    print(f"spacing_error{suffix}_nominal_ps = {start['figures']['spacing_s'] * 1e12:.3f}")
    print(f"duty_error{suffix}_pct = {duty * 100:.3f}")
    print(f"duty_worst{suffix}_seed = {duty_seed}")
    print(f"duty_error{suffix}_nominal_pct = {start['figures']['duty'] * 100:.3f}")
    print(f"f{suffix}_nominal_ghz = {start['figures']['f_hz'] / 1e9:.4f}")
    print(f"f_spread{suffix}_low_pct = {low:.3f}")
    print(f"f_spread{suffix}_high_pct = {high:.3f}")
    print(f"period_drift_pct = {drift * 100:.3f}")
    print(f"seeds_second_shunt = {sum(figures['shunt'] != SHUNTS[0] for figures in table.values())}")
    print(f"cpu_lock_s = {point['cpu_s'] + start['cpu_s']:.1f}")
    print(f"cpu_s = {cpu:.1f}")

    with open(folder / "seeds.csv", "w") as handle:
        handle.write("seed,f_ghz,spacing_error_ps,duty_error_pct,period_drift_pct\n")
        for seed, figures in sorted(table.items()):
            handle.write(
                f"{seed},{figures['f_hz'] / 1e9:.5f},{figures['spacing_s'] * 1e12:.4f},"
                f"{figures['duty'] * 100:.4f},{figures['drift'] * 100:.4f}\n"
            )
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, ValueError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
