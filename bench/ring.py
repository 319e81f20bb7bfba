"""Ring, regulator, band bank and phase buffers: frequency over the control window per band."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, rawfile, spice

BANDS = 8
TAPS = (0.486, 0.571, 0.629)
WINDOW_LOW = 0.30
WINDOW_HEADROOM = 0.20
COLD = -40.0
HOT = 125.0
TARGETS_HZ = (2.5e9, 3.0e9, 3.5e9, 4.0e9)
POWER_TARGET_HZ = 4.0e9

MAX_STEP = "3p"
EDGE_S = 20e-12
KICK_S = 0.2e-9
START_S = 0.6e-9
SETTLE_VCTRL_S = 0.5e-9
GROUP_S = 3.0e-9
SETTLE_CLOSE_S = 0.1e-9
SETTLE_OPEN_S = 0.4e-9
HOLD_S = 0.25e-9
HOLD_SLOW_S = 0.35e-9
SLOW_BANDS = 4
MIN_EDGES = 3

# the reference, with the pump side of its master current on a diode
REFERENCE = """* pump side of the master current
Npump_diode ibias_cp ibias_cp vdd vdd pmos_lvt nfin=16 l=80n
cibias_cp ibias_cp 0 {wire_cap}
cibias_amp ibias_amp 0 {wire_cap}
Xref vdd 0 bias_en ibias_cp ibias_amp sislok_ref"""

# under one vctrl the bands go in this order, which opens a bank switch twice
ORDER = (7, 6, 4, 5, 1, 0, 3, 2)


def window(vdd):
    """Control voltages of one sweep: window bottom, V1, Vmid, V2, window top."""
    return [WINDOW_LOW] + [tap * vdd for tap in TAPS] + [vdd - WINDOW_HEADROOM]


def hold(band):
    # the lowest bands fall to about 1.2 GHz at ss, so they are held longer
    return HOLD_SLOW_S if band < SLOW_BANDS else HOLD_S


def band_settle(previous, band):
    """Wait after a band switch, longest at ss and the window bottom, where the ring is slowest."""
    opened = ~previous & band & 7
    closed = previous & ~band & 7
    # an opening switch leaves its capacitor floating, and the ring takes about 0.4 ns to recover
    if opened:
        return SETTLE_OPEN_S
    return SETTLE_CLOSE_S * closed.bit_length()


def groups(segments):
    """Index ranges of the runs of segments that share one vctrl."""
    bounds = [0] + [index for index in range(1, len(segments)) if segments[index][1] != segments[index - 1][1]]
    return list(zip(bounds, bounds[1:] + [len(segments)]))


def schedule(segments):
    """Switch time and measured span of each held (band, vctrl) segment.

    The regulator settles with a time constant of up to 1 ns after a vctrl step (ss,
    125 C), so a step is followed by its own bands and a wait of at least GROUP_S in all.
    """
    spans = []
    at = 0.0
    for number, (first, last) in enumerate(groups(segments)):
        measured = sum(hold(band) for band, _ in segments[first:last])
        measured += sum(band_settle(segments[index - 1][0], segments[index][0]) for index in range(first + 1, last))
        wait = max(SETTLE_VCTRL_S, GROUP_S - measured)
        if number == 0:
            wait = START_S if segments[0][1] == WINDOW_LOW else START_S + wait
        for index in range(first, last):
            band = segments[index][0]
            settle = wait if index == first else band_settle(segments[index - 1][0], band)
            spans.append((at, at + settle, at + settle + hold(band)))
            at += settle + hold(band)
    return spans


def sweep_segments(points):
    """(band, vctrl) points in run order: vctrl rising, bands in ORDER under each vctrl."""
    segments = []
    for vctrl in sorted({vctrl for _, vctrl in points}):
        bands = {band for band, held in points if held == vctrl}
        segments.extend((band, vctrl) for band in ORDER if band in bands)
    return segments


def hold_pwl(values, switches, edge=EDGE_S, initial=None):
    """PWL text that holds each value from its switch time, with a short edge between."""
    points = [(0.0, values[0])]
    if initial is not None and initial != values[0]:
        points = [(0.0, initial), (KICK_S, values[0])]
    for index in range(1, len(values)):
        points.append((switches[index] - edge, values[index - 1]))
        points.append((switches[index], values[index]))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def deck(corner, segments, temp=None):
    vdd = corner["vdd"]
    spans = schedule(segments)
    switches = [switch for switch, _, _ in spans]
    stop = spans[-1][2]
    bands = [band for band, _ in segments]
    controls = [vctrl for _, vctrl in segments]

    # the operating point is found with vctrl at the window bottom, because at ff and
    # -40 C it fails at Vmid; vctrl then moves to its first value during the kick
    sources = [f"vctrl vctrl 0 pwl({hold_pwl(controls, switches, initial=WINDOW_LOW)})"]
    for bit in range(3):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        sources.append(f"vband{bit} band{bit} 0 pwl({hold_pwl(levels, switches)})")

    buffers = []
    for index in range(8):
        buffers.append(f"Xbuf{index} vdd 0 ph{index} ph{(index + 4) % 8} clk{index} sislok_buf")
        buffers.append(f"Xload{index} clk{index} vdd 0 sislok_sampler_load")
    buffers.append("Xbufdiv vdd 0 ph0 ph4 divclk sislok_buf")
    buffers.append("Xdivload divclk vdd 0 divider_clock_load")
    for index in range(1, 4):
        buffers.append(f"Xdummy{index} vdd 0 ph{index} ph{index + 4} dummy{index} sislok_buf")
        buffers.append(f"Xdummyload{index} dummy{index} vdd 0 divider_clock_load")

    override = f".temp {temp:g}\n" if temp is not None else ""
    phases = " ".join(f"ph{index}" for index in range(8))
    return f"""sislok ring over the control window
{spice.header()}{override}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
* the ring alone is held in its kick for the first 0.2 ns, so it starts at once
vring_en ring_en 0 pwl(0 0 {KICK_S:.3e} 0 {KICK_S + EDGE_S:.3e} {vdd})
{chr(10).join(sources)}

