"""Closed loop at one corner, from preset codes with a 50 ps reference phase step.

The whole loop on transistors runs longer than 30 minutes a corner (full_cpu_s of the
loop_full bench), so by default two runs stand in for it: a settling run with a behavioural
oscillator and divider fitted to the ring bench at this corner, the detector, pump,
filter, preset, reference and regulator on transistors, and ten reference cycles of
the whole loop on transistors, started in lock. With --full the whole loop runs on
transistors for 300 ns.
"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import ring
from model import loopfit, measure, rawfile, spice

TARGET_HZ = 4.0e9
REFERENCE_HZ = 250e6
TREF = 1 / REFERENCE_HZ
DIVIDE = 16
NSEL = (1, 1)
STEP_S = 50e-12
STOP_S = 300e-9
STEP_AT_CYCLE = 10
SETTLE_CYCLES = 20
CHECK_CYCLES = 10
CROSSOVER_HZ = 10.4e6
PUMP_LSB_A = 0.7e-6
FILTER_R = 5e3
FILTER_C1 = 19e-12
FILTER_C2 = 0.5e-12
PRESET_S = 16e-9
DIVIDER_PHASE = 1e-9
TRANSISTOR_STEP = "2p"
BEHAVIOURAL_STEP = "2p"
OSCILLATOR = spice.ROOT / "model" / "behavioural" / "sislok_vcodiv.va"


def pump_code(kvco, vdd):
    """Pump code that the bandwidth decoder would set for this gain.

    Icp*R tracks VDD because the master current is VDD*2/7 across a resistor of
    the filter's kind, so only VDD is left in the product.
    """
    icp_r_per_code = PUMP_LSB_A * FILTER_R * vdd / 0.7
    code = 2 * math.pi * CROSSOVER_HZ * DIVIDE / (kvco * icp_r_per_code)
    return max(1, min(63, round(code)))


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


def control_sources(corner, band, code, pump_on):
    vdd = corner["vdd"]
    level = lambda bit: f"{vdd if bit else 0}"
    names = ["band2", "band1", "band0"]
    values = bits(band, 3)
    names += [f"code{index}" for index in range(5, -1, -1)]
    values += bits(code, 6)
    names += ["nsel1", "nsel0", "pre_en", "sel1", "sel0", "cp_en", "en"]
    values += [NSEL[0], NSEL[1], 0, 0, 0, int(pump_on), 1]
    return "\n".join(f"v{name} {name} 0 {level(value)}" for name, value in zip(names, values))


def preamble(corner, ref_edges, band, code, pump_on):
    vdd = corner["vdd"]
    return f"""{spice.header()}
.include {spice.ROOT}/bench/sislok_driver.sp

* supply of the IP alone, so its current is the IP's power
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through a real driver
{reference_source(ref_edges, vdd)}
Xdriver ref_source ref_in vbench 0 bench_driver

{control_sources(corner, band, code, pump_on)}
"""


def transistor_deck(corner, band, code, vctrl, stop, pump_on, ref_edges):
    """The whole loop on transistors.

    The bias and regulator start from their operating point with en high, and the
    ring starts from a snapshot of one oscillating state given as initial conditions.
    """
    vdd = corner["vdd"]
    loads = "\n".join(f"Xload{index} clk{index} vdd 0 sislok_sampler_load" for index in range(8))
    clocks = " ".join(f"clk{index}" for index in range(8))
    ring_state = " ".join(
        f"v(xdut.ph{index})={0.7 * vdd if index < 4 else 0:.3f}" for index in range(8)
    )
    return f"""sislok closed loop on transistors
{preamble(corner, ref_edges, band, code, pump_on)}
Xdut vdd 0 ref_in {clocks} div_out div2 band2 band1 band0
+ code5 code4 code3 code2 code1 code0 nsel1 nsel0 pre_en sel1 sel0 cp_en en sislok_top
{loads}
cdiv_out div_out 0 {{wire_cap}}

.ic v(xdut.vctrl)={vctrl:.6f} v(xdut.vc1)={vctrl:.6f}
.ic {ring_state}
* a 1 GOhm shunt on every node lets the dynamic divider nodes find an operating point
.options method=trap rshunt=1e9
.save v(ref_in) v(div_out) v(clk0) v(xdut.vctrl) v(xdut.vc1) i(vsupply)
.tran {TRANSISTOR_STEP} {stop:.6e} 0 {TRANSISTOR_STEP}
.control
run
write loop.raw
.endc
.end
"""


def behavioural_deck(corner, curve, code, vctrl, frequency, stop, ref_edges):
    """Detector, pump, filter, preset, reference and regulator on transistors, with a
    behavioural oscillator and divider fitted to the ring bench at this corner."""
    vdd = corner["vdd"]
    fit = curve["fit"][::-1]
    coefficients = " ".join(f"c{index}={value:.9e}" for index, value in enumerate(fit))
    # the ring's supply current at the lock point stands in for the ring on vring
    ring_current = float(np.interp(vctrl, curve["vctrl"], curve["i_ring_a"]))
    return f"""sislok settling run with behavioural oscillator and divider
{preamble(corner, ref_edges, 0, code, True)}
Xpfd vdd 0 ref_in div_out up upb dn dnb sislok_pfd
Xcp vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias_cp cp_en vctrl sislok_cp
Xlf vdd 0 vctrl vc1 sislok_lf
Xpreset vdd 0 vctrl vc1 pre_en sel1 sel0 sislok_preset
Xref vdd 0 en ibias_cp ibias_amp sislok_ref
Xreg vdd 0 vctrl ibias_amp en vring sislok_reg
iring vring 0 {ring_current:.6e}

