"""Closed loop at one corner, from the model's calibration, with a 50 ps reference phase step.

The loop starts from the band, pump code and preset (vctrl, vc1) that the model's
calibration with the real logic chose at N = 16 and the corner's temperature. The whole
loop on transistors runs longer than 30 minutes a corner (full_cpu_s of the loop_full
bench), so by default two runs stand in for it: a settling run with a behavioural
oscillator and divider on the transistor regulator's output, fitted to the model's ring
tables at this corner, the detector, pump, filter, preset, reference and regulator on
transistors, and ten reference cycles of the whole loop on transistors, started in lock.
The model's own response to the same step at the same band and code gives the step
agreement. With --full the whole loop runs on transistors for 300 ns. With --release it
runs from the preset's centre tap with the pump disabled, and the preset is released and
the pump enabled at one reference edge, as the sequencer does after the gain counts.

Where the calibration ends without a lock (search_fail where the ring cannot reach
4.0 GHz), the loop has nothing to start from, so the bench prints locked = 0 with the
calibration's flags and exits 0.
"""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import model as model_bench
from bench import ring
from model import loop_model, loopfit, measure, rawfile, spice

TARGET_HZ = 4.0e9
REFERENCE_HZ = 250e6
TREF = 1 / REFERENCE_HZ
DIVIDE = 16
NSEL = (1, 1)
STEP_S = 50e-12
STOP_S = 300e-9
RELEASE_S = 20e-9
RELEASE_STOP_S = 620e-9
# the release deck takes about 3100 s of CPU alone, more beside other runs, and must end
# inside the bench's own 150 minutes
RELEASE_TIMEOUT_S = 8400
LOCK_ERROR_S = 30e-12
STEP_AT_CYCLE = 10
SETTLE_CYCLES = 20
CHECK_CYCLES = 10
CYCLES_TAIL_S = 0.1e-9
FILTER_R = 5e3
FILTER_C1 = 19e-12
FILTER_C2 = 0.5e-12
TRIM_S = 6e-9
TRIM_FROM_S = 3e-9
TRIM_TOLERANCE = 1e-3
TRIMS = 4
DIVIDER_PHASE = 1e-9
TRANSISTOR_STEPS = ("3p", "2p")
# With the second regulator the whole deck's operating point failed at ss with 1 GOhm, and
# at one trim of ss with 300 but not with 200 or 400 Mohm; 300 Mohm adds about 1.4 nA onto
# vctrl and vc1.
SHUNTS = ("3e8", "2e8", "4e8")
BEHAVIOURAL_STEP = "2p"
COARSE_STEP = "20p"
EDGE_BEFORE_S = 0.1e-9
EDGE_AFTER_S = 0.2e-9
# no pump charge moves at a falling reference edge, but the reference driver stops the
# run there with "timestep too small" at 5 ps (ff) and at the coarse step (tt), so that
# edge keeps the fine step over a shorter span
FALL_AFTER_S = 0.1e-9
MAP_STEP_V = 1e-3
OSCILLATOR = spice.ROOT / "model" / "behavioural" / "sislok_vcodiv.va"
PACER = """`include "disciplines.vams"

// the fine step around each rising and falling reference edge, the coarse one elsewhere
module sislok_pacer(node);
    inout node;
    electrical node;
    parameter real first = 0.0;
    parameter real period = 4e-9 from (0:inf);
    parameter real before = 0.1e-9 from [0:inf);
    parameter real after = 0.2e-9 from [0:inf);
    parameter real fall_after = 0.1e-9 from [0:inf);
    parameter real fine = 2e-12 from (0:inf);
    parameter real coarse = 20e-12 from (0:inf);

    real position;

    analog begin
        I(node) <+ 1e-6 * V(node);
        position = $abstime - first + before;
        position = position - period * floor(position / period);
        if (position < before + after || (position >= period / 2 && position < period / 2 + before + fall_after))
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
"""
JOBS = int(os.environ.get("SISLOK_LOOP_JOBS", "2"))


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def reference_pwl(edges, vdd, rise=20e-12):
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - rise / 2:.6e} 0")
        points.append(f"{edge + rise / 2:.6e} {vdd}")
        points.append(f"{edge + TREF / 2 - rise / 2:.6e} {vdd}")
        points.append(f"{edge + TREF / 2 + rise / 2:.6e} 0")
    return " ".join(points)


