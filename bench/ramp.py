"""Temperature ramp on the behavioural loop: calibration at one end, then the other end and back."""

import argparse
import dataclasses
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import model, ring
from model import loop_model, loopfit, measure, rawfile, spice

COLD = model.COLD
ROOM = model.ROOM
HOT = model.HOT
TEMPS = (COLD, ROOM, HOT)
WINDOW_POINTS = len(ring.TAPS) + 2
JOBS = int(os.environ.get("SISLOK_RAMP_JOBS", "3"))
DIVIDES = (10, 16)
SETTLE_S = 3.0e-6
RAMP_S = 50e-6

# the oscillator bounds the step to a share of its own cycle, so the ceiling only
# keeps the regulator pole and the temperature corners resolved
MAX_STEP_S = 1e-9
CYCLE_STEP = loop_model.CYCLE_STEP


def profile(start, other):
    """Temperature corners: held at start through calibration, to the other end in 50 us and back."""
    return [
        (0.0, start),
        (SETTLE_S, start),
        (SETTLE_S + RAMP_S, other),
        (SETTLE_S + 2 * RAMP_S, start),
    ]


def ramp_case(divide, temp):
    case = model.calibration_case(divide, temp, 1)
    return dataclasses.replace(case, stop=SETTLE_S + 2 * RAMP_S, max_step=MAX_STEP_S)


def div2_phase_slip(time, div2, excess, f0, level):
    """div2 rising crossings that the integrated oscillator phase does not account for.

    div2 rises where the oscillator phase passes an even cycle, so from one sampled rising
    crossing to the next the phase advances by two cycles. The crossing's lag behind the
    even phase drifts with the frequency by up to half a cycle over a run, so the count is
    taken from the jumps between neighbouring crossings, where a step that skips a half
    cycle of div2 shows as a jump of one cycle (negative: a crossing missed). The first
    crossing, where div2 leaves its initial state, matches no even phase and is left out.
    """
    edges = measure.crossings(time, div2, level)
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} div2 rising crossings, 3 needed")
    phase = f0 * edges[1:] + f0 * 1e-12 * np.interp(edges[1:], time, excess)
    jumps = np.diff(phase) / 2 - 1
    return int(-np.sum(np.round(jumps))), int(edges.size)


def lock_record(time, lock, stop):
    """Time the lock flag first rose and whether it held from then to stop.

    A record that ends before stop did not hold, because the run stops on a failure flag.
    """
    time = np.asarray(time, dtype=float)
    lock = np.asarray(lock, dtype=float) > 0.5
    if time.size < 2 or time.shape != lock.shape:
        raise measure.MeasureError("lock record is empty or of unequal length")
    if not np.any(lock):
        return None, False
    first = int(np.argmax(lock))
    held = bool(np.all(lock[first:])) and time[-1] >= stop * (1 - 1e-9)
    return float(time[first]), held


def band_changes(time, band, after):
    """Changes of the band code after a moment, each change counted once."""
    time = np.asarray(time, dtype=float)
    band = np.rint(np.asarray(band, dtype=float)).astype(int)
    if time.size < 2 or time.shape != band.shape:
        raise measure.MeasureError("band record is empty or of unequal length")
    picked = band[time >= after]
    if picked.size == 0:
        raise measure.MeasureError(f"band record ends at {time[-1]:.4g} s, before {after:.4g} s")
    return int(np.count_nonzero(np.diff(picked)))


