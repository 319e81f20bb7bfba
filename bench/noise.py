"""Jitter budget at 4.0 GHz from the ring's impulse sensitivity and .noise of ring devices, regulator and pump."""

import os
import re
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import ring
from model import measure, noise, rawfile, spice

TARGET_HZ = 4.0e9
CANDIDATES = tuple(range(ring.BANDS))
DIVIDE = 16
FREF_HZ = 250e6
CROSSOVER_HZ = 10.4e6
LSB_A = 0.7e-6
CODE_MAX = 63
RESISTANCE = 5e3
C1 = 19e-12
C2 = 0.5e-12

KICKED = "ph0"
MIRROR = "ph2"
KICKS = 25
CHECKS = 5
CHARGE_C = 100e-18
KICK_RISE_S = 1e-12
SPACING_CYCLES = 2
GOLDEN = (np.sqrt(5) - 1) / 2
SETTLE_S = 3.0e-9
RECOVER_CYCLES = 1.0
DRIFT_S = (0.5e-9, 1e-9, 2e-9, 4e-9)
MAX_STEP = "2p"
BIAS_SAMPLES = 16
NOISE_SWEEP = "dec 4 1e5 1e10"
LOOP_SWEEP = "dec 20 1e5 1e9"

RING_PORTS = ("vdd", "vss", "vring", "en", "band2", "band1", "band0") + tuple(f"ph{index}" for index in range(8))
RING_NETS = ("vdd_ring", "0", "vring_ring", "ring_en", "band2", "band1", "band0") + tuple(f"ph{index}" for index in range(8))


def lock_point(corner, folder, target_hz):
    """Band, vctrl, gain and ring current at the target, or at the fastest band's window top when out of reach."""
    controls = ring.window(corner["vdd"])[1:]
    table, cpu = ring.characterise(corner, folder, bands=CANDIDATES, controls=controls)
    curves = table[corner["temp"]]
    centre = [curves[band]["f_hz"][1] for band in CANDIDATES]

    tops = [curves[band]["f_hz"][-1] for band in CANDIDATES]
    if max(tops) < target_hz:
        band = CANDIDATES[int(np.argmax(tops))]
        curve = curves[band]
        vctrl = controls[-1]
        frequency = tops[CANDIDATES.index(band)]
        # the fit's slope at its end point is poorly held, so the top takes the secant from V2
        kvco = float((curve["f_hz"][-1] - curve["f_hz"][-2]) / (controls[-1] - controls[-2]))
        reached = False
    else:
        band = CANDIDATES[ring.chosen_band(centre, target_hz)]
        curve = curves[band]
        vctrl, kvco = ring.lock_point(curve, target_hz)
        frequency = target_hz
        reached = True
    return {"band": band, "vctrl": float(vctrl), "kvco": kvco, "f_hz": frequency,
            "reached": reached, "cpu_s": cpu}