def reference_source(edges, vdd):
    if edges is None:
        return "vref_source ref_source 0 0"
    return f"vref_source ref_source 0 pwl({reference_pwl(edges, vdd)})"


def control_sources(corner, band, code, pump_on, release=None):
    """The logic's outputs as sources; with release, pre_en falls and cp_en rises then."""
    vdd = corner["vdd"]
    level = lambda bit: f"{vdd if bit else 0}"
    names = ["band2", "band1", "band0"]
    values = bits(band, 3)
    names += [f"code{index}" for index in range(5, -1, -1)]
    values += bits(code, 6)
    names += ["nsel1", "nsel0", "pre_en", "sel1", "sel0", "cp_en", "en"]
    values += [NSEL[0], NSEL[1], 0, 0, 0, int(pump_on), 1]
    sources = [f"v{name} {name} 0 {level(value)}" for name, value in zip(names, values)]
    if release is not None:
        edge = f"{release:.6e} {{}} {release + 50e-12:.6e} {{}}"
        sources = [line for line in sources if not line.startswith(("vpre_en ", "vcp_en "))]
        sources.append(f"vpre_en pre_en 0 pwl(0 {vdd} {edge.format(vdd, 0)})")
        sources.append(f"vcp_en cp_en 0 pwl(0 0 {edge.format(0, vdd)})")
    return "\n".join(sources)


def preamble(corner, ref_edges, band, code, pump_on, release=None):
    vdd = corner["vdd"]
    return f"""{spice.header()}
.include {spice.ROOT}/bench/sislok_driver.sp

* supply of the IP alone, so its current is the IP's power
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through a real driver
{reference_source(ref_edges, vdd)}
Xdriver ref_source ref_in vbench 0 bench_driver

{control_sources(corner, band, code, pump_on, release)}
"""


def transistor_deck(corner, band, code, vctrl, vc1, stop, pump_on, ref_edges, step, shunt, release=None):
    """The whole loop on transistors.

    The bias and regulator start from their operating point with en high, and the
    ring starts from a snapshot of one oscillating state given as initial conditions.
    With release, the preset holds the filter from the operating point instead, with
    the pump disabled, until release.
    """
    vdd = corner["vdd"]
    loads = "\n".join(f"Xload{index} clk{index} vdd 0 sislok_sampler_load" for index in range(8))
    clocks = " ".join(f"clk{index}" for index in range(8))
    ring_state = " ".join(
        f"v(xdut.ph{index})={0.7 * vdd if index < 4 else 0:.3f}" for index in range(8)
    )
    return f"""sislok closed loop on transistors
{preamble(corner, ref_edges, band, code, pump_on, release)}
Xdut vdd 0 ref_in {clocks} div_out div2 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 nsel1 nsel0 pre_en sel1 sel0 cp_en en sislok_top
{loads}
cdiv_out div_out 0 {{wire_cap}}

{"" if release is not None else f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.vc1)={vc1:.6f}"}
.ic {ring_state}
* a shunt on every node lets the dynamic divider nodes find an operating point
.options method=trap rshunt={shunt}
.save v(ref_in) v(div_out) v(clk0) v(xdut.vctrl) v(xdut.vc1) v(xdut.vring) i(vsupply)
.tran {step} {stop:.6e} 0 {step}
.control
run
write loop.raw
.endc
.end
"""


def loop_blocks():
    return """Xpfd vdd 0 ref_in div_out up upb dn dnb sislok_pfd
Xcp vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias_cp cp_en vctrl sislok_cp
Xlf vdd 0 vctrl vc1 sislok_lf
Xpreset vdd 0 vctrl vc1 pre_en sel1 sel0 sislok_preset
Xref vdd 0 en ibias_cp ibias_amp sislok_ref
Xreg vdd 0 vctrl ibias_amp en vring sislok_reg"""


def regulator_deck(corner, band, code, ring_current):
    """vring against vctrl held by a source, with the settling run's blocks around the regulator."""
    low = ring.WINDOW_LOW - 0.02
    high = corner["vdd"] - ring.WINDOW_HEADROOM + 0.02
    return f"""sislok regulator map from vctrl to vring
{preamble(corner, None, band, code, True)}
{loop_blocks()}
iring vring 0 {ring_current:.6e}
vcontrol vctrl 0 {low:.4f}

.options rshunt=1e9
.dc vcontrol {low:.4f} {high:.4f} {MAP_STEP_V:g}
.control
run
write loop.raw v(vctrl) v(vring)
.endc
.end
"""