def vctrl_range(time, vctrl, after):
    """Lowest and highest vctrl from a moment to the end of the record."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.size < 2 or time.shape != vctrl.shape or not np.all(np.isfinite(vctrl)):
        raise measure.MeasureError("vctrl record is empty, of unequal length or not finite")
    picked = vctrl[time >= after]
    if picked.size == 0:
        raise measure.MeasureError(f"vctrl record ends at {time[-1]:.4g} s, before {after:.4g} s")
    return float(picked.min()), float(picked.max())


def edge_errors(time, error, first, start, stop, period=loop_model.TREF):
    """Detector error in seconds at each reference edge from start to stop, from the error in ps."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.size < 2 or time.shape != error.shape or not np.all(np.isfinite(error)):
        raise measure.MeasureError("error record is empty, of unequal length or not finite")
    if time[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"error record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    begin = math.ceil((start - first) / period)
    edges = first + period * np.arange(begin, math.floor((stop - first) / period) + 1)
    if edges.size < 2:
        raise measure.MeasureError(f"no reference edges from {start:.4g} to {stop:.4g} s")
    return edges, np.interp(edges, time, error) * 1e-12


def peak(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no finite errors")
    return float(np.max(np.abs(errors)))


def flags_at(value):
    code = int(round(value))
    return [name for bit, name in enumerate(loop_model.FLAG_BITS) if code >> bit & 1]


def static_trace(blocks, code, edges, wave):
    """The model's static phase at each edge, from vctrl and the temperature input there."""
    time = wave["time"]
    vctrl = np.interp(edges, time, wave["v(vctrl)"])
    temp = np.interp(edges, time, wave["v(temp)"])
    return np.array([blocks.static_phase(code, v, t) for v, t in zip(vctrl, temp)])


def ramp_run(job):
    """Calibration from reset, the ramp, and its figures for one N."""
    blocks, divide, start, other, folder = job
    case = ramp_case(divide, start)
    wave, cpu = loop_model.phase_simulate(blocks, case, profile(start, other), folder, "ramp", CYCLE_STEP)
    time = wave["time"]
    stop = case.stop
    target = divide * loop_model.REFERENCE_HZ
    slip, counted = div2_phase_slip(time, wave["v(div2_v)"], wave["v(excess)"], target, loop_model.THRESHOLD * blocks.vdd)
    if slip:
        raise measure.MeasureError(f"N = {divide}: {slip} div2 edges against the oscillator phase, step too long")

    lock, held = lock_record(time, wave["v(lock_a)"], stop)
    figures = {
        "divide": divide, "cpu": cpu, "div2_edges": counted, "held": held,
        "flags": flags_at(wave["v(flags)"][-1]), "lock_time": None if lock is None else lock - case.release,
        "band": int(round(wave["v(bandcode)"][-1])), "code": int(round(wave["v(code)"][-1])),
    }
    if lock is None or lock > SETTLE_S:
        figures["held"] = False
        return figures

    figures["band_changes"] = band_changes(time, wave["v(bandcode)"], lock)
    low, high = vctrl_range(time, wave["v(vctrl)"], lock)
    figures["vctrl_range"] = (low, high)

    # the tables end at the window, so beyond it the deck runs on straight lines that
    # no bench measured, and the model cannot show that the flag holds there
    figures["window_left"] = low < blocks.controls[0] or high > blocks.controls[-1]
    figures["held"] = held and not figures["window_left"]
    figures["flag_held"] = held
    if not held:
        return figures
    first = loop_model.reference_start(blocks, divide) + loop_model.GATE_S
    edges, errors = edge_errors(time, wave["v(error)"], first, SETTLE_S, stop)
    static = static_trace(blocks, figures["code"], edges, wave)
    figures["phase_error"] = peak(errors)
    figures["tracking"] = peak(errors - static)
    figures["static"] = peak(static)
    figures["static_other"] = abs(float(static[np.argmin(np.abs(edges - (SETTLE_S + RAMP_S)))]))
    figures["error_at_start"] = float(errors[0])
    np.savetxt(
        Path(folder) / "ramp_errors.csv",
        np.column_stack([edges, errors, static]),
        delimiter=",", header="time_s,phase_error_s,static_phase_s", comments="", fmt="%.6e",
    )
    return figures


def side_by_side(jobs):
    with ProcessPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as pool:
        return list(pool.map(ramp_run, jobs))


def summary(runs, other):
    lines = []
    for run in runs:
        tag = f"n{run['divide']}"
        lines.append((f"band_{tag}", run["band"], "d"))
        lines.append((f"code_{tag}", run["code"], "d"))
        for flag in loop_model.FLAG_BITS:
            lines.append((f"{flag}_{tag}", int(flag in run["flags"]), "d"))
        lines.append((f"lock_held_{tag}", int(run["held"]), "d"))
        if "flag_held" in run:
            lines.append((f"lock_flag_held_{tag}", int(run["flag_held"]), "d"))
            lines.append((f"window_left_{tag}", int(run["window_left"]), "d"))
        if run["lock_time"] is not None:
            lines.append((f"lock_time_{tag}_us", run["lock_time"] * 1e6, ".4f"))
        if "band_changes" in run:
            lines.append((f"band_changes_{tag}", run["band_changes"], "d"))
            lines.append((f"vctrl_low_{tag}_v", run["vctrl_range"][0], ".4f"))
            lines.append((f"vctrl_high_{tag}_v", run["vctrl_range"][1], ".4f"))
        if "phase_error" in run:
            lines.append((f"phase_error_{tag}_ps", run["phase_error"] * 1e12, ".3f"))
            lines.append((f"tracking_error_{tag}_ps", run["tracking"] * 1e12, ".3f"))
            lines.append((f"static_error_{tag}_ps", run["static"] * 1e12, ".3f"))
            lines.append((f"static_error_t{other:g}_{tag}_ps", run["static_other"] * 1e12, ".3f"))
            lines.append((f"error_at_start_{tag}_ps", run["error_at_start"] * 1e12, ".3f"))
        lines.append((f"div2_edges_{tag}", run["div2_edges"], "d"))

    # the summary figures need every run, because a worst over the runs that held
    # would pass the row on the cases that worked
    lines.append(("lock_held", int(all(run["held"] for run in runs)), "d"))
    if all("band_changes" in run for run in runs):
        lines.append(("band_changes", sum(run["band_changes"] for run in runs), "d"))
    if all("phase_error" in run and run["held"] for run in runs):
        lines.append(("phase_error_ps", max(run["phase_error"] for run in runs) * 1e12, ".3f"))
        lines.append(("tracking_error_ps", max(run["tracking"] for run in runs) * 1e12, ".3f"))
        lines.append(("static_error_ps", max(run["static"] for run in runs) * 1e12, ".3f"))
        lines.append((f"static_error_t{other:g}_ps", max(run["static_other"] for run in runs) * 1e12, ".3f"))
    return lines


def band_curve(curves, temp, band):
    """A band's curve at temp, which must hold a fit through every window point."""
    curve = curves.get(temp, {}).get(band)
    if curve is None:
        raise measure.MeasureError(f"band {band} has no curve at {temp:g} C")
    frequency = np.asarray(curve["f_hz"], dtype=float)
    if frequency.size != WINDOW_POINTS or np.shape(curve["vctrl"]) != frequency.shape or "fit" not in curve:
        raise measure.MeasureError(f"band {band} has {frequency.size} points at {temp:g} C, {WINDOW_POINTS} needed")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise measure.MeasureError(f"band {band} has a frequency that is not finite and positive at {temp:g} C")
    return curve


def band_at(curve, vctrl):
    """Frequency and local gain of a band at vctrl, from its polynomial over the window."""
    offset = vctrl - curve["vmid"]
    return float(np.polyval(curve["fit"], offset)), float(np.polyval(np.polyder(curve["fit"]), offset))


def lock_drift(curves, target_hz, temps=TEMPS):
    """Frequency and gain over temperature at the lock point that calibration finds at the coldest.

    None where the target lies outside the band that the logic picks there, which has no
    lock point. The slope of ln f is that of the quadratic in temperature through the three,
    with its sign at the coldest.
    """
    temps = sorted(temps)
    if len(temps) != 3:
        raise measure.MeasureError(f"{len(temps)} temperatures, 3 needed for the slope")

    # band as the logic picks it cold, and its curves at every temperature
    centre = [band_curve(curves, temps[0], band)["f_hz"][2] for band in range(ring.BANDS)]
    band = ring.chosen_band(centre, target_hz)
    picked = [band_curve(curves, temp, band) for temp in temps]
    for temp, curve in zip(temps, picked):
        if not np.allclose(curve["vctrl"], picked[0]["vctrl"]):
            raise measure.MeasureError(f"band {band} was not measured at the same vctrl at {temp:g} C")
    if ring.room_pct(picked[0], target_hz) < 0:
        return None

    # every temperature's polynomial at the cold lock vctrl
    vctrl, _ = ring.lock_point(picked[0], target_hz)
    frequency, gain = np.array([band_at(curve, vctrl) for curve in picked]).T
    if np.any(frequency <= 0):
        raise measure.MeasureError(f"band {band} has no positive frequency at {vctrl:.4f} V")

    slope = np.polyval(np.polyder(np.polyfit(temps, np.log(frequency), 2)), temps)
    return {
        "band": band,
        "vctrl": vctrl,
        "f_hz": frequency,
        "drift_pct": ring.drift_pct(frequency[:1], frequency[-1:]),
        "slope_pct_per_c": float(np.max(np.abs(slope)) * 100),
        "slope_cold_pct_per_c": float(slope[0] * 100),
        "gain_ratio": float(gain[-1] / gain[0]),
        "kvco_per_f": gain / frequency,
    }


def target_tag(target_hz):
    return f"{target_hz / 1e9:.1f}".replace(".", "g")


def drift_summary(curves, targets=ring.TARGETS_HZ, temps=TEMPS):
    """Per-target lines of each target with a lock point, and the worst over them."""
    found = [(target, lock_drift(curves, target, temps)) for target in targets]
    locked = [figures for _, figures in found if figures is not None]
    if not locked:
        raise measure.MeasureError(
            f"no target of {', '.join(f'{target / 1e9:.1f}' for target in targets)} GHz has a lock point "
            f"in the band chosen at {min(temps):g} C"
        )

    lines = []
    for target, figures in found:
        if figures is None:
            continue
        tag = target_tag(target)
        lines.append((f"lock_band_{tag}", figures["band"], "d"))
        lines.append((f"lock_vctrl_v_{tag}", figures["vctrl"], ".4f"))
        lines.append((f"drift_lock_pct_{tag}", figures["drift_pct"], ".3f"))
        lines.append((f"drift_slope_pct_per_c_{tag}", figures["slope_pct_per_c"], ".4f"))
        lines.append((f"gain_ratio_{tag}", figures["gain_ratio"], ".4f"))
        lines.append((f"kvco_per_f_min_{tag}", figures["kvco_per_f"].min(), ".4f"))
        lines.append((f"kvco_per_f_max_{tag}", figures["kvco_per_f"].max(), ".4f"))

    ratios = [figures["gain_ratio"] for figures in locked]
    per_f = np.concatenate([figures["kvco_per_f"] for figures in locked])
    lines.append(("lock_targets", len(locked), "d"))
    lines.append(("drift_lock_pct", ring.drift_pct(
        [figures["f_hz"][0] for figures in locked], [figures["f_hz"][-1] for figures in locked]), ".3f"))
    lines.append(("drift_slope_pct_per_c", max(figures["slope_pct_per_c"] for figures in locked), ".4f"))
    lines.append(("gain_ratio_min", min(ratios), ".4f"))
    lines.append(("gain_ratio_max", max(ratios), ".4f"))
    lines.append(("kvco_per_f_min", per_f.min(), ".4f"))
    lines.append(("kvco_per_f_max", per_f.max(), ".4f"))
    return lines


def measure_blocks(corner, folder, end):
    """The ring and the other blocks at three temperatures, the 30 pump seeds at end, and the
    seed worst there at the other two.

    One seed is one chip, so the chip whose offset is worst where the ramp ends is followed
    back to where it starts and through room temperature, at a tenth of the cost of every
    seed everywhere.
    """
    folder = Path(folder)
    curves, ring_cpu = ring.characterise(corner, folder / "ring", temps=TEMPS)
    figures = {"cpu": {"ring": ring_cpu}}
    jobs = model.block_jobs(corner, folder, ends=TEMPS, seeds=False)
    jobs += [("seeds", end, folder / f"seeds_t{end:g}_{index}", group) for index, group in enumerate(model.seed_groups())]
    for (name, temp, _, _), (values, cpu) in zip(jobs, model.side_by_side(model.run_block, jobs)):
        figures.setdefault((name, temp), {}).update(values)
        figures["cpu"][name] = figures["cpu"].get(name, 0.0) + cpu

    offsets, _, _ = model.end_offsets(corner, figures, end)
    worst = max(offsets, key=lambda seed: abs(offsets[seed]))
    others = [temp for temp in TEMPS if temp != end]
    jobs = [("seeds", temp, folder / f"seeds_t{temp:g}", [0, worst]) for temp in others]
    for temp, (values, cpu) in zip(others, model.side_by_side(model.run_block, jobs)):
        figures[("seeds", temp)] = values
        figures["cpu"]["seeds"] += cpu
    return figures, curves, worst


def slope_summary(curves, blocks, targets=ring.TARGETS_HZ, temps=TEMPS):
    """The model's d ln f / dT at the coldest temperature beside the ring's, at each target's
    cold lock point, and the slope of the straight line between the ends that a model
    fitted at the ends alone would have."""
    cold, hot = min(temps), max(temps)
    lines, ratios = [], []
    for target in targets:
        figures = lock_drift(curves, target, temps)
        if figures is None:
            continue
        tag = target_tag(target)
        ring_slope = figures["slope_cold_pct_per_c"]
        model_slope = blocks.slope(figures["band"], figures["vctrl"], cold) * 100
        line_slope = float(np.log(figures["f_hz"][-1] / figures["f_hz"][0]) / (hot - cold) * 100)
        if ring_slope == 0:
            raise measure.MeasureError(f"the ring has no slope at {cold:g} C at {target / 1e9:.1f} GHz")
        ratios.append(model_slope / ring_slope)
        lines.append((f"ring_slope_cold_pct_per_c_{tag}", ring_slope, ".4f"))
        lines.append((f"model_slope_cold_pct_per_c_{tag}", model_slope, ".4f"))
        lines.append((f"model_slope_ratio_{tag}", ratios[-1], ".4f"))
        lines.append((f"line_slope_pct_per_c_{tag}", line_slope, ".4f"))
    if not ratios:
        raise measure.MeasureError("no target has a lock point for the model's slope")
    lines.append(("model_slope_ratio_min", min(ratios), ".4f"))
    lines.append(("model_slope_ratio_max", max(ratios), ".4f"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reverse", action="store_true", help="calibrate at 125 C and ramp to -40 C and back")
    args = parser.parse_args(argv)
    start, other = (HOT, COLD) if args.reverse else (COLD, HOT)

    corner = spice.corner()
    folder = spice.workdir("ramp_reverse" if args.reverse else "ramp").resolve()
    model.JOBS = JOBS
    os.environ["SISLOK_RING_JOBS"] = str(JOBS)

    figures, curves, worst = measure_blocks(corner, folder / "blocks", other)
    drift_lines = drift_summary(curves)
    blocks = model.fit_blocks(corner, figures, curves, ends=TEMPS,
                              seeds_at={temp: [worst] for temp in TEMPS if temp != other})
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(blocks), indent=1) + "\n")

    jobs = [(blocks, divide, start, other, folder / f"ramp_n{divide}") for divide in DIVIDES]
    runs = side_by_side(jobs)
    lines = summary(runs, other)

    # drift at a fixed vctrl over the window, in the bands that the logic's rule picks cold
    centre = np.array([curves[COLD][band]["f_hz"][2] for band in range(ring.BANDS)])
    in_use = sorted({ring.chosen_band(centre, target) for target in ring.TARGETS_HZ})
    cold = np.concatenate([curves[COLD][band]["f_hz"] for band in in_use])
    hot = np.concatenate([curves[HOT][band]["f_hz"] for band in in_use])
    lines.append(("drift_pct", ring.drift_pct(cold, hot), ".3f"))
    for band in range(ring.BANDS):
        drift = ring.drift_pct(curves[COLD][band]["f_hz"][2:3], curves[HOT][band]["f_hz"][2:3])
        lines.append((f"drift_b{band}_pct", drift, ".3f"))
    lines.extend(drift_lines)
    lines.extend(slope_summary(curves, blocks))

    lines.append(("window_low_v", blocks.controls[0], ".4f"))
    lines.append(("window_high_v", blocks.controls[-1], ".4f"))

    # offset and leakage at the other end against the budget's smallest pump current
    current, error = model.static_error(blocks, other, model.SMALLEST_ICP_A)
    lines.append((f"static_current_t{other:g}_na", current * 1e9, ".3f"))
    lines.append((f"static_budget_error_t{other:g}_ps", error * 1e12, ".3f"))
    lines.append(("worst_seed", worst, "d"))
    for temp in TEMPS:
        lines.append((f"pump_offset_t{temp:g}_ps", model.pump_offset(blocks, temp) * 1e12, ".4f"))

    spent = dict(figures["cpu"])
    for run in runs:
        spent[f"ramp_n{run['divide']}"] = run["cpu"]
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
        print(f"ramp bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