{REFERENCE}

* regulator and ring on their own supply branch, so that their current is read alone
vsense_supply vdd vdd_ring 0
Xreg vdd_ring 0 vctrl ibias_amp bias_en vring sislok_reg
vsense vring vring_ring 0
Xring vdd_ring 0 vring_ring ring_en band2 band1 band0 {phases} sislok_ring

{chr(10).join(buffers)}

* clock gates of the divide-by-2 and the retimer, also hung on the dummies
* with wire alone on an output, steps above 2 ps stall there with "timestep too small"
.subckt divider_clock_load in vdd vss
* clock nmos gates of sislok_div2 and sislok_div58
Nn vss in vss vss nmos_lvt nfin=7 l=20n
* clock pmos gates of sislok_div2 and sislok_div58
Np vdd in vdd vdd pmos_lvt nfin=7 l=20n
cwire in vss {{wire_cap}}
.ends

* reltol of 3e-3 moves no frequency by more than 0.03% against 1e-3 and saves a tenth of the CPU
* With 1 Gohm the operating point failed at tt, -40 C and ff, 25 C. vctrl is a source
* here, so the 100 Mohm shunt draws nothing from the loop, but it moves the regulator's
* weak-inversion branches: the least room at ss, 125 C read 10.7% with 1 Gohm and 7.6%.
.options method=trap rshunt=1e8 reltol=3e-3
.save {" ".join(f"v(clk{index})" for index in range(8))} v(vring) i(vsense) i(vsense_supply)
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
write ring.raw
.endc
.end
"""


def merged_edges(time, waves, level, start, stop, direction):
    """Edges of all eight clocks in one direction between start and stop, in time order.

    The rising edge of clk k falls k eighths of a period after that of clk0, so the
    merged edges must come in the order of their clocks, one eighth of a period apart.
    """
    edges, clocks = [], []
    for index in range(8):
        name = f"v(clk{index})"
        if name not in waves:
            raise measure.MeasureError(f"{name} is not in the waveforms")
        found = measure.crossings(time, waves[name], level, direction)
        found = found[(found >= start) & (found <= stop)]
        edges.append(found)
        clocks.append(np.full(found.size, index))
    edges = np.concatenate(edges)
    clocks = np.concatenate(clocks)
    order = np.argsort(edges, kind="stable")
    edges, clocks = edges[order], clocks[order]
    if edges.size < MIN_EDGES:
        raise measure.MeasureError(
            f"{edges.size} {direction} clock edges between {start:.3e} and {stop:.3e} s, {MIN_EDGES} needed"
        )
    if np.any(np.diff(clocks) % 8 != 1):
        raise measure.MeasureError(
            f"{direction} clock edges between {start:.3e} and {stop:.3e} s are out of phase order"
        )
    return edges


def period(time, waves, level, start, stop):
    """Period from the merged rising and falling edges of the eight clocks.

    One line through both edge trains, with its own offset for each direction, so that
    a duty error of the clocks does not enter the period.
    """
    rows, times = [], []
    for column, direction in enumerate(("rising", "falling")):
        edges = merged_edges(time, waves, level, start, stop, direction)
        for count, edge in enumerate(edges):
            row = [0.0, 0.0, count / 8]
            row[column] = 1.0
            rows.append(row)
            times.append(edge)
    solution = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)[0]
    if not solution[2] > 0:
        raise measure.MeasureError(f"no clock period between {start:.3e} and {stop:.3e} s")
    return float(solution[2])


def settled(segments, frequency, vring):
    """Frequencies moved along each band's own f(vring) to the vring at the end of their vctrl step.

    The ring current hardly changes with the band, so vring follows the same path under
    every band of a step, and what is left of its settling at the end of the step is the
    error of the whole step. Bands held at one vctrl alone take the mean slope of the others.
    """
    frequency = np.asarray(frequency, dtype=float)
    vring = np.asarray(vring, dtype=float)
    if frequency.shape != (len(segments),) or vring.shape != frequency.shape:
        raise measure.MeasureError("one frequency and one vring are needed for every segment")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(vring))) or np.any(frequency <= 0):
        raise measure.MeasureError("settling needs finite, positive frequencies and a finite vring")

    # slope of ln f on vring of each band at each of its points
    slopes = np.full(frequency.size, np.nan)
    for band in {band for band, _ in segments}:
        picked = [index for index, (held, _) in enumerate(segments) if held == band]
        if len(picked) < 2:
            continue
        picked.sort(key=lambda index: segments[index][1])
        if np.any(np.diff(vring[picked]) <= 0):
            raise measure.MeasureError(f"band {band} does not see vring rise with vctrl")
        slopes[picked] = np.gradient(np.log(frequency[picked]), vring[picked])
    if np.all(np.isnan(slopes)):
        return frequency.copy()

    moved = frequency.copy()
    for first, last in groups(segments):
        local = slopes[first:last]
        fallback = np.nanmean(local) if np.any(np.isfinite(local)) else np.nanmean(slopes)
        for index in range(first, last):
            slope = slopes[index] if np.isfinite(slopes[index]) else fallback
            moved[index] *= np.exp(slope * (vring[last - 1] - vring[index]))
    return moved


def simulate(corner, folder, name, segments, temp=None):
    """Clock frequency, ring current and ring-and-regulator supply current in each held
    (band, vctrl) segment, and the CPU seconds of the run."""
    folder = Path(folder) / name
    _, cpu = spice.run(deck(corner, segments, temp), folder, name)
    raw = folder / "ring.raw"
    waves = rawfile.read(raw)
    raw.rename(folder / f"{name}.raw")
    time = waves["time"]
    spans = schedule(segments)
    if time[-1] < spans[-1][2] * (1 - 1e-6):
        raise measure.MeasureError(f"{name}: run stopped at {time[-1]:.3e} s")
    frequencies, vring, ring, supply = [], [], [], []
    for _, start, stop in spans:
        frequencies.append(1 / period(time, waves, corner["vdd"] / 2, start, stop))
        inside = (time >= start) & (time <= stop)
        span = time[inside][-1] - time[inside][0]
        vring.append(np.trapezoid(waves["v(vring)"][inside], time[inside]) / span)
        ring.append(np.trapezoid(waves["i(vsense)"][inside], time[inside]) / span)
        supply.append(np.trapezoid(waves["i(vsense_supply)"][inside], time[inside]) / span)

    # the supply current is read at the end of each vctrl step, where the decoupling has
    # stopped charging; the ring draws about the same current in every band
    supply = [supply[last - 1] for first, last in groups(segments) for _ in range(first, last)]
    return settled(segments, frequencies, vring), np.array(ring), np.array(supply), cpu


def _simulate_job(job):
    return simulate(*job)


def simulate_all(corner, folder, jobs):
    """Independent runs side by side, one ngspice thread each; results in the order given."""
    work = [(corner, folder, *job) for job in jobs]
    count = max(1, min(int(os.environ.get("SISLOK_RING_JOBS", "4")), len(work)))
    if count == 1:
        return [_simulate_job(job) for job in work]
    with ProcessPoolExecutor(max_workers=count) as pool:
        return list(pool.map(_simulate_job, work))


def gain_figures(band, controls, frequency, current, cpu, supply=None):
    """Gain, curvature and fit of one band from its points, lowest vctrl first."""
    controls = np.asarray(controls, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=float)
    curve = {
        "band": band,
        "vctrl": controls,
        "f_hz": frequency,
        "i_ring_a": current,
        "i_supply_a": np.asarray(current if supply is None else supply, dtype=float),
        "vmid": controls[len(controls) // 2],
        "cpu_s": cpu,
    }
    if len(controls) < 2:
        return curve

    # Kvco between the taps V1 and V2, or between the ends of a shorter sweep
    low, high = (1, 3) if len(controls) == 5 else (0, len(controls) - 1)
    kvco = (frequency[high] - frequency[low]) / (controls[high] - controls[low])

    # the points fix a polynomial whose slope at Vmid stands for the local gain
    fit = np.polyfit(controls - curve["vmid"], frequency, len(controls) - 1)
    local = np.polyval(np.polyder(fit), 0.0)
    curve.update(kvco=kvco, local_kvco=local, curvature_pct=(local / kvco - 1) * 100, fit=fit)
    return curve


def characterise_points(corner, folder, temps, points):
    """f of the given (band, vctrl) points at each temperature, one run a temperature, side by side.

    Returns {temp: {band: curve}} and the CPU seconds of all runs.
    """
    segments = sweep_segments(points)
    jobs = [(f"t{temp:g}", segments, temp) for temp in temps]
    results = simulate_all(corner, folder, jobs)
    table, cpu = {}, 0.0
    for temp, (frequency, ring, supply, spent) in zip(temps, results):
        cpu += spent
        curves = {}
        for band in sorted({band for band, _ in segments}):
            picked = sorted(
                (index for index, (held, _) in enumerate(segments) if held == band),
                key=lambda index: segments[index][1],
            )
            curves[band] = gain_figures(
                band, [segments[index][1] for index in picked], frequency[picked],
                ring[picked], spent, supply[picked],
            )
        table[temp] = curves
    return table, cpu


def characterise(corner, folder, temps=None, bands=range(BANDS), controls=None):
    """f(vctrl) of the given bands at each temperature (the corner's by default).

    Returns {temp: {band: curve}} and the CPU seconds of all runs.
    """
    temps = [corner["temp"]] if temps is None else list(temps)
    controls = window(corner["vdd"]) if controls is None else list(controls)
    points = [(band, vctrl) for vctrl in controls for band in bands]
    if not points:
        raise measure.MeasureError("no bands or no control voltages to characterise")
    return characterise_points(corner, folder, temps, points)


def chosen_band(centre_hz, target_hz):
    """Band whose frequency at the centre tap is nearest the target."""
    centre_hz = np.asarray(centre_hz, dtype=float)
    if centre_hz.ndim != 1 or centre_hz.size < 2 or not np.all(np.isfinite(centre_hz)):
        raise measure.MeasureError("centre-tap frequencies must be a finite list of bands")
    return int(np.argmin(np.abs(centre_hz - target_hz)))


def lock_point(curve, target_hz):
    """vctrl that gives target_hz on the band's fit, and the local gain there (Hz/V)."""
    frequency, controls = np.asarray(curve["f_hz"]), np.asarray(curve["vctrl"])
    if "fit" not in curve:
        raise measure.MeasureError(f"band {curve['band']} has no fit over the window")
    if not frequency.min() <= target_hz <= frequency.max():
        raise measure.MeasureError(
            f"{target_hz / 1e9:.3f} GHz is outside band {curve['band']}, "
            f"{frequency.min() / 1e9:.3f} to {frequency.max() / 1e9:.3f} GHz"
        )
    shifted = np.array(curve["fit"], dtype=float)
    shifted[-1] -= target_hz
    offset = curve["vmid"]
    inside = [
        root.real for root in np.roots(shifted)
        if abs(root.imag) < 1e-9 and controls[0] <= root.real + offset <= controls[-1]
    ]
    if len(inside) != 1:
        raise measure.MeasureError(f"band {curve['band']} has {len(inside)} solutions for the target")
    return inside[0] + offset, float(np.polyval(np.polyder(curve["fit"]), inside[0]))


def room_pct(curve, target_hz):
    """Room of the target to the nearer window edge of the band, as a share of the target (%).

    Negative when the target lies outside the band, by how far it lies outside.
    """
    frequency = np.asarray(curve["f_hz"], dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or target_hz <= 0:
        raise measure.MeasureError(f"band {curve['band']} has no usable curve")
    bottom, top = frequency[0], frequency[-1]
    return float(min(top - target_hz, target_hz - bottom) / target_hz * 100)


def step_pct(centre_hz):
    """Largest step between adjacent bands at the centre tap (%)."""
    centre_hz = np.asarray(centre_hz, dtype=float)
    if centre_hz.ndim != 1 or centre_hz.size < 2 or not np.all(np.isfinite(centre_hz)):
        raise measure.MeasureError("centre-tap frequencies must be a finite list of bands")
    steps = centre_hz[1:] / centre_hz[:-1] - 1
    if np.any(steps <= 0):
        raise measure.MeasureError("bands are not in rising order at the centre tap")
    return float(steps.max() * 100)


def drift_pct(cold_hz, hot_hz):
    """Worst relative change from cold to hot over matching points (%), with its sign."""
    cold_hz = np.asarray(cold_hz, dtype=float)
    hot_hz = np.asarray(hot_hz, dtype=float)
    if cold_hz.shape != hot_hz.shape or cold_hz.size == 0:
        raise measure.MeasureError("cold and hot points do not match")
    if not (np.all(np.isfinite(cold_hz)) and np.all(np.isfinite(hot_hz))) or np.any(cold_hz <= 0):
        raise measure.MeasureError("drift needs finite, positive frequencies")
    change = (hot_hz - cold_hz) / cold_hz * 100
    return float(change[np.argmax(np.abs(change))])


def tuning_pct(curve):
    """Tuning over the window as a share of the centre-tap frequency (%)."""
    frequency = np.asarray(curve["f_hz"], dtype=float)
    if frequency.size < 3 or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError(f"band {curve['band']} has no usable curve")
    return float((frequency[-1] - frequency[0]) / frequency[len(frequency) // 2] * 100)


def choose_band(corner, folder, target_hz):
    """Band and vctrl that give target_hz, with the local gain there (Hz/V)."""
    table, cpu = characterise(corner, folder)
    curves = table[corner["temp"]]
    band = chosen_band([curves[band]["f_hz"][2] for band in range(BANDS)], target_hz)
    curve = curves[band]
    vctrl, kvco = lock_point(curve, target_hz)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "cpu_s": cpu, "curve": curve}


def main():
    corner = spice.corner()
    folder = spice.workdir("ring")
    temp = corner["temp"]
    vdd = corner["vdd"]
    controls = window(vdd)

    # every band over the window at the run's temperature
    table, cpu = characterise(corner, folder / "sweep")
    curves = [table[temp][band] for band in range(BANDS)]
    centre = np.array([curve["f_hz"][2] for curve in curves])

    # the drift from -40 to 125 C is the ramp bench's, which measures both ends anyway
    lows = [curve["f_hz"].min() for curve in curves]
    highs = [curve["f_hz"].max() for curve in curves]
    overlaps = [(highs[band] - lows[band + 1]) / lows[band + 1] * 100 for band in range(BANDS - 1)]

    # a target outside its chosen band has no lock point, so its room is printed negative
    # (by how far it lies outside) and it gives no gain
    rooms, gains = [], []
    for target in TARGETS_HZ:
        curve = curves[chosen_band(centre, target)]
        rooms.append(room_pct(curve, target))
        if rooms[-1] >= 0:
            gains.append(lock_point(curve, target)[1])
    if not gains:
        raise measure.MeasureError("no target has a lock point in its chosen band")

    # power at the 4.0 GHz lock point, or at the nearer window edge where there is none
    power_curve = curves[chosen_band(centre, POWER_TARGET_HZ)]
    if room_pct(power_curve, POWER_TARGET_HZ) >= 0:
        power_vctrl = lock_point(power_curve, POWER_TARGET_HZ)[0]
    elif power_curve["f_hz"][-1] < POWER_TARGET_HZ:
        power_vctrl = controls[-1]
    else:
        power_vctrl = controls[0]
    supply = float(np.interp(power_vctrl, power_curve["vctrl"], power_curve["i_supply_a"]))

    print(f"f_low_ghz = {lows[0] / 1e9:.4f}")
    print(f"f_high_ghz = {highs[-1] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.3f}")
    for band, curve in enumerate(curves):
        print(f"f_min_b{band}_ghz = {lows[band] / 1e9:.4f}")
        print(f"f_max_b{band}_ghz = {highs[band] / 1e9:.4f}")
        print(f"kvco_b{band}_ghz_per_v = {curve['kvco'] / 1e9:.4f}")
        print(f"curvature_b{band}_pct = {curve['curvature_pct']:.3f}")
    print(f"room_pct = {min(rooms):.3f}")
    print(f"step_pct = {step_pct(centre):.3f}")
    print(f"tuning_pct = {min(tuning_pct(curve) for curve in curves):.3f}")
    print(f"lock_targets = {len(gains)}")
    print(f"kvco_lock_min_ghz_per_v = {min(gains) / 1e9:.4f}")
    print(f"kvco_lock_max_ghz_per_v = {max(gains) / 1e9:.4f}")
    print(f"ring_power_mw = {supply * vdd * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")

    with open(folder / "f_vctrl.csv", "w") as handle:
        handle.write("temp_c,band,vctrl_v,f_ghz,i_ring_ua,i_supply_ua\n")
        for end in sorted(table):
            for band, curve in sorted(table[end].items()):
                for vctrl, frequency, current, drawn in zip(
                    curve["vctrl"], curve["f_hz"], curve["i_ring_a"], curve["i_supply_a"]
                ):
                    handle.write(
                        f"{end:g},{band},{vctrl:.4f},{frequency / 1e9:.5f},"
                        f"{current * 1e6:.2f},{drawn * 1e6:.2f}\n"
                    )


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
