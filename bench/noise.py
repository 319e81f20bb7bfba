"""Jitter budget at 4.0 GHz from the ring's impulse sensitivity and .noise of the loop's blocks, and the loop's figure of merit."""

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
DRIFT_ORDER = 3
MIN_SIDE_EDGES = 4
MAX_STEP = "2p"
BIAS_SAMPLES = 16
NOISE_SWEEP = "dec 4 1e5 1e10"
LOOP_SWEEP = "dec 20 1e5 1e9"

TRANSITION_POINTS = 5
TRANSITION_START = 0.1
TRACE_DEPTH = 32
TRACE_WINDOW_S = 0.3e-9
SUPPLY_PORTS = ("vdd", "vss")
DETECTOR_PERIOD_S = 0.7e-9
DETECTOR_STOP_S = 1.5e-9
STATIC_WINDOW_S = (0.62e-9, 0.78e-9)
CYCLE_START_S = 0.78e-9

REFERENCE = "xref"
REGULATOR = "xreg"
REGULATOR_PARTS = ("amplifier", "feedback", "mapping", "bias")
PART_NAMES = (("amplifier", "amp"), ("feedback", "fb"), ("mapping", "map"))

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


def cell_devices(cell, path=None):
    """Ports and device lines of a cell, each device as (name, [drain, gate, source, bulk], rest)."""
    netlist = Path(path or os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()
    ports, devices = None, []
    for line in netlist:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            continue
        if ports is not None and fields[0].lower() == ".ends":
            break
        if ports is not None and fields[0][0] in "Nn":
            devices.append((fields[0], fields[1:5], " ".join(fields[5:]).split("$")[0].strip()))
    if ports is None or not devices:
        raise measure.MeasureError(f"{cell} is not in the netlist or has no devices")
    return ports, devices


def ring_devices(node):
    """Device lines of the ring cell with a drain, gate or source on the node, as (name, nets, rest).

    The gate side takes in the fixed load and the band bank, whose gates are the node's
    capacitance, and the next stages' inputs.
    """
    ports, devices = cell_devices("sislok_ring")
    if tuple(ports) != RING_PORTS:
        raise measure.MeasureError(f"sislok_ring ports are {ports}, not {list(RING_PORTS)}")
    picked = [device for device in devices if node in device[1][:3]]
    if not picked:
        raise measure.MeasureError(f"no device of sislok_ring drives {node}")
    return picked


def stack_nets(ports, devices):
    """Inner nets of series stacks: on channels only, never on a gate or a port."""
    gates = {terminals[1] for _, terminals, _ in devices}
    channels = {net for _, terminals, _ in devices for net in (terminals[0], terminals[2])}
    return channels - gates - set(ports)


def joined_nets(devices, net):
    """The net and the nets that always-on pass devices (an nmos gate on vdd, a pmos gate on vss) join to it."""
    group, frontier = {net}, [net]
    while frontier:
        current = frontier.pop()
        for _, (drain, gate, source, _), rest in devices:
            on = (rest.startswith("n") and gate == "vdd") or (rest.startswith("p") and gate == "vss")
            if not on or current not in (drain, source):
                continue
            for other in (drain, source):
                if other not in group and other not in SUPPLY_PORTS:
                    group.add(other)
                    frontier.append(other)
    return group


def driver_devices(devices, nets, stacks):
    """Devices whose channel reaches the nets, directly or through stack nets, but not those between two of the nets."""
    nets = {nets} if isinstance(nets, str) else set(nets)
    found, frontier, seen = [], list(nets), set(nets)
    while frontier:
        current = frontier.pop()
        for device in devices:
            drain, _, source, _ = device[1]
            if current not in (drain, source) or device in found or {drain, source} <= nets:
                continue
            found.append(device)
            for other in (drain, source):
                if other in stacks and other not in seen:
                    seen.add(other)
                    frontier.append(other)
    return found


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
    currents = " ".join(f"i({name})" for name in ("vsense", "vsense_supply", "vsense_buffers", "vsense_reference"))
    replacements = [
        (r"^\.save .*$", f".save {saves} {currents}", 1),
        (r"^\.tran .*$", f".tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}", 1),
        (r"^Xref vdd ", "vsense_reference vdd vdd_reference 0\nXref vdd_reference ", 1),
        (r"^(Xbuf\d|Xbufdiv|Xdummy\d) vdd ", lambda match: f"{match.group(1)} vdd_buffers ", 12),
        (r"^\* reltol of 3e-3", f"* buffer supply\nvsense_buffers vdd vdd_buffers 0\n\n* charge kicks\n{sources}\n\n* reltol of 3e-3", 1),
    ]
    for pattern, replacement, expected in replacements:
        if isinstance(replacement, str):
            replacement = replacement.replace("\\", "\\\\")
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != expected:
            raise measure.MeasureError(f"the ring deck has {count} lines for {pattern}, not {expected}")
    return text


def edge_train(time, waves, level, start, stop):
    """Merged clock edges of both directions with their position in cycles and direction index."""
    rows = []
    for column, direction in enumerate(("rising", "falling")):
        edges = ring.merged_edges(time, waves, level, start, stop, direction)
        rows.extend((edge, count / 8, column) for count, edge in enumerate(edges))
    return np.array(rows)


def kick_shifts(edges, kicks, period, recover):
    """Edge shift (s) left by each kick, each fitted on the edges between its neighbours.

    The regulator can still be settling through the whole run (a tail near 7 ns at ss,
    125 C), so the drift is a cubic in cycles fitted afresh around each kick rather than
    one curve for the run. Edges within the recovery time after a kick are left out,
    because the ring's amplitude is still settling there.
    """
    times, cycles, direction = edges[:, 0], edges[:, 1].copy(), edges[:, 2]
    kicks = np.asarray(kicks, dtype=float)

    # falling edges onto the rising edges' cycle count, so that one drift serves both
    matrix = np.column_stack([direction == 0, direction == 1, cycles]).astype(float)
    offsets = np.linalg.lstsq(matrix, times, rcond=None)[0]
    cycles[direction == 1] += (offsets[1] - offsets[0]) / offsets[2]

    bounds = np.concatenate([[times[0] - period], kicks, [times[-1] + period]])
    shifts, periods, residuals = [], [], []
    for index, at in enumerate(kicks):
        low = bounds[index] + (recover if index else 0.0)
        picked = (times > low) & (times < bounds[index + 2]) & ~((times >= at) & (times < at + recover))
        if min(np.sum(picked & (times < at)), np.sum(picked & (times > at))) < MIN_SIDE_EDGES:
            raise measure.MeasureError(f"the kick at {at:.4e} s has too few settled edges on one side")
        elapsed = cycles[picked] - np.mean(cycles[picked])
        columns = [direction[picked] == 0, direction[picked] == 1]
        columns += [elapsed ** power for power in range(1, DRIFT_ORDER + 1)]
        columns.append(times[picked] > at)
        matrix = np.column_stack(columns).astype(float)
        solution, _, rank, _ = np.linalg.lstsq(matrix, times[picked], rcond=None)
        if rank < matrix.shape[1]:
            raise measure.MeasureError(f"the fit around the kick at {at:.4e} s is singular")
        shifts.append(solution[-1])
        periods.append(solution[2])
        residuals.extend(times[picked] - matrix @ solution)
    return np.array(shifts), float(np.median(periods)), float(np.sqrt(np.mean(np.square(residuals))))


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
    nets = {KICKED, MIRROR, "vring", "vdd"} | {top_net(net) for _, terminals, _ in devices for net in terminals}
    for buffer in buffers(None, corner["vdd"]):
        nets |= set(buffer.saved())
    nets.discard("0")
    folder = Path(folder)
    _, cpu = spice.run(kick_deck(corner, lock, plan, stop, nets), folder, "kicks")
    waves = rawfile.read(folder / "ring.raw")
    settled = waves["time"] > SETTLE_S
    if not np.any(settled):
        raise measure.MeasureError("the kick run ended before the kicks")
    time = waves["time"][settled]
    currents = {name: float(np.trapezoid(waves[f"i({source})"][settled], time) / (time[-1] - time[0]))
                for name, source in (("ring", "vsense"), ("ring and regulator", "vsense_supply"),
                                     ("buffers", "vsense_buffers"), ("reference", "vsense_reference"))}
    return waves, plan, currents, cpu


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


def device_deck(corner, devices, points, node=KICKED):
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
            small = " ac 1" if net == node else ""
            lines.append(f"vb{index}_{net} b{index}_{net} 0 dc {value:.6f}{small}")
        for name, terminals, rest in devices:
            nets = [f"d{index}" if net == node else held[net] for net in terminals]
            lines.append(f"{name}_{index} {' '.join(nets)} {rest}")
        lines.append(f"vd{index} d{index} b{index}_{node} dc 0")
        lines.append(f"hs{index} out{index} 0 vd{index} 1")
    runs = []
    for index in range(len(points)):
        runs.append(f"noise v(out{index}) vb{index}_{node} {NOISE_SWEEP}")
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


class Placed:
    """One instance of a cell in a run: its devices, and its nets' waveforms by the cell's own names."""

    def __init__(self, cell, prefix, nets, vdd, waves=None):
        self.ports, self.devices = cell_devices(cell)
        if len(nets) != len(self.ports):
            raise measure.MeasureError(f"{prefix} has {len(nets)} nets for the {len(self.ports)} ports of {cell}")
        self.top = dict(zip(self.ports, nets))
        self.prefix, self.vdd, self.waves = prefix, vdd, waves
        self.stacks = stack_nets(self.ports, self.devices)
        self.supplies = {port for port in self.ports if port in SUPPLY_PORTS}

    def name(self, net):
        return self.top.get(net, f"{self.prefix}.{net}")

    def saved(self):
        nets = {net for _, terminals, _ in self.devices for net in terminals} | set(self.ports)
        return sorted({self.name(net) for net in nets} - {"0"})

    def wave(self, net):
        name = self.name(net)
        if name == "0":
            return np.zeros_like(self.waves["time"])
        if f"v({name})" not in self.waves:
            raise measure.MeasureError(f"v({name}) is not in the waveforms")
        return self.waves[f"v({name})"]


def buffers(waves, vdd):
    """The clock buffer of ph0 and the divider's buffer, as the ring deck places them."""
    return [Placed("sislok_buf", "xbuf0", ["vdd", "0", "ph0", "ph4", "clk0"], vdd, waves),
            Placed("sislok_buf", "xbufdiv", ["vdd", "0", "ph0", "ph4", "divclk"], vdd, waves)]


def detector(waves, vdd):
    return Placed("sislok_pfd", "xpfd", ["vdd", "0", "ref", "fb", "up", "upb", "dn", "dnb"], vdd, waves)


def last_crossing(time, wave, level, before, after):
    """Latest crossing of the level in either direction between after and before, as (time, direction)."""
    found = None
    for direction in ("rising", "falling"):
        crossings = measure.crossings(time, wave, level, direction)
        crossings = crossings[(crossings < before) & (crossings > after)]
        if crossings.size and (found is None or crossings[-1] > found[0]):
            found = (float(crossings[-1]), direction)
    return found


def edge(placed, net, direction, after):
    """First crossing of VDD/2 by the net in that direction after the given time."""
    crossings = measure.crossings(placed.waves["time"], placed.wave(net), placed.vdd / 2, direction)
    crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise measure.MeasureError(f"{placed.name(net)} has no {direction} edge after {after:.4e} s")
    return float(crossings[0])


def trace(placed, net, direction, at, stops):
    """Transitions (net, direction, crossing) that time an edge of the net, back to an input port.

    Each step takes the input of the net's drivers that crossed VDD/2 last before the net
    did, since that input set the net's timing.
    """
    time = placed.waves["time"]
    chain = []
    for _ in range(TRACE_DEPTH):
        chain.append((net, direction, at))
        group = joined_nets(placed.devices, net)
        inputs = {terminals[1] for _, terminals, _ in driver_devices(placed.devices, group, placed.stacks)}
        inputs -= group | placed.stacks | placed.supplies
        latest = None
        for candidate in sorted(inputs):
            found = last_crossing(time, placed.wave(candidate), placed.vdd / 2, at, at - TRACE_WINDOW_S)
            if found and (latest is None or found[0] > latest[2]):
                latest = (candidate, found[1], found[0])
        if latest is None:
            raise measure.MeasureError(f"no input of {placed.name(net)} switched before its edge at {at:.4e} s")
        net, direction, at = latest
        if net in stops:
            return chain
    raise measure.MeasureError(f"the trace in {placed.prefix} reached no input in {TRACE_DEPTH} steps")


def transition_times(placed, net, direction, at):
    """Bias-point times from the start of a transition, a tenth of its swing from the rail, to its crossing."""
    time = placed.waves["time"]
    wave = placed.wave(net)
    window = (time > at - TRACE_WINDOW_S) & (time < at)
    if not np.any(window):
        raise measure.MeasureError(f"no samples of {placed.name(net)} before {at:.4e} s")
    rail = np.min(wave[window]) if direction == "rising" else np.max(wave[window])
    level = rail + 2 * TRANSITION_START * (placed.vdd / 2 - rail)
    starts = measure.crossings(time, wave, level, direction)
    starts = starts[(starts < at) & (starts > at - TRACE_WINDOW_S)]
    start = starts[-1] if starts.size else time[window][0]
    return np.linspace(start, at, TRANSITION_POINTS)


def transition_copies(placed, chain):
    """Driver devices, node and held net voltages at each bias point of each transition, with the points' weights.

    The last point of each transition is its crossing, where its charging current is read.
    """
    time = placed.waves["time"]
    copies, weights = [], []
    for net, direction, at in chain:
        group = joined_nets(placed.devices, net)
        devices = driver_devices(placed.devices, group, placed.stacks)
        nets = {terminal for _, terminals, _ in devices for terminal in terminals} - placed.stacks - group
        nets = sorted(nets | {net})
        nodes = (net, *sorted(group - {net}))
        times = transition_times(placed, net, direction, at)
        for point in times:
            values = {name: float(np.interp(point, time, placed.wave(name))) for name in nets}
            copies.append((devices, nodes, values))
        weights.extend(noise.trapezoid_weights(times))
    return copies, np.array(weights)


def detector_chain(placed):
    """Transitions that time the pump's charge in the second reference cycle, each with the square of its weight in it.

    The pump's source switch follows upb and its sink switch dn, so the charge goes with
    the up pulse's end less its start, less the down pulse's end less its start. The ends
    come from one reset chain, so a transition on both end paths and on no start path
    moves the charge by nothing.
    """
    up_start = edge(placed, "upb", "falling", CYCLE_START_S)
    down_start = edge(placed, "dn", "rising", CYCLE_START_S)
    paths = (
        (-1, trace(placed, "upb", "falling", up_start, ("ref", "fb"))),
        (1, trace(placed, "upb", "rising", edge(placed, "upb", "rising", up_start), ("ref", "fb"))),
        (1, trace(placed, "dn", "rising", down_start, ("ref", "fb"))),
        (-1, trace(placed, "dn", "falling", edge(placed, "dn", "falling", down_start), ("ref", "fb"))),
    )
    return signed_transitions(paths)


def signed_transitions(paths):
    """Each transition of the signed paths once, with the square of its summed sign, and the count of those that cancel."""
    steps, signs = {}, {}
    for sign, path in paths:
        for step in path:
            key = (step[0], round(step[2] * 1e15))
            steps[key] = step
            signs[key] = signs.get(key, 0) + sign
    chain = [steps[key] for key in steps if signs[key]]
    factors = [signs[key] ** 2 for key in steps if signs[key]]
    return chain, factors, len(steps) - len(chain)


def edge_deck(copies, gains=None):
    """Driver devices copied at each bias point, their other nets held and their node's current sensed.

    A node is a net with the nets that always-on pass devices join to it, tied together
    and held at the net's voltage, so the pass devices' own noise stays inside the node.
    Without gains the deck prints each sensed current at the operating point, and with
    gains it runs one .noise of the currents' weighted sum.
    """
    lines = []
    for index, (devices, nodes, values) in enumerate(copies):
        lines.append(f"* bias point {index}, {' '.join(nodes)}")
        for net, value in values.items():
            lines.append(f"vb{index}_{net} b{index}_{net} 0 dc {value:.6f}")
        for name, terminals, rest in devices:
            nets = [f"d{index}" if net in nodes else f"b{index}_{net}" if net in values else f"s{index}_{net}"
                    for net in terminals]
            lines.append(f"{name}_{index} {' '.join(nets)} {rest}")
        lines.append(f"vd{index} d{index} b{index}_{nodes[0]} dc 0{' ac 1' if index == 0 else ''}")
    if gains is None:
        control = ["op"] + [f"echo current{index} = $&i(vd{index})" for index in range(len(copies))]
    else:
        for index, gain in enumerate(gains):
            lines.append(f"hsum{index} sum{index} {f'sum{index - 1}' if index else 0} vd{index} {gain:.6e}")
        control = [f"noise v(sum{len(copies) - 1}) vd0 {NOISE_SWEEP}", "setplot noise1", "wrdata edges.txt onoise_spectrum"]
    return f"""sislok edge drivers at bias points along their transitions
{spice.header()}
{chr(10).join(lines)}

.control
{chr(10).join(control)}
.endc
.end
"""


def run_edges(job):
    """Edge jitter of each group of transitions: white variance (s^2), flicker coefficient (s^2) and CPU seconds.

    Each bias point's noise is weighted by its share of the transition over the square of
    the charging current at the crossing, so that one .noise gives the group's sum.
    """
    groups, folder = job
    folder = Path(folder)
    copies = [copy for group in groups.values() for copy in group[0]]
    log, cpu = spice.run(edge_deck(copies), folder / "currents", "currents")
    found = spice.measures(log, [f"current{index}" for index in range(len(copies))])
    currents = np.array([found[f"current{index}"] for index in range(len(copies))])
    results, offset = {}, 0
    for name, (group, weights) in groups.items():
        crossing = np.abs(currents[offset:offset + len(group)])
        offset += len(group)
        ends = np.cumsum([TRANSITION_POINTS] * (len(group) // TRANSITION_POINTS)) - 1
        if len(group) % TRANSITION_POINTS or np.any(crossing[ends] <= 0):
            raise measure.MeasureError(f"{name}: a transition has no charging current at its crossing")
        charging = np.repeat(crossing[ends], TRANSITION_POINTS)
        run = folder / name.replace(" ", "_")
        _, spent = spice.run(edge_deck(group, np.sqrt(weights) / charging), run, "edges")
        cpu += spent
        frequency, (density,) = read_spectrum(run / "edges.txt")
        white, flicker = noise.white_flicker(frequency, density ** 2)
        span = max(np.sum(weights[start:start + TRANSITION_POINTS]) for start in range(0, len(group), TRANSITION_POINTS))
        results[name] = (*noise.edge_jitter(white, flicker, span), len(group) // TRANSITION_POINTS)
    return results, cpu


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
noise v(vring) vctrl {LOOP_SWEEP} 1
setplot noise1
write regulator.raw
noise v(pumpsense) vctrl {LOOP_SWEEP} 1
setplot noise3
write pump.raw
.endc
.end
"""


def detector_deck(corner, code):
    """Detector and pump with aligned reference and feedback edges, for the reset pulse, the edges' paths and the supply currents."""
    vdd = corner["vdd"]
    codes = "\n".join(f"vcode{5 - number} code{5 - number} 0 {vdd * bit}" for number, bit in enumerate(code_bits(code)))
    saves = " ".join(f"v({net})" for net in detector(None, vdd).saved())
    return f"""sislok detector reset pulse in lock
{spice.header()}.include {spice.ROOT / 'bench' / 'sislok_driver.sp'}
vsupply vdd 0 {vdd}
vsense_detector vdd vdd_detector 0
vsense_pump vdd vdd_pump 0
ven en 0 {vdd}
vhold vctrl 0 {0.57 * vdd:.4f}
{codes}
vref refsource 0 pulse(0 {vdd} 0.1n 20p 20p 0.33n {DETECTOR_PERIOD_S:.4e})
vfb fbsource 0 pulse(0 {vdd} 0.1n 20p 20p 0.33n {DETECTOR_PERIOD_S:.4e})
xdriveref refsource ref vdd 0 bench_driver
xdrivefb fbsource fb vdd 0 bench_driver
xpfd vdd_detector 0 ref fb up upb dn dnb sislok_pfd
xref vdd 0 en ibias amp sislok_ref
camp amp 0 {{wire_cap}}
Nampload amp amp 0 0 nmos_lvt nfin=4 l=40n
xcp vdd_pump 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias en vctrl sislok_cp
.options method=trap rshunt=1e9
.save {saves} i(vsense_detector) i(vsense_pump)
.tran 1p {DETECTOR_STOP_S:.4e} 0 2p
.control
run
write detector.raw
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


def device_totals(waves):
    """Vectors of .noise by device that hold a device's total: each is the name that starts every one of its parts."""
    names = [name for name in waves if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not totals or "onoise_spectrum" not in waves:
        raise measure.MeasureError("the noise run holds no contribution by device")
    return totals


def device_parts(waves, prefix):
    """Output noise density of the devices whose names hold the prefix, and of all others, from .noise by device."""
    totals = device_totals(waves)
    picked = sum((waves[name] ** 2 for name in totals if prefix in name), np.zeros_like(waves["onoise_spectrum"]))
    rest = sum((waves[name] ** 2 for name in totals if prefix not in name), np.zeros_like(waves["onoise_spectrum"]))
    if not np.allclose(np.sqrt(picked + rest), waves["onoise_spectrum"], rtol=0.01, atol=0.0):
        raise measure.MeasureError("the devices' noise does not add up to the output noise")
    return np.sqrt(picked), np.sqrt(rest)


def device_path(vector):
    """Instance path and own name of the device of a noise vector, in lower case.

    ngspice names a device inside a subcircuit by its element letter, the instances and
    its own name (onoise_r.xreg.rfbtop), and one at the top by its own name alone.
    """
    fields = vector.removeprefix("onoise_").lower().split(".")
    if len(fields) == 1:
        path, name = (), fields[0]
    else:
        letter, *path, name = fields
        if len(letter) != 1 or not name.startswith(letter) or not all(path):
            raise measure.MeasureError(f"{vector} is not a device's noise vector")
    if len(name) < 2:
        raise measure.MeasureError(f"{vector} is not a device's noise vector")
    return tuple(path), name


def regulator_parts(waves, regulator=REGULATOR, reference=REFERENCE):
    """Output noise density of the reference and of each part of the regulator, from .noise by device.

    A regulator device's part is set by its own name after the element letter, so that a
    device inside a subcircuit of the regulator is placed by its own name too. Devices
    outside both instances (the pump's, in the loop deck) are kept apart as other.
    """
    totals = device_totals(waves)
    zero = np.zeros_like(waves["onoise_spectrum"])
    powers = {name: zero.copy() for name in ("reference", *REGULATOR_PARTS, "other")}
    paths = {vector: device_path(vector) for vector in totals}
    for instance in (reference, regulator):
        if not any(path[:1] == (instance,) for path, _ in paths.values()):
            raise measure.MeasureError(f"the noise run holds no device of {instance}")
    for vector, (path, name) in paths.items():
        if path[:1] == (reference,):
            part = "reference"
        elif path[:1] == (regulator,):
            part = next((part for part, start in PART_NAMES if name[1:].startswith(start)), "bias")
        else:
            part = "other"
        powers[part] = powers[part] + waves[vector] ** 2
    if not np.allclose(np.sqrt(sum(powers.values())), waves["onoise_spectrum"], rtol=0.01, atol=0.0):
        raise measure.MeasureError("the parts' noise does not add up to the output noise")
    return {part: np.sqrt(power) for part, power in powers.items()}


def run_blocks(corner, lock, code, folder):
    folder = Path(folder)
    log, cpu = spice.run(loop_deck(corner, lock, code), folder, "blocks")
    vring = spice.measures(log, ["vring_v"])["vring_v"]
    regulator = rawfile.read(folder / "regulator.raw")
    pump = rawfile.read(folder / "pump.raw")
    parts = regulator_parts(regulator)
    reference = parts.pop("reference")
    own = np.sqrt(sum(density ** 2 for density in parts.values()))
    pump_reference, pump_own = device_parts(pump, ".xref.")
    return {"f": regulator["frequency"], "vring_noise": regulator["onoise_spectrum"],
            "referred": regulator["inoise_spectrum"], "vring_own": own, "vring_reference": reference,
            "vring_parts": parts,
            "vring_v": vring, "pump_f": pump["frequency"], "pump": pump_own, "pump_reference": pump_reference,
            "cpu_s": cpu}


def cycle_current(time, current, fref):
    """Mean supply current at the reference rate from one detector cycle: the quiet current, plus the
    charge above it in a cycle at the reference rate."""
    quiet = (time >= STATIC_WINDOW_S[0]) & (time <= STATIC_WINDOW_S[1])
    cycle = (time >= CYCLE_START_S) & (time <= CYCLE_START_S + DETECTOR_PERIOD_S)
    if np.sum(quiet) < 2 or np.sum(cycle) < 2 or time[-1] < CYCLE_START_S + DETECTOR_PERIOD_S:
        raise measure.MeasureError("the detector run does not hold a quiet span and a whole cycle")
    static = np.trapezoid(current[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    charge = np.trapezoid(current[cycle] - static, time[cycle])
    return float(static + charge * fref)


def run_detector(job):
    corner, code, folder = job
    folder = Path(folder)
    log, cpu = spice.run(detector_deck(corner, code), folder, "detector")
    pulse = spice.measures(log, ["pulse_ps"])["pulse_ps"] * 1e-12
    if not 0 < pulse < 1 / FREF_HZ:
        raise measure.MeasureError(f"detector reset pulse of {pulse * 1e12:.1f} ps")
    waves = rawfile.read(folder / "detector.raw")
    currents = {name: cycle_current(waves["time"], waves[f"i({source})"], FREF_HZ)
                for name, source in (("detector", "vsense_detector"), ("pump", "vsense_pump"))}
    return pulse, currents, waves, cpu


def dispatch(job):
    kind, arguments = job
    if kind == "kicks":
        return run_kicks(arguments)
    if kind == "detector":
        return run_detector(arguments)
    if kind == "edges":
        return run_edges(arguments)
    corner, lock, code, folder, devices, points = arguments
    if kind == "blocks":
        return run_blocks(corner, lock, code, folder)
    return run_devices(corner, folder, devices, points)


def edge_groups(kick_waves, detector_waves, vdd):
    """Transitions of the clock buffer of ph0, the divider's buffer and the detector, with their copies.

    The buffers are traced from an edge before the first kick.
    """
    chains = {}
    for name, placed in zip(("buffer", "divider buffer"), buffers(kick_waves, vdd)):
        rising = measure.crossings(kick_waves["time"], placed.wave("out"), vdd / 2, "rising")
        rising = rising[rising < SETTLE_S - KICK_RISE_S]
        if rising.size == 0:
            raise measure.MeasureError(f"{placed.top['out']} has no rising edge before the first kick")
        chains[name] = (placed, trace(placed, "out", "rising", float(rising[-1]), ("in", "inb")))
    placed = detector(detector_waves, vdd)
    chain, factors, shared = detector_chain(placed)
    chains["detector"] = (placed, chain)
    groups = {name: transition_copies(placed, chain) for name, (placed, chain) in chains.items()}
    copies, weights = groups["detector"]
    groups["detector"] = (copies, weights * np.repeat(factors, TRANSITION_POINTS))
    return groups, {name: chain for name, (_, chain) in chains.items()}, shared


def on_grid(f, source_f, density):
    """A noise density (per root hertz) as a power density on the frequency grid, by log interpolation."""
    power = np.maximum(np.asarray(density, dtype=float) ** 2, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(source_f), np.log(power)))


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
        (waves, plan, currents, spent), (pulse, more, detector_waves, spent_more) = list(pool.map(dispatch, jobs))
    cpu += spent + spent_more
    currents.update(more)
    lock["i_ring_a"] = currents["ring"]
    sensitivity = isf(corner, waves, plan, lock["f_hz"])

    # regulator and pump with the ring's mean current, the ring devices at bias points along
    # the cycle, and the drivers of the buffers' and detector's edges along their transitions
    devices = ring_devices(KICKED)
    phases, points = bias_points(waves, sensitivity["period"], devices)
    groups, chains, shared = edge_groups(waves, detector_waves, vdd)
    jobs = [(kind, (corner, lock, code, folder / kind, devices, points)) for kind in ("blocks", "devices")]
    jobs.append(("edges", (groups, folder / "edges")))
    with ProcessPoolExecutor(max_workers=2) as pool:
        blocks, (white, flicker, spent), (edges, spent_more) = list(pool.map(dispatch, jobs))
    cpu += blocks["cpu_s"] + spent + spent_more
    blocks["pulse_s"] = pulse
    grid = sensitivity["grid"]
    white_grid = np.interp(grid, phases, white, period=2 * np.pi)
    flicker_grid = np.interp(grid, phases, flicker, period=2 * np.pi)

    # phase noise by source
    carrier = 1 / sensitivity["period"]
    f = np.logspace(5, 9, 481)
    ring_open = noise.ring_phase_noise(f, sensitivity["sensitivity"], white_grid, flicker_grid, nodes=8)
    # vring noise is referred to vctrl at 100 kHz, because Kvco is measured on vctrl at DC
    regulator_gain = blocks["vring_noise"][0] / blocks["referred"][0]

    def through_regulator(density):
        referred = on_grid(f, blocks["f"], density) / regulator_gain ** 2
        return noise.closed(f, noise.control_phase_noise(f, referred, lock["kvco"]), loop)

    # the pump conducts only for the reset pulse, so its noise is scaled by the pulse's duty,
    # which overstates its flicker part (that scales with the duty squared)
    duty = blocks["pulse_s"] * FREF_HZ
    pump_density = on_grid(f, blocks["pump_f"], blocks["pump"]) * duty
    reference_pump = on_grid(f, blocks["pump_f"], blocks["pump_reference"]) * duty
    resistor_open = noise.control_phase_noise(f, noise.resistor_density(loop, corner["temp"])(f), lock["kvco"])
    clock_buffer = noise.edge_phase_noise(f, *edges["buffer"][:2], carrier, carrier)
    divider_buffer = noise.edge_phase_noise(f, *edges["divider buffer"][:2], FREF_HZ, FREF_HZ)
    detector_edges = noise.edge_phase_noise(f, *edges["detector"][:2], FREF_HZ, FREF_HZ)
    terms = {
        "ring": noise.closed(f, ring_open, loop),
        "regulator": through_regulator(blocks["vring_own"]),
        "pump": noise.pump_phase_noise(f, pump_density, loop),
        "filter resistor": noise.closed(f, resistor_open, loop),
        "buffer": clock_buffer + noise.detector_phase_noise(f, divider_buffer, loop),
        "detector": noise.detector_phase_noise(f, detector_edges, loop),
        "reference": through_regulator(blocks["vring_reference"]) + noise.pump_phase_noise(f, reference_pump, loop),
    }
    jitters = {name: noise.jitter(f, s_phi, carrier) * 1e12 for name, s_phi in terms.items()}
    white_only = noise.ring_phase_noise(f, sensitivity["sensitivity"], white_grid, 0 * flicker_grid, nodes=8)
    ring_white = noise.jitter(f, noise.closed(f, white_only, loop), carrier) * 1e12
    total = float(np.sqrt(sum(value ** 2 for value in jitters.values())))
    own_referred = blocks["vring_own"] / blocks["vring_noise"] * blocks["referred"]
    referred = in_band(blocks["f"], own_referred)

    # the regulator's term by part, kept out of the terms so that the total counts it once
    parts = {}
    for name, density in blocks["vring_parts"].items():
        part_referred = in_band(blocks["f"], density / blocks["vring_noise"] * blocks["referred"])
        parts[name] = (noise.jitter(f, through_regulator(density), carrier) * 1e12, float(np.max(part_referred)))

    # power of the simulated blocks at the lock point
    powers = {name: currents[name] * vdd for name in ("ring and regulator", "buffers", "reference", "detector", "pump")}
    power = sum(powers.values())
    merit = noise.figure_of_merit(total * 1e-12, power)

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
    for name, (part_jitter, part_noise) in parts.items():
        print(f"{prefix}regulator_{name}_noise_nv = {part_noise * 1e9:.3f}")
        print(f"{prefix}regulator_{name}_jitter_ps = {part_jitter:.4f}")
    print(f"{prefix}pump_jitter_ps = {jitters['pump']:.4f}")
    print(f"{prefix}resistor_jitter_ps = {jitters['filter resistor']:.4f}")
    print(f"{prefix}buffer_edge_fs = {np.sqrt(edges['buffer'][0]) * 1e15:.2f}")
    print(f"{prefix}buffer_jitter_ps = {jitters['buffer']:.4f}")
    print(f"{prefix}detector_edge_fs = {np.sqrt(edges['detector'][0]) * 1e15:.2f}")
    print(f"{prefix}detector_jitter_ps = {jitters['detector']:.4f}")
    print(f"{prefix}reference_jitter_ps = {jitters['reference']:.4f}")
    print(f"{prefix}jitter_ps = {total:.4f}")
    print(f"{prefix}ring_regulator_power_mw = {powers['ring and regulator'] * 1e3:.4f}")
    print(f"{prefix}buffer_power_mw = {powers['buffers'] * 1e3:.4f}")
    print(f"{prefix}reference_power_mw = {powers['reference'] * 1e3:.4f}")
    print(f"{prefix}detector_power_mw = {powers['detector'] * 1e3:.4f}")
    print(f"{prefix}pump_power_mw = {powers['pump'] * 1e3:.4f}")
    print(f"{prefix}loop_power_mw = {power * 1e3:.4f}")
    print(f"{prefix}fom_db = {merit:.2f}")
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
    with open(folder / "edges.csv", "w") as handle:
        handle.write(f"# detector transitions that move both pulse ends alike, left out: {shared}\n")
        handle.write("group,net,direction,crossing_ps\n")
        for name, chain in chains.items():
            for net, direction, at in chain:
                handle.write(f"{name.replace(' ', '_')},{net},{direction},{at * 1e12:.3f}\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, noise.NoiseError, KeyError, ValueError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