def ring_devices(node):
    """Device lines of the ring cell with a drain or source on the node, as (name, nets, rest)."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()
    inside, devices = False, []
    for line in netlist:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "sislok_ring":
            if tuple(fields[2:]) != RING_PORTS:
                raise measure.MeasureError(f"sislok_ring ports are {fields[2:]}, not {list(RING_PORTS)}")
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0][0] in "Nn" and node in (fields[1], fields[3]):
            devices.append((fields[0], fields[1:5], " ".join(fields[5:]).split("$")[0].strip()))
    if not devices:
        raise measure.MeasureError(f"no device of sislok_ring drives {node}")
    return devices


def top_net(net):
    """Name in the ring decks of a net of the ring cell."""
    if net in RING_PORTS:
        return RING_NETS[RING_PORTS.index(net)]
    return f"xring.{net}"


def kick_phase_plan(index):
    """Planned phase (cycles) of the kick of that index.

    Golden-ratio steps keep the kicks spread over the cycle even when the ring runs a
    little off the planned frequency, where even steps would bunch and leave gaps.
    """
    return (index * GOLDEN) % 1.0


def kick_times(period, count):
    """Kick centres, each SPACING_CYCLES and a golden-ratio share of a cycle after the last."""
    return [SETTLE_S + index * (SPACING_CYCLES + GOLDEN) * period for index in range(count)]


def kick_plan(period):
    """(node, time, charge) of every kick: the main set on one node, then linearity and symmetry checks."""
    main = kick_times(period, KICKS)
    plan = [(KICKED, at, CHARGE_C) for at in main]
    cycles = np.ceil((main[-1] - SETTLE_S) / period) + SPACING_CYCLES

    # the checks fall at even phases, at twice the charge and on a node a quarter cycle on
    for node, charge, offset in ((KICKED, 2 * CHARGE_C, 0.0), (MIRROR, CHARGE_C, 0.25)):
        for index in range(CHECKS):
            phase = ((index + 0.5) / CHECKS + offset) % 1.0
            plan.append((node, SETTLE_S + (cycles + phase) * period, charge))
            cycles += SPACING_CYCLES + 1
    return plan


def kick_source(number, node, at, charge):
    peak = charge / KICK_RISE_S
    return (f"ikick{number} 0 {node} pwl(0 0 {at - KICK_RISE_S:.6e} 0 {at:.6e} {peak:.6e} "
            f"{at + KICK_RISE_S:.6e} 0)")


def kick_deck(corner, lock, plan, stop, nets):
    text = ring.deck(corner, [(lock["band"], lock["vctrl"])])
    sources = "\n".join(kick_source(number, *kick) for number, kick in enumerate(plan))
    saves = " ".join(f"v({net})" for net in [f"clk{number}" for number in range(8)] + sorted(nets))
    replacements = [
        (r"^\.save .*$", f".save {saves} i(vsense)"),
        (r"^\.tran .*$", f".tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}"),
        (r"^\* reltol of 3e-3", f"* charge kicks\n{sources}\n\n* reltol of 3e-3"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda _: replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasureError(f"the ring deck has no single line for {pattern}")
    return text


def edge_train(time, waves, level, start, stop):
    """Merged clock edges of both directions with their position in cycles and direction index."""
    rows = []
    for column, direction in enumerate(("rising", "falling")):
        edges = ring.merged_edges(time, waves, level, start, stop, direction)
        rows.extend((edge, count / 8, column) for count, edge in enumerate(edges))
    return np.array(rows)


def kick_shifts(edges, kicks, period, recover):
    """Edge shift (s) left by each kick, fitted jointly with the period and a slow drift.

    Edges within the recovery time after a kick are left out, because the ring's
    amplitude is still settling there.
    """
    times, cycles, direction = edges[:, 0], edges[:, 1], edges[:, 2]
    kicks = np.asarray(kicks, dtype=float)
    keep = np.ones(times.size, dtype=bool)
    for at in kicks:
        keep &= ~((times > at) & (times < at + recover))
    # the regulator's settling tail bends the edge train, so the drift is a set of decays
    elapsed = cycles * period
    columns = [direction == 0, direction == 1, cycles]
    columns += [np.exp(-elapsed / tau) for tau in DRIFT_S]
    drift = len(columns)
    columns += [times > at for at in kicks]
    matrix = np.column_stack(columns).astype(float)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise measure.MeasureError("the kick fit is singular, some kick has no settled edge after it")
    residual = times[keep] - matrix @ solution
    return solution[drift:], float(solution[2]), float(np.sqrt(np.mean(residual ** 2)))


def kick_phase(time, wave, level, at, period):
    """Phase (rad) of a kick against the last rising crossing of its node before it."""
    crossings = measure.crossings(time, wave, level, "rising")
    before = crossings[crossings < at - KICK_RISE_S]
    if before.size == 0:
        raise measure.MeasureError(f"no rising crossing before the kick at {at:.4e} s")
    return float(np.mod(2 * np.pi * (at - before[-1]) / period, 2 * np.pi))


def run_kicks(job):
    corner, lock, folder = job
    period = 1 / lock["f_hz"]
    plan = kick_plan(period)
    stop = plan[-1][1] + (SPACING_CYCLES + 0.5) * period
    devices = ring_devices(KICKED)
    nets = {KICKED, MIRROR, "vring"} | {top_net(net) for _, terminals, _ in devices for net in terminals}
    nets.discard("0")
    folder = Path(folder)
    _, cpu = spice.run(kick_deck(corner, lock, plan, stop, nets), folder, "kicks")
    waves = rawfile.read(folder / "ring.raw")
    settled = waves["time"] > SETTLE_S
    if not np.any(settled):
        raise measure.MeasureError("the kick run ended before the kicks")
    current = float(np.trapezoid(waves["i(vsense)"][settled], waves["time"][settled])
                    / (waves["time"][settled][-1] - waves["time"][settled][0]))
    return waves, plan, current, cpu


def isf(corner, waves, plan, frequency):
    """Sensitivity (rad/C) at each kick's phase, and the checks of linearity and symmetry."""
    time = waves["time"]
    period = 1 / frequency
    kicks = [at for _, at, _ in plan]
    if time[-1] < kicks[-1] + SPACING_CYCLES * period:
        raise measure.MeasureError(f"the kick run stopped at {time[-1]:.3e} s")
    # the period is read after the last kick, where nothing moves the edges
    fitted = ring.period(time, waves, corner["vdd"] / 2, kicks[-1] + RECOVER_CYCLES * period, time[-1])
    if abs(fitted / period - 1) > 0.02:
        raise measure.MeasureError(f"the ring ran at {1 / fitted / 1e9:.4f} GHz, not near {frequency / 1e9:.4f} GHz")
    start = SETTLE_S - 2 * period
    edges = edge_train(time, waves, corner["vdd"] / 2, start, time[-1])
    shifts, _, residual = kick_shifts(edges, kicks, fitted, RECOVER_CYCLES * fitted)

    level = float(np.mean(waves["v(vring)"][time > start])) / 2
    phases = np.array([kick_phase(time, waves[f"v({node})"], level, at, fitted) for node, at, _ in plan])
    charges = np.array([charge for _, _, charge in plan])
    gain = noise.kick_sensitivity(shifts, charges, fitted)

    main = slice(0, KICKS)
    grid, sensitivity = noise.periodic_grid(phases[main], gain[main])

    def predicted(picked):
        return np.interp(phases[picked], phases[main], gain[main], period=2 * np.pi)

    def departure(picked):
        expected = predicted(picked)
        scale = np.max(np.abs(gain[main]))
        return float(np.max(np.abs(gain[picked] - expected)) / scale * 100)

    double = slice(KICKS, KICKS + CHECKS)
    mirror = slice(KICKS + CHECKS, KICKS + 2 * CHECKS)
    return {
        "grid": grid, "sensitivity": sensitivity, "phases": phases, "gain": gain,
        "period": fitted, "residual_s": residual, "shifts": shifts,
        "linearity_pct": departure(double), "symmetry_pct": departure(mirror),
    }


