"""Regulator loop with the ring as its load: phase margin and crossover at every band."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bench import ring
from model import measure, rawfile, spice

BANDS = 8
END_BANDS = (0, 7)

# a small signal against the 130 to 610 uA that the ring draws over the runs
STEP_A = 50e-6
# After the ring starts and vctrl leaves the window bottom, vring settles within about
# 5 ns and then drifts by at most 0.1 mV/ns (ff, -40 C, window top).
FIRST_STEP_S = 6.0e-9
SETTLE_S = 1.5e-9
OBSERVE_S = 2.0e-9
BEFORE_S = 0.5e-9
MAX_STEP = "3p"

AC_START_HZ = 1e6
AC_STOP_HZ = 1e11
AC_POINTS = 40
CAP_CHECK_HZ = 3e10
CAP_SPREAD = 0.02

LINEAR_STEP_AT_S = 1.0e-9
LINEAR_STOP_S = LINEAR_STEP_AT_S + OBSERVE_S
LINEAR_MAX_STEP = "2p"

GRID_S = 2e-12
FIT_EVERY = 5
FIT_RMS_SHARE = 0.1
# Above this margin the step hardly rings within its window and the slow drift of the
# mapping decides the fit, so such points stay out of the cross-check's figures.
RINGING_MARGIN_DEG = 65.0

JOBS = max(1, int(os.environ.get("SISLOK_REG_LOOP_JOBS", "3")))
# A run whose operating point fails with the ring bench's 100 Mohm shunt is repeated with the
# next: at ss, -40 C one window-bottom run failed with 100 Mohm and converges with 200 or 50 Mohm.
SHUNTS = ("1e8", "2e8", "5e7")


def points(vdd):
    """(name, vctrl, bands) of each transient run: all bands at the centre tap, two at each window end."""
    low, _, centre, _, high = ring.window(vdd)
    return [
        ("centre", centre, tuple(range(BANDS))),
        ("low", low, END_BANDS),
        ("high", high, END_BANDS),
    ]


def schedule(count, first=FIRST_STEP_S):
    """Band switch, step and end time of each segment of one run."""
    spans = []
    switch, step = 0.0, first
    for _ in range(count):
        spans.append((switch, step, step + OBSERVE_S))
        switch = step + OBSERVE_S
        step = switch + SETTLE_S
    return spans


def hold_pwl(values, times, edge=ring.EDGE_S):
    """PWL text that holds each value from its time, with a short edge before it."""
    pairs = [(0.0, values[0])]
    for index in range(1, len(values)):
        pairs.append((times[index] - edge, values[index - 1]))
        pairs.append((times[index], values[index]))
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in pairs)


def step_levels(count):
    """Test current drawn from vring after each step: on, off, on, ... so each band sees one edge."""
    return [STEP_A * ((index + 1) % 2) for index in range(count)]


def ring_deck(corner, vctrl, bands, shunt=SHUNTS[0]):
    vdd = corner["vdd"]
    spans = schedule(len(bands))
    switches = [switch for switch, _, _ in spans]
    steps = [step for _, step, _ in spans]
    stop = spans[-1][2]

    # the operating point is found at the window bottom, as in the ring bench, and vctrl
    # moves to its value during the kick
    sources = [f"vctrl vctrl 0 pwl(0 {ring.WINDOW_LOW:.6f} {ring.KICK_S:.3e} {vctrl:.6f})"]
    for bit in range(3):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        sources.append(f"vband{bit} band{bit} 0 pwl({hold_pwl(levels, switches)})")
    sources.append(f"itest vring 0 pwl({hold_pwl([0.0] + step_levels(len(bands)), [0.0] + steps)})")

    phases = " ".join(f"ph{index}" for index in range(8))
    return f"""sislok regulator loop, ring running
{spice.header()}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vring_en ring_en 0 pwl(0 0 {ring.KICK_S:.3e} 0 {ring.KICK_S + ring.EDGE_S:.3e} {vdd})
{chr(10).join(sources)}