def behavioural_deck(corner, law, code, vctrl, vc1, stop, ref_edges, coarse=COARSE_STEP):
    """Detector, pump, filter, preset, reference and regulator on transistors, with a
    behavioural oscillator and divider on the regulator's output.

    The step is held to BEHAVIOURAL_STEP from EDGE_BEFORE_S before to EDGE_AFTER_S after
    each rising edge of the reference's grid and to FALL_AFTER_S after each falling edge,
    and to coarse between.
    """
    vdd = corner["vdd"]
    coefficients = " ".join(f"c{index}={value:.9e}" for index, value in enumerate(law["fit"][::-1]))
    return f"""sislok settling run with behavioural oscillator and divider
{preamble(corner, ref_edges, 0, code, True)}
{loop_blocks()}

Noscillator vring div_out excess oscillator_band
.model oscillator_band sislok_vcodiv {coefficients}
+ vcenter={law['vcenter']:.6f} f0={TARGET_HZ:.9e} ndiv={DIVIDE} vdd={vdd} delay={DIVIDER_PHASE}
+ lag={law['lag']:.6e} load={law['load']:.6e}

Npacer pace pacer_steps
.model pacer_steps sislok_pacer first={ref_edges[0]:.6e} period={TREF:.6e}
+ before={EDGE_BEFORE_S:.6e} after={EDGE_AFTER_S:.6e} fall_after={FALL_AFTER_S:.6e}
+ fine={BEHAVIOURAL_STEP} coarse={coarse}

.ic v(vctrl)={vctrl:.6f} v(vc1)={vc1:.6f} v(excess)=0
.options method=trap rshunt=1e9
.save v(ref_in) v(div_out) v(vctrl) v(vc1) v(vring) i(vsupply)
.tran {BEHAVIOURAL_STEP} {stop:.6e} 0 {coarse}
.control
run
write loop.raw
.endc
.end
"""


def simulate(deck, folder, name, osdi=(), timeout=3600):
    _, cpu = spice.run(deck, folder, name, timeout=timeout, osdi=osdi)
    raw = folder / f"{name}.raw"
    (folder / "loop.raw").rename(raw)
    return rawfile.read(raw), cpu


def simulate_transistors(make_deck, folder, name, shunts=SHUNTS, steps=TRANSISTOR_STEPS, timeout=3600):
    """A whole-deck run at the first of steps, and again at the next if its time step collapses.

    The whole deck has stopped with "timestep too small" at 4 and 5 ps on a regenerative
    edge, so a run at 3 ps that stops is repeated at 2 ps. A run whose operating point
    fails is repeated with the next of shunts. Returns the waves, the CPU seconds of every
    try, the step and the shunt that ran.
    """
    start = spice.cpu_seconds()
    for shunt in shunts:
        for step in steps:
            try:
                waves, _ = simulate(make_deck(step, shunt), folder, name, timeout=timeout)
            except spice.SpiceError:
                log = Path(folder) / f"{name}.log"
                text = log.read_text(errors="replace").lower() if log.is_file() else ""
                if "operating point could not be simulated" in text:
                    log.rename(Path(folder) / f"{name}_{shunt}.log")
                    break
                if "timestep too small" not in text or step == steps[-1]:
                    raise
                log.rename(Path(folder) / f"{name}_{step}.log")
                continue
            return waves, spice.cpu_seconds() - start, step, shunt
    raise spice.SpiceError(f"{name}: no operating point with a shunt of {', '.join(shunts)} ohm")


def onward(options, chosen):
    """The options from the one that a corner's last whole-deck run took.

    Every whole-deck run of a corner has the same devices, so a later run starts from
    the shunt and the step that the last one ran with. A failed operating point costs
    half a minute at ss, and the trims and the cycles must share one step for the
    trimmed frequency to hold in the cycles.
    """
    return options[options.index(chosen):]


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rising")


def calibration_start(corner, folder):
    """Model blocks and the calibration with the real logic at N = 16 and the corner's temperature."""
    blocks, calibration = model_bench.calibrate(corner, folder, DIVIDE, corner["temp"])
    return blocks, calibration