def bias_points(waves, period, devices, samples=BIAS_SAMPLES):
    """Net voltages of the kicked node's devices at even phases of the last cycle before the first kick."""
    time = waves["time"]
    level = float(np.mean(waves["v(vring)"][time > SETTLE_S / 2])) / 2
    crossings = measure.crossings(time, waves[f"v({KICKED})"], level, "rising")
    before = crossings[crossings < SETTLE_S - period]
    if before.size == 0:
        raise measure.MeasureError("no full cycle before the first kick")
    start = before[-1]
    phases = 2 * np.pi * np.arange(samples) / samples
    nets = sorted({net for _, terminals, _ in devices for net in terminals})
    points = []
    for phase in phases:
        at = start + phase / (2 * np.pi) * period
        values = {}
        for net in nets:
            name = top_net(net)
            values[net] = 0.0 if name == "0" else float(np.interp(at, time, waves[f"v({name})"]))
        points.append(values)
    return phases, points


def device_deck(corner, devices, points):
    """Devices of one node copied once for each bias point, every net held, the node's current sensed."""
    lines = []
    for index, values in enumerate(points):
        lines.append(f"* bias point {index}")
        held = {}
        for net, value in values.items():
            if net == "vss":
                held[net] = "0"
                continue
            held[net] = f"b{index}_{net}"
            small = " ac 1" if net == KICKED else ""
            lines.append(f"vb{index}_{net} b{index}_{net} 0 dc {value:.6f}{small}")
        for name, terminals, rest in devices:
            nets = [held[net] for net in terminals]
            if terminals[0] == KICKED:
                nets[0] = f"d{index}"
            lines.append(f"{name}_{index} {' '.join(nets)} {rest}")
        lines.append(f"vd{index} d{index} b{index}_{KICKED} dc 0")
        lines.append(f"hs{index} out{index} 0 vd{index} 1")
    runs = []
    for index in range(len(points)):
        runs.append(f"noise v(out{index}) vb{index}_{KICKED} {NOISE_SWEEP}")
        runs.append(f"setplot noise{2 * index + 1}")
        runs.append(f"wrdata device{index}.txt onoise_spectrum")
    return f"""sislok ring devices at bias points along the cycle
{spice.header()}
{chr(10).join(lines)}

.control
{chr(10).join(runs)}
.endc
.end
"""