{ring.REFERENCE}

Xreg vdd 0 vctrl ibias_amp bias_en vring sislok_reg
* The phase buffers hang on vdd and add a few percent to each ring node, so the ring runs
* unloaded: with them the operating point failed at ff, -40 C.
vsense vring vring_ring 0
Xring vdd 0 vring_ring ring_en band2 band1 band0 {phases} sislok_ring

* shunt and tolerance as in the ring bench, whose operating point needs the 100 Mohm
.options method=trap rshunt={shunt} reltol=3e-3
.save v(vring) i(vsense) v(ph0)
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
write loop.raw
.endc
.end
"""


def linear_deck(corner, vctrl, load):
    """Reference and regulator with the ring as a conductance and capacitance, for .ac and a step."""
    vdd = corner["vdd"]
    offset = load["i_a"] - load["g_s"] * load["v_v"]
    before, after = load["drawn_before_a"], load["drawn_after_a"]
    step = f"pwl(0 {before:.3e} {LINEAR_STEP_AT_S:.3e} {before:.3e} {LINEAR_STEP_AT_S + ring.EDGE_S:.3e} {after:.3e})"
    return f"""sislok regulator loop, ring as a linear load
{spice.header()}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vctrl vctrl 0 {vctrl:.6f}

{ring.REFERENCE}

Xreg vdd 0 vctrl ibias_amp bias_en vring sislok_reg
gring vring 0 vring 0 {load['g_s']:.6e}
iring vring 0 dc {offset:.6e}
cring vring 0 {load['c_f']:.6e}
iinject 0 vring dc 0 ac 1
* the .ac sees the dc value and the transient the same step as on the running ring
itest vring 0 dc 0 {step}

.options rshunt=1e8
.control
op
ac dec {AC_POINTS} {AC_START_HZ:.3e} {AC_STOP_HZ:.3e}
wrdata port.txt v(vring)
tran {LINEAR_MAX_STEP} {LINEAR_STOP_S:.3e} 0 {LINEAR_MAX_STEP}
wrdata step.txt v(vring)
.endc
.end
"""


def moving_mean(time, value, period, grid):
    """Mean of value over one ring period centred on each grid time."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return (np.interp(grid + period / 2, time, area) - np.interp(grid - period / 2, time, area)) / period


def ring_load(grid, vring, current):
    """Least-squares i = i0 + g*v + c*dv/dt over a step; returns g (S), c (F) and the rms misfit (A)."""
    slope = np.gradient(vring, grid)
    centred = vring - vring.mean()
    if np.ptp(centred) <= 0 or np.ptp(slope) <= 0:
        raise measure.MeasureError("vring moved too little across the step to fit the ring's load")
    scale = np.array([1.0, np.ptp(centred), np.ptp(slope)])
    rows = np.column_stack([np.ones_like(grid), centred, slope])
    solution, _, rank, _ = np.linalg.lstsq(rows / scale, current, rcond=None)
    if rank < 3:
        raise measure.MeasureError("vring and its slope do not tell the ring's conductance from its capacitance")
    solution = solution / scale
    misfit = float(np.sqrt(np.mean((rows @ solution - current) ** 2)))
    return float(solution[1]), float(solution[2]), misfit


def damped(parameters, offset):
    """Baseline with drift, then a step response with one pole pair and a drift.

    square is the square of the ringing frequency, negative for two real poles.
    """
    decay, square, size, quadrature, level, drift, tail = parameters
    time = offset
    after = offset > 0
    offset = np.where(after, offset, 0.0)
    ringing = np.sqrt(abs(square))
    if square >= 0:
        shape = np.cos(ringing * offset) + quadrature * np.sin(ringing * offset)
    else:
        shape = np.cosh(ringing * offset) + quadrature * np.sinh(ringing * offset)
    response = size * (1 - np.exp(-decay * offset) * shape)
    return level + drift * time + np.where(after, response + tail * offset, 0.0)