def trim(corner, folder, band, vctrl, kvco):
    """Trim vctrl for the target on the whole deck with the pump at code 0.

    The detector holds dn high with no reference, and a disabled pump's ties
    would pull vctrl through the dn switch, so the pump stays enabled at code 0.
    From the third trim on, the gain is taken from the last two.
    """
    tried = []
    spent = 0.0
    shunts, steps = SHUNTS, TRANSISTOR_STEPS
    for attempt in range(TRIMS):
        waves, cpu, step, shunt = simulate_transistors(
            lambda step, shunt: transistor_deck(corner, band, 0, vctrl, vctrl, TRIM_S, True, None, step, shunt),
            folder, f"trim{attempt}", shunts, steps,
        )
        spent += cpu
        shunts, steps = onward(SHUNTS, shunt), onward(TRANSISTOR_STEPS, step)
        frequency = measure.frequency(
            waves["time"], waves["v(clk0)"], corner["vdd"] / 2, TRIM_FROM_S, TRIM_S
        )
        tried.append((vctrl, frequency))
        if abs(frequency / TARGET_HZ - 1) < TRIM_TOLERANCE:
            return {
                "vctrl": vctrl,
                "frequency": frequency,
                "fb_edges": edges(waves, "v(div_out)", corner["vdd"]),
                "vring": float(np.mean(waves["v(xdut.vring)"][waves["time"] >= TRIM_FROM_S])),
                "trims": attempt + 1,
                "step": step,
                "shunt": shunt,
                "cpu_s": spent,
            }
        if len(tried) > 1:
            (v_a, f_a), (v_b, f_b) = tried[-2:]
            if f_b != f_a and v_b != v_a:
                kvco = (f_b - f_a) / (v_b - v_a)
        vctrl += (TARGET_HZ - frequency) / kvco
    raise measure.MeasureError(
        f"trim missed {TARGET_HZ / 1e9} GHz after {TRIMS} runs: {frequency / 1e9:.4f} GHz"
    )


def aligned_reference(fb_edges, count, step_index):
    """Reference edges on the free-running feedback edges, then every TREF.

    The edges of the divider's first cycles are irregular while its state settles,
    and a feedback edge with no reference edge would hold the pump on, so the
    reference follows them too. From step_index on it is 50 ps earlier.
    """
    early = fb_edges[fb_edges > 0.1e-9]
    later = early[-1] + TREF * np.arange(1, max(count - early.size, 0) + 1)
    ref_edges = np.concatenate([early, later])[:count]
    ref_edges[step_index:] -= STEP_S
    return ref_edges


def filter_loop(corner):
    return loopfit.Loop(
        r=FILTER_R * corner["res_scale"],
        c1=FILTER_C1 * corner["cap_scale"],
        c2=FILTER_C2 * corner["cap_scale"],
        tref=TREF,
    )


def settle_figures(corner, waves, ref_edges):
    """Lock, settled error and fitted dynamics of a run with the reference step."""
    vdd = corner["vdd"]
    time = waves["time"]
    ref = edges(waves, "v(ref_in)", vdd)
    fb = edges(waves, "v(div_out)", vdd)
    # the last reference edge needs half a cycle for its feedback edge to arrive
    ref = ref[ref < time[-1] - TREF / 2]
    errors = measure.phase_errors(ref, fb)
    settled = errors[-SETTLE_CYCLES:]

    # the reference moved 50 ps earlier, so the feedback lags by +50 ps after the step
    after = ref >= ref_edges[STEP_AT_CYCLE] - 1e-9
    fitted = loopfit.fit(ref[after], errors[after], STEP_S, filter_loop(corner), fit_delay=True)
    return {
        "locked": measure.locked(ref, fb, SETTLE_CYCLES),
        "phase_error_ps": abs(np.mean(settled)) * 1e12,
        "spread_ps": np.ptp(settled) * 1e12,
        "crossover_mhz": fitted.crossover / 1e6,
        "margin_deg": fitted.margin,
        "delay_ps": fitted.delay * 1e12,
        "response": (ref, errors),
        "step_response": (ref[after] - ref[after][0], errors[after]),
    }


def supply_power(corner, waves, start, stop):
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    current = -waves["i(vsupply)"][window]
    return corner["vdd"] * np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])