def read_spectrum(path, columns=2):
    """Frequency and densities from a wrdata file (frequency repeated before each vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise measure.MeasureError(f"{path}: {failure}")
    if data.shape[0] < 2 or data.shape[1] != 2 * (columns - 1) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: not a noise spectrum of {columns - 1} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns - 1)]


def run_devices(corner, folder, devices, points):
    folder = Path(folder)
    _, cpu = spice.run(device_deck(corner, devices, points), folder, "devices")
    white, flicker = [], []
    for index in range(len(points)):
        frequency, (density,) = read_spectrum(folder / f"device{index}.txt")
        split = noise.white_flicker(frequency, density ** 2)
        white.append(split[0])
        flicker.append(split[1])
    return np.array(white), np.array(flicker), cpu


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def loop_deck(corner, lock, code):
    """Regulator and pump at the lock point: .noise of vring and of the pump output current, and the detector pulse."""
    vdd = corner["vdd"]
    codes = "\n".join(f"vcode{5 - number} code{5 - number} 0 {vdd * bit}" for number, bit in enumerate(code_bits(code)))
    return f"""sislok regulator and pump noise at the lock point
{spice.header()}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vctrl vctrl 0 dc {lock['vctrl']:.6f} ac 1
Xref vdd 0 bias_en ibias_cp ibias_amp sislok_ref
cibias_cp ibias_cp 0 {{wire_cap}}
cibias_amp ibias_amp 0 {{wire_cap}}

* the ring is replaced by its mean current at the lock point, so that the regulator keeps its bias
Xreg vdd 0 vctrl ibias_amp bias_en vring sislok_reg
iring vring 0 dc {lock['i_ring_a']:.6e}

* pump with both switches on, as during the detector's reset pulse in lock
{codes}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
Xcp vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias_cp bias_en pumpout sislok_cp
vpump pumpout vpumpheld dc 0
vpumpheld vpumpheld 0 dc {lock['vctrl']:.6f}
hpump pumpsense 0 vpump 1