def damping(offset, value):
    """Damping ratio and natural frequency (rad/s) of the pole pair that a step excites.

    Several starting frequencies are tried, because a fit started far from the ringing
    settles on the slow drift instead.
    """
    if offset.size < 20 or np.ptp(value) <= 0:
        raise measure.MeasureError("no step response to fit")
    span = np.ptp(value)
    scale = np.array([1e9, 1e18, span, 1.0, 1.0, span * 1e9, span * 1e9])
    size = value[-1] - value[0]
    best = None
    for start_hz in (150e6, 300e6, 600e6, 1.2e9):
        ringing = 2 * np.pi * start_hz
        guess = np.array([ringing * 0.5, ringing**2, size, 0.5, value[0], 0.0, 0.0]) / scale
        result = least_squares(
            lambda q: (damped(q * scale, offset) - value) / span,
            guess,
            bounds=([0, -np.inf, -np.inf, -np.inf, -np.inf, -np.inf, -np.inf], np.inf),
        )
        if best is None or result.cost < best.cost:
            best = result
    decay, square = best.x[0] * scale[0], best.x[1] * scale[1]
    rms = float(np.sqrt(np.mean(best.fun**2)))
    natural_square = decay**2 + square
    if rms > FIT_RMS_SHARE or decay <= 0 or natural_square <= 0:
        raise measure.MeasureError(f"the step response does not fit one decaying pole pair (rms {rms:.3f} of its span)")
    natural = float(np.sqrt(natural_square))
    return decay / natural, natural, rms


def margin_of_damping(zeta):
    """Phase margin (deg) of the loop w^2/(s(s + 2 zeta w)) that has this damping."""
    crossover = np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    return float(np.degrees(np.arctan2(2 * zeta, crossover)))


def crossover(frequency, ratio):
    """Unity-gain frequency and phase margin (deg) of a return ratio, the worst crossing if several."""
    magnitude = np.abs(ratio)
    falling = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise measure.MeasureError("the loop's return ratio never falls through one")
    phase = np.unwrap(np.angle(ratio))
    found = []
    for index in falling:
        pick = slice(index, index + 2)
        at = np.interp(0.0, np.log(magnitude[pick][::-1]), np.log(frequency[pick][::-1]))
        found.append((float(180 + np.degrees(np.interp(at, np.log(frequency), phase))), float(np.exp(at))))
    margin, frequency_hz = min(found)
    return frequency_hz, margin