Noscillator vctrl div_out excess oscillator_band
.model oscillator_band sislok_vcodiv {coefficients}
+ vcenter={curve['vmid']:.6f} f0={frequency:.9e} ndiv={DIVIDE} vdd={vdd} delay={DIVIDER_PHASE}

.ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f} v(excess)=0
.options method=trap rshunt=1e9
.save v(ref_in) v(div_out) v(vctrl) v(vc1) i(vsupply)
.tran {BEHAVIOURAL_STEP} {stop:.6e} 0 {BEHAVIOURAL_STEP}
.control
run
write loop.raw
.endc
.end
"""


def simulate(deck, folder, name, osdi=()):
    _, cpu = spice.run(deck, folder, name, osdi=osdi)
    raw = folder / f"{name}.raw"
    (folder / "loop.raw").rename(raw)
    return rawfile.read(raw), cpu


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], vdd / 2, "rising")


def preset(corner, folder, band, code, vctrl, kvco):
    """Trim vctrl for the target on the whole deck with the pump at code 0.

    The detector holds dn high with no reference, and a disabled pump's ties
    would pull vctrl through the dn switch, so the pump stays enabled at code 0.
    """
    cpu = 0.0
    for attempt in range(3):
        deck = transistor_deck(corner, band, 0, vctrl, PRESET_S, True, None)
        waves, spent = simulate(deck, folder, f"preset{attempt}")
        cpu += spent
        frequency = measure.frequency(
            waves["time"], waves["v(clk0)"], corner["vdd"] / 2, 4e-9, PRESET_S
        )
        if abs(frequency / TARGET_HZ - 1) < 1e-3:
            return vctrl, frequency, edges(waves, "v(div_out)", corner["vdd"]), cpu
        vctrl += (TARGET_HZ - frequency) / kvco
    raise measure.MeasureError(
        f"preset missed {TARGET_HZ / 1e9} GHz after 3 trims: {frequency / 1e9:.4f} GHz"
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
    loop = loopfit.Loop(
        r=FILTER_R * corner["res_scale"],
        c1=FILTER_C1 * corner["cap_scale"],
        c2=FILTER_C2 * corner["cap_scale"],
        tref=TREF,
    )
    fitted = loopfit.fit(ref[after], errors[after], STEP_S, loop, fit_delay=True)
    return {
        "locked": measure.locked(ref, fb, SETTLE_CYCLES),
        "phase_error_ps": abs(np.mean(settled)) * 1e12,
        "spread_ps": np.ptp(settled) * 1e12,
        "crossover_mhz": fitted.crossover / 1e6,
        "margin_deg": fitted.margin,
        "delay_ps": fitted.delay * 1e12,
        "response": (ref, errors),
    }


def supply_power(corner, waves, start, stop):
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    current = -waves["i(vsupply)"][window]
    return corner["vdd"] * np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])


def write_response(folder, name, ref, errors):
    with open(folder / f"{name}.csv", "w") as handle:
        handle.write("time_s,phase_error_s\n")
        for edge, error in zip(ref, errors):
            handle.write(f"{edge:.6e},{error:.6e}\n")


def transistor_cycles(corner, folder, band, code, vctrl, fb_edges):
    """Ten reference cycles of the whole loop on transistors, started in lock.

    The reference follows the free-running feedback edges and is then moved 50 ps
    earlier for ten cycles, so the pump must push up and the feedback catch up.
    """
    vdd = corner["vdd"]
    start = int(np.count_nonzero(fb_edges > 0.1e-9))
    ref_edges = aligned_reference(fb_edges, start + CHECK_CYCLES, start)
    stop = ref_edges[-1] + TREF / 2
    deck = transistor_deck(corner, band, code, vctrl, stop, True, list(ref_edges))
    waves, cpu = simulate(deck, folder, "cycles")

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
        "cpu_s": cpu,
    }


def full_run(corner, folder, band, code, vctrl, fb_edges):
    count = int(np.count_nonzero(fb_edges > 0.1e-9)) + int((STOP_S - fb_edges[-1]) * REFERENCE_HZ)
    ref_edges = aligned_reference(fb_edges, count, STEP_AT_CYCLE)
    deck = transistor_deck(corner, band, code, vctrl, STOP_S, True, list(ref_edges))
    waves, cpu = simulate(deck, folder, "closed")
    figures = settle_figures(corner, waves, ref_edges)
    ref = figures["response"][0]
    figures["power_mw"] = supply_power(corner, waves, ref[-SETTLE_CYCLES - 1], ref[-1]) * 1e3
    figures["cpu_s"] = cpu
    return figures


def settling_run(corner, folder, curve, code, vctrl, frequency):
    oscillator = spice.compile_va(OSCILLATOR, folder)
    # the behavioural divider rises at DIVIDER_PHASE and every N cycles of f0 after it
    count = int((STOP_S - DIVIDER_PHASE) * REFERENCE_HZ)
    ref_edges = aligned_reference(np.array([DIVIDER_PHASE]), count, STEP_AT_CYCLE)
    deck = behavioural_deck(corner, curve, code, vctrl, frequency, STOP_S, list(ref_edges))
    waves, cpu = simulate(deck, folder, "settling", osdi=[oscillator])
    figures = settle_figures(corner, waves, ref_edges)
    figures["cpu_s"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="whole loop on transistors, 300 ns")
    arguments = parser.parse_args()

    corner = spice.corner()
    folder = spice.workdir("loop")
    vdd = corner["vdd"]
    cpu = 0.0

    # band and control voltage for the target, from the ring at this corner
    choice = ring.choose_band(corner, folder / "ring", TARGET_HZ)
    band, kvco, curve = choice["band"], choice["kvco"], choice["curve"]
    cpu += choice["cpu_s"]
    code = pump_code(kvco, vdd)
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_ring_v = {choice['vctrl']:.5f}")

    vctrl, frequency, fb_edges, spent = preset(corner, folder, band, code, choice["vctrl"], kvco)
    cpu += spent
    print(f"vctrl_preset_v = {vctrl:.5f}")
    print(f"f_preset_ghz = {frequency / 1e9:.5f}")

    if arguments.full:
        figures = full_run(corner, folder, band, code, vctrl, fb_edges)
        cpu += figures["cpu_s"]
        write_response(folder, "step_response_transistors", *figures["response"])
        print(f"full_cpu_s = {figures['cpu_s']:.1f}")
        print(f"locked = {int(figures['locked'])}")
        print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
        print(f"phase_error_spread_ps = {figures['spread_ps']:.3f}")
        print(f"crossover_mhz = {figures['crossover_mhz']:.3f}")
        print(f"phase_margin_deg = {figures['margin_deg']:.2f}")
        print(f"loop_delay_ps = {figures['delay_ps']:.1f}")
        print(f"power_mw = {figures['power_mw']:.4f}")
        print(f"cpu_s = {cpu:.1f}")
        return

    # both runs side by side, one process and one folder each
    with ProcessPoolExecutor(max_workers=2) as pool:
        cycles_job = pool.submit(
            transistor_cycles, corner, folder / "cycles", band, code, vctrl, fb_edges
        )
        settling_job = pool.submit(
            settling_run, corner, folder / "settling", curve, code, choice["vctrl"], TARGET_HZ
        )
        cycles = cycles_job.result()
        settling = settling_job.result()
    cpu += cycles["cpu_s"] + settling["cpu_s"]
    write_response(folder, "step_response_settling", *settling["response"])

    right_count = cycles["count_ref"] == cycles["count_fb"] == CHECK_CYCLES
    right_sign = cycles["vc1_rise_mv"] > 0 and cycles["error_last_ps"] < cycles["error_first_ps"]
    print(f"cycles_count_ref = {cycles['count_ref']}")
    print(f"cycles_count_fb = {cycles['count_fb']}")
    print(f"cycles_vc1_rise_mv = {cycles['vc1_rise_mv']:.4f}")
    print(f"cycles_error_first_ps = {cycles['error_first_ps']:.3f}")
    print(f"cycles_error_last_ps = {cycles['error_last_ps']:.3f}")
    print(f"cycles_right_count = {int(right_count)}")
    print(f"cycles_right_sign = {int(right_sign)}")
    print(f"cycles_cpu_s = {cycles['cpu_s']:.1f}")
    print(f"settling_locked = {int(settling['locked'])}")
    print(f"settling_phase_error_ps = {settling['phase_error_ps']:.3f}")
    print(f"settling_spread_ps = {settling['spread_ps']:.3f}")
    print(f"settling_crossover_mhz = {settling['crossover_mhz']:.3f}")
    print(f"settling_phase_margin_deg = {settling['margin_deg']:.2f}")
    print(f"settling_cpu_s = {settling['cpu_s']:.1f}")
    print(f"locked = {int(settling['locked'] and right_count and right_sign)}")
    print(f"phase_error_ps = {settling['phase_error_ps']:.3f}")
    print(f"power_mw = {cycles['power_mw']:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, ValueError, OSError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