def write_response(folder, name, time, errors):
    with open(folder / f"{name}.csv", "w") as handle:
        handle.write("time_s,phase_error_s\n")
        for moment, error in zip(time, errors):
            handle.write(f"{moment:.6e},{error:.6e}\n")


def step_agreement(settling, model, step, loop):
    """Step agreement of the model's response against the settling run's, in percent.

    Each response is (time, error) with time 0 at the first comparison after the step.
    Returns the agreement, its crossover and peak parts in percent, and the model's fit.
    """
    crossover, peak, _, fitted = loopfit.agreement_parts(*settling, *model, step, loop, fit_delay=True)
    return {
        "agreement_pct": max(crossover, peak) * 100,
        "crossover_pct": crossover * 100,
        "peak_pct": peak * 100,
        "model_crossover_mhz": fitted.crossover / 1e6,
        "model_margin_deg": fitted.margin,
    }


def transistor_cycles(corner, folder, band, code, vctrl, fb_edges, shunt=SHUNTS[0], step=TRANSISTOR_STEPS[0]):
    """Ten reference cycles of the whole loop on transistors, started in lock.

    The reference follows the free-running feedback edges and is then moved 50 ps
    earlier for ten cycles, so the pump must push up and the feedback catch up.
    """
    vdd = corner["vdd"]
    start = int(np.count_nonzero(fb_edges > 0.1e-9))
    ref_edges = aligned_reference(fb_edges, start + CHECK_CYCLES, start)
    # the count window closes a quarter cycle after the last reference edge
    stop = ref_edges[-1] + TREF / 4 + CYCLES_TAIL_S
    waves, cpu, step, shunt = simulate_transistors(
        lambda step, shunt: transistor_deck(corner, band, code, vctrl, vctrl, stop, True, list(ref_edges), step, shunt),
        folder, "cycles", onward(SHUNTS, shunt), onward(TRANSISTOR_STEPS, step),
    )

    time = waves["time"]
    ref = edges(waves, "v(ref_in)", vdd)
    fb = edges(waves, "v(div_out)", vdd)
    window = (ref_edges[start] - TREF / 2, ref_edges[-1] + TREF / 4)
    count_ref, count_fb = measure.count_match(ref, fb, window)
    checked = ref[(ref > window[0]) & (ref < window[1])]
    errors = measure.phase_errors(checked, fb)
    vc1 = waves["v(xdut.vc1)"]
    rise = np.interp(ref_edges[-1], time, vc1) - np.interp(ref_edges[start], time, vc1)
    return {
        "count_ref": count_ref,
        "count_fb": count_fb,
        "vc1_rise_mv": rise * 1e3,
        "error_first_ps": errors[0] * 1e12,
        "error_last_ps": errors[-1] * 1e12,
        "power_mw": supply_power(corner, waves, ref_edges[start], ref_edges[-1]) * 1e3,
        "step": step,
        "shunt": shunt,
        "cpu_s": cpu,
    }


def full_run(corner, folder, band, code, vctrl, fb_edges, shunt=SHUNTS[0], step=TRANSISTOR_STEPS[0]):
    count = int(np.count_nonzero(fb_edges > 0.1e-9)) + int((STOP_S - fb_edges[-1]) * REFERENCE_HZ)
    ref_edges = aligned_reference(fb_edges, count, STEP_AT_CYCLE)
    waves, cpu, _, _ = simulate_transistors(
        lambda step, shunt: transistor_deck(corner, band, code, vctrl, vctrl, STOP_S, True, list(ref_edges), step, shunt),
        folder, "closed", onward(SHUNTS, shunt), onward(TRANSISTOR_STEPS, step),
    )
    figures = settle_figures(corner, waves, ref_edges)
    ref = figures["response"][0]
    figures["power_mw"] = supply_power(corner, waves, ref[-SETTLE_CYCLES - 1], ref[-1]) * 1e3
    figures["cpu_s"] = cpu
    return figures