def loop_estimate(frequency, impedance, conductance):
    """Return ratio of the regulator's loop seen from its output port, with its crossover and margin.

    The cell senses vring inside, so no port breaks the loop. The port admittance Y is the
    open-loop admittance Yo plus the feedback's transadmittance, and T = (Y - Yo)/Yo. Yo is
    the capacitance that Y shows where the loop has died, with a conductance between the
    ring's alone and the port's own at CAP_CHECK_HZ, and each figure is the less favourable
    of the two ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * frequency
    top = admittance[-1].imag / omega[-1]
    check = int(np.argmin(np.abs(frequency - CAP_CHECK_HZ)))
    if abs(admittance[check].imag / omega[check] / top - 1) > CAP_SPREAD:
        raise measure.MeasureError("the port's capacitance is not flat at the top of the sweep")
    port_conductance = admittance[check].real
    if not port_conductance >= conductance > 0:
        raise measure.MeasureError(
            f"the port shows {port_conductance:.3e} S at {CAP_CHECK_HZ:.0e} Hz, under the ring's {conductance:.3e} S"
        )

    ring_only = conductance + 1j * omega * top
    with_port = port_conductance + 1j * omega * top
    fc_ring, pm_ring = crossover(frequency, (admittance - ring_only) / ring_only)
    fc_port, pm_port = crossover(frequency, (admittance - with_port) / with_port)
    return {
        "fc_hz": min(fc_ring, fc_port),
        "pm_deg": min(pm_ring, pm_port),
        "fc_ring_hz": fc_ring,
        "pm_port_deg": pm_port,
        "g_port_s": float(port_conductance),
        "dc_gain": float(np.abs((admittance[0] - ring_only[0]) / ring_only[0])),
        "c_port_f": float(top),
    }


def measure_run(corner, folder, name, vctrl, bands):
    """Ring run of one vctrl: the ring's load and its averaged step response at each band."""
    folder = Path(folder) / name
    _, _, shunt = spice.run_shunts(lambda value: ring_deck(corner, vctrl, bands, value), folder, name, SHUNTS)
    waves = rawfile.read(folder / "loop.raw")
    time = waves["time"]
    spans = schedule(len(bands))
    if time[-1] < spans[-1][2] * (1 - 1e-6):
        raise measure.MeasureError(f"{name}: run stopped at {time[-1]:.3e} s")
    node = waves["v(ph0)"]

    drawn = [0.0] + step_levels(len(bands))
    results = []
    for index, (band, (_, step, end)) in enumerate(zip(bands, spans)):
        around = (time > step - BEFORE_S - 0.5e-9) & (time < end)
        level = (node[around].max() + node[around].min()) / 2
        clocks = measure.crossings(time, node, level, "rising")
        inside = clocks[(clocks > step - BEFORE_S - 0.5e-9) & (clocks < end)]
        if inside.size < 4:
            raise measure.MeasureError(f"{name}: band {band} has no running ring around its step")
        period = float(np.median(np.diff(inside)))
        grid = np.arange(step - BEFORE_S, end - period, GRID_S)
        vring = moving_mean(time, waves["v(vring)"], period, grid)
        current = moving_mean(time, waves["i(vsense)"], period, grid)
        before = grid < step
        conductance, capacitance, misfit = ring_load(grid, vring, current)
        if conductance <= 0:
            raise measure.MeasureError(f"{name}: band {band} gives a ring conductance of {conductance:.3e} S")
        results.append({
            "band": band,
            "f_ring_hz": 1 / period,
            "v_v": float(vring[before].mean()),
            "i_a": float(current[before].mean()),
            "g_s": conductance,
            "c_f": capacitance,
            "misfit_a": misfit,
            "response": (grid[::FIT_EVERY] - step, vring[::FIT_EVERY]),
            "swing_v": float(np.ptp(vring[~before])),
            "drawn_before_a": drawn[index],
            "drawn_after_a": drawn[index + 1],
            "shunt": shunt,
        })
    return results


def linear_run(corner, folder, name, vctrl, load):
    """Port impedance and step of the regulator with the ring's linear load."""
    folder = Path(folder) / name
    spice.run(linear_deck(corner, vctrl, load), folder, name)
    port = np.loadtxt(folder / "port.txt", ndmin=2)
    if port.shape[0] < AC_POINTS or port.shape[1] < 3:
        raise measure.MeasureError(f"{name}: the .ac table is short")
    estimate = loop_estimate(port[:, 0], port[:, 1] + 1j * port[:, 2], load["g_s"])
    step = np.loadtxt(folder / "step.txt", ndmin=2)
    time, vring = step[:, 0], step[:, 1]
    period = 1 / load["f_ring_hz"]
    grid = np.arange(LINEAR_STEP_AT_S - BEFORE_S, LINEAR_STOP_S - period / 2, GRID_S)
    # the same one-period mean as on the running ring, so the two responses compare
    smooth = moving_mean(time, vring, period, grid)
    before = grid < LINEAR_STEP_AT_S
    estimate["swing_v"] = float(np.ptp(smooth[~before]))
    estimate["response"] = (grid[::FIT_EVERY] - LINEAR_STEP_AT_S, smooth[::FIT_EVERY])
    return estimate


def _measure_job(job):
    return measure_run(*job)


def _linear_job(job):
    return linear_run(*job)


def side_by_side(function, jobs):
    count = max(1, min(JOBS, len(jobs)))
    if count == 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=count) as pool:
        return list(pool.map(function, jobs))