.options rshunt=1e9
.control
op
echo vring_v = $&v(vring)
noise v(vring) vctrl {LOOP_SWEEP}
setplot noise1
wrdata regulator.txt onoise_spectrum inoise_spectrum
noise v(pumpsense) vctrl {LOOP_SWEEP}
setplot noise3
wrdata pump.txt onoise_spectrum
.endc
.end
"""


def detector_deck(corner, code):
    """Detector and pump with aligned reference and feedback edges, for the reset pulse width."""
    vdd = corner["vdd"]
    codes = "\n".join(f"vcode{5 - number} code{5 - number} 0 {vdd * bit}" for number, bit in enumerate(code_bits(code)))
    return f"""sislok detector reset pulse in lock
{spice.header()}.include {spice.ROOT / 'bench' / 'sislok_driver.sp'}
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vhold vctrl 0 {0.57 * vdd:.4f}
{codes}
vref refsource 0 pulse(0 {vdd} 0.1n 20p 20p 0.33n 0.7n)
vfb fbsource 0 pulse(0 {vdd} 0.1n 20p 20p 0.33n 0.7n)
xdriveref refsource ref vdd 0 bench_driver
xdrivefb fbsource fb vdd 0 bench_driver
xpfd vdd 0 ref fb up upb dn dnb sislok_pfd
xref vdd 0 en ibias amp sislok_ref
camp amp 0 {{wire_cap}}
Nampload amp amp 0 0 nmos_lvt nfin=4 l=40n
xcp vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias en vctrl sislok_cp
.options method=trap rshunt=1e9
.tran 1p 1.05n 0 2p
.control
run
let half = {vdd}/2
meas tran up_rise when v(up)=half rise=2
meas tran up_fall when v(up)=half fall=2
meas tran dn_rise when v(dn)=half rise=2
meas tran dn_fall when v(dn)=half fall=2
let pulse_ps = 1e12*((up_fall - up_rise) + (dn_fall - dn_rise))/2
echo pulse_ps = $&pulse_ps
.endc
.end
"""


def run_blocks(corner, lock, code, folder):
    folder = Path(folder)
    log, cpu = spice.run(loop_deck(corner, lock, code), folder, "blocks")
    vring = spice.measures(log, ["vring_v"])["vring_v"]
    frequency, (regulator, referred) = read_spectrum(folder / "regulator.txt", 3)
    pump_frequency, (pump,) = read_spectrum(folder / "pump.txt")
    return {"f": frequency, "vring_noise": regulator, "referred": referred, "vring_v": vring,
            "pump_f": pump_frequency, "pump": pump, "cpu_s": cpu}


def run_detector(job):
    corner, code, folder = job
    log, cpu = spice.run(detector_deck(corner, code), folder, "detector")
    pulse = spice.measures(log, ["pulse_ps"])["pulse_ps"] * 1e-12
    if not 0 < pulse < 1 / FREF_HZ:
        raise measure.MeasureError(f"detector reset pulse of {pulse * 1e12:.1f} ps")
    return pulse, cpu


def dispatch(job):
    kind, arguments = job
    if kind == "kicks":
        return run_kicks(arguments)
    if kind == "detector":
        return run_detector(arguments)
    corner, lock, code, folder, devices, points = arguments
    if kind == "blocks":
        return run_blocks(corner, lock, code, folder)
    return run_devices(corner, folder, devices, points)


def in_band(f, values):
    picked = (f >= noise.BAND_HZ[0] * (1 - 1e-9)) & (f <= noise.BAND_HZ[1] * (1 + 1e-9))
    if not np.any(picked):
        raise measure.MeasureError("no noise point between 1 and 125 MHz")
    return values[picked]


def main():
    started = clock.time()
    corner = spice.corner()
    folder = spice.workdir("noise")
    vdd = corner["vdd"]

    # lock point
    lock = lock_point(corner, folder / "lock", TARGET_HZ)
    cpu = lock["cpu_s"]
    resistance = RESISTANCE * corner["res_scale"]
    icp = noise.pump_current(DIVIDE, CROSSOVER_HZ, resistance, lock["kvco"])
    # the pump's master current is a fraction of vdd over a resistor of the filter's kind
    lsb = LSB_A * (vdd / 0.70) / corner["res_scale"]
    code = int(np.clip(round(icp / lsb), 1, CODE_MAX))
    loop = noise.Loop(resistance, C1 * corner["cap_scale"], C2 * corner["cap_scale"], code * lsb,
                      lock["kvco"], DIVIDE, FREF_HZ)

    # kick run beside the detector run
    jobs = [("kicks", (corner, lock, folder / "kicks")), ("detector", (corner, code, folder / "detector"))]
    with ProcessPoolExecutor(max_workers=2) as pool:
        (waves, plan, current, spent), (pulse, more) = list(pool.map(dispatch, jobs))
    cpu += spent + more
    lock["i_ring_a"] = current
    sensitivity = isf(corner, waves, plan, lock["f_hz"])

    # regulator and pump with the ring's mean current, beside the ring devices at bias points along the cycle
    devices = ring_devices(KICKED)
    phases, points = bias_points(waves, sensitivity["period"], devices)
    jobs = [(kind, (corner, lock, code, folder / kind, devices, points)) for kind in ("blocks", "devices")]
    with ProcessPoolExecutor(max_workers=2) as pool:
        blocks, (white, flicker, spent) = list(pool.map(dispatch, jobs))
    cpu += blocks["cpu_s"] + spent
    blocks["pulse_s"] = pulse
    grid = sensitivity["grid"]
    white_grid = np.interp(grid, phases, white, period=2 * np.pi)
    flicker_grid = np.interp(grid, phases, flicker, period=2 * np.pi)

    # phase noise by source
    carrier = 1 / sensitivity["period"]
    f = np.logspace(5, 9, 481)
    ring_open = noise.ring_phase_noise(f, sensitivity["sensitivity"], white_grid, flicker_grid, nodes=8)
    vring_density = np.exp(np.interp(np.log(f), np.log(blocks["f"]), np.log(blocks["vring_noise"] ** 2)))
    # vring noise is referred to vctrl at 100 kHz, because Kvco is measured on vctrl at DC
    regulator_gain = blocks["vring_noise"][0] / blocks["referred"][0]
    regulator_open = noise.control_phase_noise(f, vring_density / regulator_gain ** 2, lock["kvco"])
    pump_density = np.exp(np.interp(np.log(f), np.log(blocks["pump_f"]), np.log(blocks["pump"] ** 2)))
    # the pump conducts only for the reset pulse, so its noise is scaled by the pulse's duty,
    # which overstates its flicker part (that scales with the duty squared)
    duty = blocks["pulse_s"] * FREF_HZ
    resistor_open = noise.control_phase_noise(f, noise.resistor_density(loop, corner["temp"])(f), lock["kvco"])
    terms = {
        "ring": noise.closed(f, ring_open, loop),
        "regulator": noise.closed(f, regulator_open, loop),
        "pump": noise.pump_phase_noise(f, pump_density * duty, loop),
        "filter resistor": noise.closed(f, resistor_open, loop),
    }
    jitters = {name: noise.jitter(f, s_phi, carrier) * 1e12 for name, s_phi in terms.items()}
    white_only = noise.ring_phase_noise(f, sensitivity["sensitivity"], white_grid, 0 * flicker_grid, nodes=8)
    ring_white = noise.jitter(f, noise.closed(f, white_only, loop), carrier) * 1e12
    total = float(np.sqrt(sum(value ** 2 for value in jitters.values())))
    referred = in_band(blocks["f"], blocks["referred"])

    prefix = "" if lock["reached"] else "reach_"
    print(f"target_reached = {int(lock['reached'])}")
    print(f"{prefix}carrier_ghz = {carrier / 1e9:.4f}")
    print(f"{prefix}band = {lock['band']}")
    print(f"{prefix}vctrl_v = {lock['vctrl']:.4f}")
    print(f"{prefix}kvco_ghz_per_v = {lock['kvco'] / 1e9:.4f}")
    print(f"{prefix}code = {code}")
    print(f"{prefix}crossover_mhz = {loop.crossover() / 1e6:.3f}")
    print(f"{prefix}ring_current_ua = {lock['i_ring_a'] * 1e6:.2f}")
    print(f"{prefix}isf_rms_rad_per_fc = {noise.cycle_rms(sensitivity['sensitivity']) * 1e-15:.5g}")
    print(f"{prefix}isf_mean_rad_per_fc = {noise.cycle_mean(sensitivity['sensitivity']) * 1e-15:.5g}")
    print(f"{prefix}isf_fit_residual_fs = {sensitivity['residual_s'] * 1e15:.3f}")
    print(f"{prefix}isf_linearity_pct = {sensitivity['linearity_pct']:.2f}")
    print(f"{prefix}isf_symmetry_pct = {sensitivity['symmetry_pct']:.2f}")
    print(f"{prefix}reset_pulse_ps = {blocks['pulse_s'] * 1e12:.2f}")
    print(f"{prefix}ring_jitter_ps = {jitters['ring']:.4f}")
    print(f"{prefix}ring_white_jitter_ps = {ring_white:.4f}")
    print(f"{prefix}regulator_noise_nv = {np.max(referred) * 1e9:.3f}")
    print(f"{prefix}regulator_jitter_ps = {jitters['regulator']:.4f}")
    print(f"{prefix}pump_jitter_ps = {jitters['pump']:.4f}")
    print(f"{prefix}resistor_jitter_ps = {jitters['filter resistor']:.4f}")
    print(f"{prefix}jitter_ps = {total:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")

    noise.write_terms(folder / "phase_noise.csv", f, terms, corner["corner"], corner["temp"], carrier)
    with open(folder / "isf.csv", "w") as handle:
        handle.write("node_charge_af,phase_rad,shift_fs,sensitivity_rad_per_fc\n")
        for (node, _, charge), phase, shift, gain in zip(plan, sensitivity["phases"], sensitivity["shifts"], sensitivity["gain"]):
            handle.write(f"{node}_{charge * 1e18:.0f},{phase:.4f},{shift * 1e15:.3f},{gain * 1e-15:.5g}\n")
    with open(folder / "devices.csv", "w") as handle:
        handle.write("phase_rad,white_a2_per_hz,flicker_a2\n")
        for phase, level, slope in zip(phases, white, flicker):
            handle.write(f"{phase:.4f},{level:.4e},{slope:.4e}\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, noise.NoiseError, KeyError, ValueError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