def release_run(corner, folder, band, code):
    """The whole loop released from the centre tap with the pump enabled at that edge.

    The reference is a plain 250 MHz clock, the filter starts from the preset's centre
    tap and the pump from its disabled state. The loop counts as locked, as for the lock
    flag of the logic bench, when over the last SETTLE_CYCLES reference cycles the counts
    agree and the phase error stays under LOCK_ERROR_S. lock_ns runs from the release to
    the first reference edge from which the error stays under LOCK_ERROR_S to the end.
    """
    count = int((RELEASE_STOP_S - 1e-9) / TREF) + 1
    ref_edges = 1e-9 + TREF * np.arange(count)
    waves, cpu, _, _ = simulate_transistors(
        lambda step, shunt: transistor_deck(
            corner, band, code, 0.0, 0.0, RELEASE_STOP_S, False, list(ref_edges), step, shunt, RELEASE_S
        ),
        folder, "release", timeout=RELEASE_TIMEOUT_S,
    )
    figures = release_figures(corner, waves)
    figures["cpu_s"] = cpu
    return figures


def release_figures(corner, waves):
    vdd = corner["vdd"]
    time = waves["time"]
    ref = edges(waves, "v(ref_in)", vdd)
    fb = edges(waves, "v(div_out)", vdd)
    ref = ref[ref < time[-1] - TREF / 2]
    after = ref[ref > RELEASE_S]
    errors = measure.phase_errors(after, fb)
    last = errors[-SETTLE_CYCLES:]
    window = (after[-SETTLE_CYCLES - 1] - TREF / 2, after[-1] + TREF / 2)
    count_ref, count_fb = measure.count_match(after, fb, window)
    outside = np.flatnonzero(np.abs(errors) >= LOCK_ERROR_S)
    first = outside[-1] + 1 if outside.size else 0
    vctrl = waves["v(xdut.vctrl)"]
    return {
        "locked": bool(count_ref == count_fb and np.all(np.abs(last) < LOCK_ERROR_S)),
        "lock_ns": (after[first] - RELEASE_S) * 1e9 if first < errors.size else float("nan"),
        "phase_error_ps": abs(np.mean(last)) * 1e12,
        "wander_ps": np.ptp(last) * 1e12,
        "vctrl_release_v": float(np.interp(RELEASE_S, time, vctrl)),
        "vctrl_end_v": float(vctrl[-1]),
        "response": (after, errors),
    }