def main():
    corner = spice.corner()
    folder = spice.workdir("reg_loop")
    runs = points(corner["vdd"])

    measured = side_by_side(_measure_job, [(corner, folder, name, vctrl, bands) for name, vctrl, bands in runs])

    jobs, keys = [], []
    for (name, vctrl, _), loads in zip(runs, measured):
        for load in loads:
            jobs.append((corner, folder, f"{name}_b{load['band']}", vctrl, load))
            keys.append((name, load))
    estimates = side_by_side(_linear_job, jobs)

    rows = []
    for (name, load), estimate in zip(keys, estimates):
        row = {"point": name, **load}
        row.update(pm_ac_deg=estimate["pm_deg"], fc_hz=estimate["fc_hz"], dc_gain=estimate["dc_gain"])
        row.update(c_port_f=estimate["c_port_f"], fc_ring_hz=estimate["fc_ring_hz"])
        row.update(pm_port_deg=estimate["pm_port_deg"], g_port_s=estimate["g_port_s"])
        row["swing_ratio"] = load["swing_v"] / estimate["swing_v"]
        row.update(zeta=np.nan, fn_hz=np.nan, pm_step_deg=np.nan, fit_rms=np.nan, pm_linear_deg=np.nan)

        # step cross-check where the loop rings
        if row["pm_ac_deg"] < RINGING_MARGIN_DEG:
            zeta, natural, rms = damping(*load["response"])
            row.update(zeta=zeta, fn_hz=natural / (2 * np.pi), pm_step_deg=margin_of_damping(zeta), fit_rms=rms)
            row["pm_linear_deg"] = margin_of_damping(damping(*estimate["response"])[0])
        row["step_shift_deg"] = row["pm_step_deg"] - row["pm_linear_deg"]
        rows.append(row)

    for row in rows:
        label = f"b{row['band']}" if row["point"] == "centre" else f"{row['point']}_b{row['band']}"
        print(f"pm_{label}_deg = {row['pm_ac_deg']:.2f}")
        print(f"fc_{label}_mhz = {row['fc_hz'] / 1e6:.1f}")
        print(f"g_ring_{label}_ms = {row['g_s'] * 1e3:.4f}")
    print(f"runs_second_shunt = {sum(loads[0]['shunt'] != SHUNTS[0] for loads in measured)}")
    print(f"pm_deg = {min(row['pm_ac_deg'] for row in rows):.2f}")
    print(f"fc_mhz = {min(row['fc_hz'] for row in rows) / 1e6:.1f}")
    print(f"fc_max_mhz = {max(row['fc_hz'] for row in rows) / 1e6:.1f}")
    ringing = [row for row in rows if row["pm_ac_deg"] < RINGING_MARGIN_DEG]
    print(f"step_points = {len(ringing)}")
    if ringing:
        print(f"pm_step_deg = {min(row['pm_step_deg'] for row in ringing):.2f}")
        print(f"pm_step_linear_deg = {min(row['pm_linear_deg'] for row in ringing):.2f}")
        print(f"step_shift_deg = {min(row['step_shift_deg'] for row in ringing):.2f}")
    # ngspice and the fits together, in this process and its workers
    print(f"cpu_s = {spice.cpu_seconds():.1f}")

    columns = (
        "point", "band", "f_ring_hz", "v_v", "i_a", "g_s", "c_f", "misfit_a", "g_port_s", "c_port_f",
        "pm_ac_deg", "pm_port_deg", "fc_hz", "fc_ring_hz", "dc_gain", "zeta", "fn_hz", "pm_step_deg",
        "fit_rms", "pm_linear_deg", "step_shift_deg", "swing_ratio",
    )
    with open(folder / "margins.csv", "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            fields = [row[key] if isinstance(row[key], str) else f"{row[key]:.6g}" for key in columns]
            handle.write(",".join(fields) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, ValueError, OSError) as failure:
        print(f"reg_loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