def oscillator_law(blocks, band, temp, controls, vring):
    """Quartic f(vring) through the model's ring table of the band at temp.

    The table is taken against vctrl through the regulator, so each point is moved to
    the vring that the transistor regulator gives at its vctrl.
    """
    points = blocks.band_curve(band, temp)
    supply = np.interp(blocks.controls, controls, vring)
    centre = float(supply[len(supply) // 2])
    return {"fit": np.polyfit(supply - centre, points, len(points) - 1), "vcenter": centre}


def regulator_map(corner, folder, band, code, ring_current):
    waves, cpu = simulate(regulator_deck(corner, band, code, ring_current), folder, "regulator")
    return waves["v(vctrl)"], waves["v(vring)"], cpu


def settling_run(corner, folder, blocks, band, code, vctrl, vc1):
    """Ring load at the model's lock point, the regulator's map, then the settling run."""
    folder = Path(folder)
    temp = corner["temp"]
    table, ring_cpu = ring.characterise(corner, folder / "ring", bands=[band], controls=[vctrl])
    point = table[temp][band]
    ring_current = float(point["i_ring_a"][0])
    controls, vring, map_cpu = regulator_map(corner, folder, band, code, ring_current)
    law = oscillator_law(blocks, band, temp, controls, vring)
    law["lag"] = blocks.divider_delays[loop_model.DIVIDES.index(DIVIDE)]
    law["load"] = ring_current

    oscillator = spice.compile_va(OSCILLATOR, folder)
    (folder / "sislok_pacer.va").write_text(PACER)
    pacer = spice.compile_va(folder / "sislok_pacer.va", folder)
    # the behavioural divider rises at DIVIDER_PHASE plus its lag and every N cycles of f0 after it
    first = DIVIDER_PHASE + law["lag"]
    count = int((STOP_S - first) * REFERENCE_HZ)
    ref_edges = aligned_reference(np.array([first]), count, STEP_AT_CYCLE)
    start = spice.cpu_seconds()
    try:
        deck = behavioural_deck(corner, law, code, vctrl, vc1, STOP_S, list(ref_edges))
        waves, _ = simulate(deck, folder, "settling", osdi=[oscillator, pacer])
    except spice.SpiceError:
        # a run whose step collapses is repeated at the fine step throughout
        log = folder / "settling.log"
        if not (log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()):
            raise
        log.rename(folder / f"settling_{COARSE_STEP}.log")
        deck = behavioural_deck(corner, law, code, vctrl, vc1, STOP_S, list(ref_edges), BEHAVIOURAL_STEP)
        waves, _ = simulate(deck, folder, "settling", osdi=[oscillator, pacer])
    cpu = spice.cpu_seconds() - start
    figures = settle_figures(corner, waves, ref_edges)
    slope = np.gradient(vring, controls)
    figures.update({
        "ring_f_hz": float(point["f_hz"][0]),
        "ring_current_a": ring_current,
        "vring_v": float(np.interp(vctrl, controls, vring)),
        "beta": float(np.interp(vctrl, controls, slope)),
        "ring_cpu_s": ring_cpu,
        "map_cpu_s": map_cpu,
        "cpu_s": cpu,
    })
    return figures


def behavioural_runs(corner, folder, blocks, band, code, vctrl, vc1):
    """The settling run, then the model's response to the same step at the same band and code."""
    folder = Path(folder)
    settling = settling_run(corner, folder / "settling", blocks, band, code, vctrl, vc1)
    start = spice.cpu_seconds()
    model = model_bench.model_step(blocks, DIVIDE, corner["temp"], band, code, folder / "model_step")
    model["cpu_s"] = spice.cpu_seconds() - start
    return settling, model


def print_calibration(calibration):
    print(f"model_band = {calibration['band']}")
    print(f"model_code = {calibration['code']}")
    print(f"model_locked = {int(calibration['locked'])}")
    print(f"model_vctrl_v = {calibration['vctrl']:.5f}")
    print(f"model_vc1_v = {calibration['vc1']:.5f}")
    print(f"model_clamp = {int('clamp' in calibration['flags'])}")
    for flag in calibration["flags"]:
        if flag != "clamp":
            print(f"model_{flag} = 1")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="whole loop on transistors, 300 ns")
    parser.add_argument("--release", action="store_true", help="whole loop released from the centre tap")
    arguments = parser.parse_args()

    corner = spice.corner()
    folder = spice.workdir("loop").resolve()
    temp = corner["temp"]

    # start point from the model's calibration with the real logic
    blocks, calibration = calibration_start(corner, folder / "model")
    model_cpu = spice.cpu_seconds()
    print_calibration(calibration)
    print(f"model_cpu_s = {model_cpu:.1f}")
    if not calibration["locked"]:
        print("locked = 0")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return
    band, code = calibration["band"], calibration["code"]
    print(f"band = {band}")
    print(f"code = {code}")

    kvco = blocks.gain(band, calibration["vctrl"], temp)
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")

    if arguments.release:
        figures = release_run(corner, folder / "release", band, code)
        write_response(folder, "release_response_transistors", *figures["response"])
        print(f"release_cpu_s = {figures['cpu_s']:.1f}")
        print(f"vctrl_release_v = {figures['vctrl_release_v']:.4f}")
        print(f"vctrl_end_v = {figures['vctrl_end_v']:.4f}")
        print(f"locked = {int(figures['locked'])}")
        print(f"lock_ns = {figures['lock_ns']:.1f}")
        print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
        print(f"phase_error_wander_ps = {figures['wander_ps']:.3f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    if arguments.full:
        trimmed = trim(corner, folder / "trim", band, calibration["vctrl"], kvco)
        print(f"vctrl_trim_v = {trimmed['vctrl']:.5f}")
        print(f"f_trim_ghz = {trimmed['frequency'] / 1e9:.5f}")
        print(f"trims = {trimmed['trims']}")
        figures = full_run(
            corner, folder / "closed", band, code, trimmed["vctrl"], trimmed["fb_edges"],
            trimmed["shunt"], trimmed["step"],
        )
        write_response(folder, "step_response_transistors", *figures["response"])
        print(f"full_cpu_s = {figures['cpu_s']:.1f}")
        print(f"locked = {int(figures['locked'])}")
        print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
        print(f"phase_error_spread_ps = {figures['spread_ps']:.3f}")
        print(f"crossover_mhz = {figures['crossover_mhz']:.3f}")
        print(f"phase_margin_deg = {figures['margin_deg']:.2f}")
        print(f"loop_delay_ps = {figures['delay_ps']:.1f}")
        print(f"power_mw = {figures['power_mw']:.4f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    # the settling run and the model's step on one worker, trims then ten cycles beside it
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        behavioural_job = pool.submit(
            behavioural_runs, corner, folder, blocks, band, code, calibration["vctrl"], calibration["vc1"]
        )
        trimmed = trim(corner, folder / "trim", band, calibration["vctrl"], kvco)
        cycles_job = pool.submit(
            transistor_cycles,
            corner, folder / "cycles", band, code, trimmed["vctrl"], trimmed["fb_edges"],
            trimmed["shunt"], trimmed["step"],
        )
        settling, model = behavioural_job.result()
        cycles = cycles_job.result()

    write_response(folder, "step_response_settling", *settling["response"])
    write_response(folder, "step_response_model", model["time"], model["errors"])
    agreement = step_agreement(
        settling["step_response"], (model["time"], model["errors"]), STEP_S, filter_loop(corner)
    )

    right_count = cycles["count_ref"] == cycles["count_fb"] == CHECK_CYCLES
    right_sign = cycles["vc1_rise_mv"] > 0 and cycles["error_last_ps"] < cycles["error_first_ps"]
    print(f"vctrl_trim_v = {trimmed['vctrl']:.5f}")
    print(f"f_trim_ghz = {trimmed['frequency'] / 1e9:.5f}")
    print(f"vring_trim_v = {trimmed['vring']:.5f}")
    print(f"trims = {trimmed['trims']}")
    print(f"trim_step_ps = {trimmed['step'][:-1]}")
    print(f"trim_shunt_ohm = {float(trimmed['shunt']):.0e}")
    print(f"trim_cpu_s = {trimmed['cpu_s']:.1f}")
    print(f"cycles_count_ref = {cycles['count_ref']}")
    print(f"cycles_count_fb = {cycles['count_fb']}")
    print(f"cycles_vc1_rise_mv = {cycles['vc1_rise_mv']:.4f}")
    print(f"cycles_error_first_ps = {cycles['error_first_ps']:.3f}")
    print(f"cycles_error_last_ps = {cycles['error_last_ps']:.3f}")
    print(f"cycles_right_count = {int(right_count)}")
    print(f"cycles_right_sign = {int(right_sign)}")
    print(f"cycles_step_ps = {cycles['step'][:-1]}")
    print(f"cycles_shunt_ohm = {float(cycles['shunt']):.0e}")
    print(f"cycles_cpu_s = {cycles['cpu_s']:.1f}")
    print(f"settling_ring_f_ghz = {settling['ring_f_hz'] / 1e9:.5f}")
    print(f"settling_ring_current_ua = {settling['ring_current_a'] * 1e6:.2f}")
    print(f"settling_vring_v = {settling['vring_v']:.5f}")
    print(f"settling_regulator_beta = {settling['beta']:.4f}")
    print(f"settling_locked = {int(settling['locked'])}")
    print(f"settling_phase_error_ps = {settling['phase_error_ps']:.3f}")
    print(f"settling_spread_ps = {settling['spread_ps']:.3f}")
    print(f"settling_crossover_mhz = {settling['crossover_mhz']:.3f}")
    print(f"settling_phase_margin_deg = {settling['margin_deg']:.2f}")
    print(f"settling_loop_delay_ps = {settling['delay_ps']:.1f}")
    print(f"settling_ring_cpu_s = {settling['ring_cpu_s']:.1f}")
    print(f"settling_map_cpu_s = {settling['map_cpu_s']:.1f}")
    print(f"settling_cpu_s = {settling['cpu_s']:.1f}")
    print(f"model_step_crossover_mhz = {agreement['model_crossover_mhz']:.3f}")
    print(f"model_step_phase_margin_deg = {agreement['model_margin_deg']:.2f}")
    print(f"model_step_cpu_s = {model['cpu_s']:.1f}")
    print(f"step_crossover_difference_pct = {agreement['crossover_pct']:.2f}")
    print(f"step_peak_difference_pct = {agreement['peak_pct']:.2f}")
    print(f"step_agreement_pct = {agreement['agreement_pct']:.2f}")
    print(f"locked = {int(settling['locked'] and right_count and right_sign)}")
    print(f"phase_error_ps = {settling['phase_error_ps']:.3f}")
    print(f"power_mw = {cycles['power_mw']:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, loop_model.ModelError, ValueError, OSError, KeyError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
