"""Behavioural loop deck built from block figures, and its runs."""

import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import loopfit, measure, rawfile, spice

OSCILLATOR = spice.ROOT / "model" / "behavioural" / "sislok_vco.va"
PUMP = spice.ROOT / "model" / "behavioural" / "sislok_pump.va"
PHASE_OSCILLATOR = spice.ROOT / "model" / "behavioural" / "sislok_vcophase.va"
RTL = spice.ROOT / "rtl"
COSIM_TOP = "sislok_ctrl_cosim"

BANDS = 8
REFERENCE_HZ = 250e6
TREF = 1 / REFERENCE_HZ
LSB_A = 0.7e-6
DIVIDES = (10, 12, 14, 16)
EDGE_S = 0.1e-12
GATE_S = 1e-12
PUMP_EDGE_S = 1e-12
THRESHOLD = 0.5
STEP_S = 50e-12
LOCK_ERROR_S = 30e-12
FLAG_BITS = ("search_fail", "cal_fail", "lock_fail", "osc_fail", "clamp")
PHASE_SAVED = ("div2_v", "excess", "error", "vctrl", "temp", "lock_a", "bandcode", "code", "flags", "failed", "cp_en_a")
CYCLE_STEP = 0.9


class ModelError(RuntimeError):
    pass


def lagrange(temps, values, temp):
    """The polynomial through (temps, values) at temp: a constant, a line or a quadratic."""
    temps = [float(value) for value in temps]
    if len(set(temps)) != len(temps):
        raise ModelError(f"table temperatures {temps} are not distinct")
    total = 0.0
    for k, value in enumerate(values):
        weight = 1.0
        for j, other in enumerate(temps):
            if j != k:
                weight *= (temp - other) / (temps[k] - other)
        total = total + weight * np.asarray(value, dtype=float)
    return total


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, each at the cold and the hot end where it moves with
    temperature, and at troom where the run measured it there too."""

    vdd: float
    res_scale: float
    cap_scale: float
    controls: tuple
    ring_cold: tuple
    ring_hot: tuple
    pump_controls: tuple
    up_cold: tuple
    up_hot: tuple
    down_cold: tuple
    down_hot: tuple
    offset_cold: float = 0.0
    offset_hot: float = 0.0
    leak_vctrl_cold: float = 0.0
    leak_vctrl_hot: float = 0.0
    leak_vc1_cold: float = 0.0
    leak_vc1_hot: float = 0.0
    taps_cold: tuple = (0.486 * 0.7, 0.571 * 0.7, 0.629 * 0.7)
    taps_hot: tuple = (0.486 * 0.7, 0.571 * 0.7, 0.629 * 0.7)
    preset_ohm: float = 400.0
    regulator_tau: float = 0.25e-9
    regulator_tau_hot: float = None
    divider_delays: tuple = (0.2e-9, 0.2e-9, 0.2e-9, 0.2e-9)
    detector_delay: float = 35e-12
    reset_pulse: float = 60e-12
    filter_r: float = 5e3
    filter_c1: float = 19e-12
    filter_c2: float = 0.5e-12
    tcold: float = -40.0
    thot: float = 125.0
    troom: float = 25.0
    ring_room: tuple = None
    up_room: tuple = None
    down_room: tuple = None
    offset_room: float = None
    leak_vctrl_room: float = None
    leak_vc1_room: float = None
    taps_room: tuple = None
    regulator_tau_room: float = None

    def blend(self, cold, hot, temp, room=None):
        """Straight between the ends, or the quadratic through troom as well where room is given."""
        if room is None:
            return lagrange((self.tcold, self.thot), (cold, hot), temp)
        return lagrange((self.tcold, self.troom, self.thot), (cold, room, hot), temp)

    def at(self, name, temp):
        """The table name (up, down, offset, leak_vctrl, leak_vc1, taps) at temp."""
        return self.blend(getattr(self, f"{name}_cold"), getattr(self, f"{name}_hot"), temp,
                          getattr(self, f"{name}_room"))

    def room_value(self, name):
        """The table's value at troom: measured there, or on the line between the ends."""
        room = getattr(self, f"{name}_room")
        if room is not None:
            return room
        return self.blend(getattr(self, f"{name}_cold"), getattr(self, f"{name}_hot"), self.troom)

    def regulator_ends(self):
        """Regulator time constant at the cold and the hot end; regulator_tau alone holds at both."""
        hot = self.regulator_tau if self.regulator_tau_hot is None else self.regulator_tau_hot
        return self.regulator_tau, hot

    def regulator_scale(self, temp):
        """Regulator time constant at temp over the one at the cold end."""
        cold, hot = self.regulator_ends()
        return float(self.blend(1.0, hot / cold, temp,
                                None if self.regulator_tau_room is None else self.regulator_tau_room / cold))

    def band_curve(self, band, temp):
        room = None if self.ring_room is None else self.ring_room[band]
        return self.blend(self.ring_cold[band], self.ring_hot[band], temp, room)

    def frequency(self, band, vctrl, temp):
        """Oscillator frequency of the deck's law, quartic through the points inside the window."""
        points = self.band_curve(band, temp)
        controls = np.asarray(self.controls, dtype=float)
        if vctrl < controls[0]:
            return points[0] + (vctrl - controls[0]) * (points[1] - points[0]) / (controls[1] - controls[0])
        if vctrl > controls[-1]:
            return points[-1] + (vctrl - controls[-1]) * (points[-1] - points[-2]) / (controls[-1] - controls[-2])
        total = 0.0
        for k, value in enumerate(points):
            others = [j for j in range(len(controls)) if j != k]
            total += value * np.prod([(vctrl - controls[j]) / (controls[k] - controls[j]) for j in others])
        return float(total)

    def gain(self, band, vctrl, temp, delta=1e-4):
        return (self.frequency(band, vctrl + delta, temp) - self.frequency(band, vctrl - delta, temp)) / (2 * delta)

    def slope(self, band, vctrl, temp, delta=0.01):
        """d ln f / dT at a fixed vctrl (per degree)."""
        high, low = self.frequency(band, vctrl, temp + delta), self.frequency(band, vctrl, temp - delta)
        if not (high > 0 and low > 0):
            raise ModelError(f"band {band} has no positive frequency at {vctrl:.4f} V near {temp:g} C")
        return float(np.log(high / low) / (2 * delta))

    def lock_point(self, band, target, temp, reach=0.1):
        """vctrl at which the band runs at target, within reach of the window's ends."""
        low, high = self.controls[0] - reach, self.controls[-1] + reach
        f_low, f_high = self.frequency(band, low, temp), self.frequency(band, high, temp)
        if not f_low <= target <= f_high:
            raise ModelError(
                f"band {band} spans {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz, "
                f"{target / 1e9:.3f} GHz is outside"
            )
        for _ in range(100):
            middle = (low + high) / 2
            if self.frequency(band, middle, temp) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def pump_lsb(self, vctrl, temp):
        up = np.interp(vctrl, self.pump_controls, self.at("up", temp))
        down = np.interp(vctrl, self.pump_controls, self.at("down", temp))
        return float((up + down) / 2)

    def static_phase(self, code, vctrl, temp):
        """Detector error at which the pump's mean current cancels the offset, the up and down
        mismatch over the reset pulse, and every leakage onto vctrl and vc1 (s)."""
        up = np.interp(vctrl, self.pump_controls, self.at("up", temp))
        down = np.interp(vctrl, self.pump_controls, self.at("down", temp))
        lsb = float(up + down) / 2
        offset = float(self.at("offset", temp))
        leakage = float(self.at("leak_vctrl", temp)) + float(self.at("leak_vc1", temp))
        return -(offset + float(up - down) / lsb * self.reset_pulse + leakage * TREF / (code * lsb))

    def filter(self):
        return (
            self.filter_r * self.res_scale,
            self.filter_c1 * self.cap_scale,
            self.filter_c2 * self.cap_scale,
        )


@dataclass(frozen=True)
class Case:
    """One run of the deck: static band and code, or the logic through d_cosim."""

    divide: int
    temp: float
    mode: int = 1
    band: int = 0
    code: int = 0
    vctrl: float = 0.0
    vc1: float = None
    logic: bool = False
    fallback_code: int = 26
    gain_constant: int = 382
    step: float = STEP_S
    stop: float = 300e-9
    max_step: float = 0.5e-12
    release: float = 20e-9
    restart_at: float = None
    stop_on_failure: bool = False


def _number(value):
    return f"{value:.9g}"


def _curved(blocks, names):
    return any(getattr(blocks, f"{name}_room") is not None for name in names)


def _ends(blocks, curved):
    """Table temperatures, and the number of points in temperature that the module takes."""
    values = [f"tcold={_number(blocks.tcold)}", f"thot={_number(blocks.thot)}"]
    if curved:
        values += [f"troom={_number(blocks.troom)}", "points=3"]
    return values


def _tables(blocks):
    """Control points, table temperatures and every band's table as model parameters."""
    curved = _curved(blocks, ("ring",))
    values = [f"v{k}={_number(v)}" for k, v in enumerate(blocks.controls)]
    values += _ends(blocks, curved)
    room = blocks.room_value("ring") if curved else None
    for band in range(BANDS):
        for k in range(len(blocks.controls)):
            values.append(f"f{band}{k}c={_number(blocks.ring_cold[band][k])}")
            if curved:
                values.append(f"f{band}{k}r={_number(room[band][k])}")
            values.append(f"f{band}{k}h={_number(blocks.ring_hot[band][k])}")
    return values


def oscillator_model(blocks, f0):
    values = _tables(blocks)
    values += [f"f0={_number(f0)}", "phase0=-0.25", f"vdd={_number(blocks.vdd)}"]
    lines = ["+ " + " ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
    return ".model oscillator sislok_vco\n" + "\n".join(lines)


PUMP_TABLES = ("up", "down", "offset", "leak_vctrl", "leak_vc1", "taps")


def pump_model(blocks):
    curved = _curved(blocks, PUMP_TABLES)

    def points(name, cold, hot, room):
        """Cold, room (where the module takes three points) and hot parameters of one value."""
        values = [f"{name}c={_number(cold)}"]
        if curved:
            values.append(f"{name}r={_number(room)}")
        return values + [f"{name}h={_number(hot)}"]

    room = {name: blocks.room_value(name) for name in PUMP_TABLES} if curved else {}
    values = _ends(blocks, curved)
    values += [f"w{k}={_number(v)}" for k, v in enumerate(blocks.pump_controls)]
    for name in ("up", "down"):
        cold, hot = getattr(blocks, f"{name}_cold"), getattr(blocks, f"{name}_hot")
        for k in range(len(cold)):
            values += points(f"{name}{k}", cold[k], hot[k], room[name][k] if curved else None)
    values += points("offset", blocks.offset_cold, blocks.offset_hot, room.get("offset"))
    values += [f"tref={_number(TREF)}"]
    values += points("leak", blocks.leak_vctrl_cold, blocks.leak_vctrl_hot, room.get("leak_vctrl"))
    values += points("leak1", blocks.leak_vc1_cold, blocks.leak_vc1_hot, room.get("leak_vc1"))
    for k, name in enumerate(("tap1", "tapm", "tap2")):
        values += points(name, blocks.taps_cold[k], blocks.taps_hot[k], room["taps"][k] if curved else None)
    values += [f"rsource={_number(blocks.preset_ohm)}"]
    lines = ["+ " + " ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
    return ".model pump sislok_pump\n" + "\n".join(lines)


def _static_logic(case):
    """Constant levels in place of the logic's outputs."""
    bits = {f"band{bit}": (case.band >> bit) & 1 for bit in range(3)}
    bits.update({f"code{bit}": (case.code >> bit) & 1 for bit in range(6)})
    nsel = (case.divide - 10) // 2
    bits.update({"nsel1": nsel >> 1, "nsel0": nsel & 1})
    bits.update({"pre_en": 0, "sel1": 0, "sel0": 0, "cp_en": 1, "en": 1})
    bits.update({name: 0 for name in ("lock", "done", "search_fail", "cal_fail", "lock_fail", "osc_fail", "clamp")})
    lines = ["ahigh_level high_level level_high", "alow_level low_level level_low"]
    lines += [".model level_high d_pullup (load = 1f)", ".model level_low d_pulldown (load = 1f)"]
    for name, value in bits.items():
        source = "high_level" if value else "low_level"
        lines.append(f"abuffer_{name} {source} {name} buffer")
    lines.append(f".model buffer d_buffer (rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})")
    return "\n".join(lines)


def _cosim_logic(case, logic_file):
    """The control logic through d_cosim, its register levels held from reset."""
    nsel = (case.divide - 10) // 2
    levels = {"mode": case.mode, "nsel1": nsel >> 1, "nsel0": nsel & 1}
    levels.update({f"fallback{bit}": (case.fallback_code >> bit) & 1 for bit in range(6)})
    inputs = ["low_level"] * 3
    inputs += [f"fallback{bit}_d" for bit in reversed(range(6))]
    inputs += ["nsel1_d", "nsel0_d", "mode_d", "low_level", "rst_n", "div2", "ref_d"]
    if case.restart_at is not None:
        inputs[-4] = "restart_d"
    outputs = [
        "spare", "done", "clamp", "osc_fail", "lock_fail", "cal_fail", "search_fail", "lock",
        "en", "cp_en", "sel1", "sel0", "pre_en", "nsel1", "nsel0",
        "code5", "code4", "code3", "code2", "code1", "code0", "band2", "band1", "band0",
    ]
    lines = ["ahigh_level high_level level_high", "alow_level low_level level_low"]
    lines += [".model level_high d_pullup (load = 1f)", ".model level_low d_pulldown (load = 1f)"]
    for name, value in levels.items():
        source = "high_level" if value else "low_level"
        lines.append(f"abuffer_{name} {source} {name}_d buffer")
    lines.append(f".model buffer d_buffer (rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})")
    lines.append(f"vrelease release 0 pwl(0 0 {_number(case.release)} 0 {_number(case.release + 10e-12)} 1)")
    lines.append("arelease [release] [rst_n] reset_bridge")
    lines.append(f".model reset_bridge adc_bridge (in_low = 0.5 in_high = 0.5 rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})")
    if case.restart_at is not None:
        # the restart bit is written high for three reference cycles, as a host would
        start, end = case.restart_at, case.restart_at + 3 * TREF
        lines.append(
            f"vrestart restart 0 pwl(0 0 {_number(start)} 0 {_number(start + 10e-12)} 1 "
            f"{_number(end)} 1 {_number(end + 10e-12)} 0)"
        )
        lines.append("arestart [restart] [restart_d] reset_bridge")
    lines.append(f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic")
    lines.append(f'.model logic d_cosim simulation = "ivlng" sim_args = ["{logic_file}"]')
    return "\n".join(lines)


def _stops(case):
    """Conditions that end a run with the logic: the lock flag, and each failure flag where asked."""
    if not case.logic:
        return ""
    flags = ["lock"] + (["search_fail", "cal_fail", "lock_fail", "osc_fail"] if case.stop_on_failure else [])
    return "\n".join(f"stop when v({flag}_a) > 0.5" for flag in flags)


def _weights(blocks):
    """Lagrange weights of the cold, room and hot tables as expressions in v(temp)."""
    cold, room, hot = blocks.tcold, blocks.troom, blocks.thot

    def weight(at, first, second):
        return (f"(v(temp) - {_number(first)}) * (v(temp) - {_number(second)}) / "
                f"{_number((at - first) * (at - second))}")

    return weight(room, cold, hot), weight(hot, cold, room)


def _regulator(blocks):
    """First-order pole from vctrl to vring, its time constant interpolated on the temperature input."""
    cold, hot = blocks.regulator_ends()
    if blocks.regulator_tau_room is not None:
        room_weight, hot_weight = _weights(blocks)
        scale = (f"1 + {room_weight} * {_number(blocks.regulator_tau_room / cold - 1)} "
                 f"+ {hot_weight} * {_number(hot / cold - 1)}")
        return f"bregulator 0 vring i = (v(vctrl) - v(vring)) / ({scale})\ncregulator vring 0 {_number(cold)}"
    if cold == hot:
        return f"gregulator 0 vring vctrl 0 1\nrregulator vring 0 1\ncregulator vring 0 {_number(cold)}"
    weight = f"(v(temp) - {_number(blocks.tcold)}) / {_number(blocks.thot - blocks.tcold)}"
    return (
        f"bregulator 0 vring i = (v(vctrl) - v(vring)) / (1 + {weight} * {_number(hot / cold - 1)})\n"
        f"cregulator vring 0 {_number(cold)}"
    )


def deck(blocks, case, f0, first, logic_file=None):
    """Deck text for one case, with the first rising reference edge at first."""
    vdd = blocks.vdd
    r, c1, c2 = blocks.filter()
    vc1 = case.vctrl if case.vc1 is None else case.vc1
    divider_lines = []
    for index, divide in enumerate(DIVIDES):
        nsel = ("" if index >> 1 else "~") + "nsel1", ("" if index & 1 else "~") + "nsel0"
        divider_lines.append(f"adivide{divide} ring divided{divide} divide{divide}")
        divider_lines.append(
            f".model divide{divide} d_fdiv (div_factor = {divide} high_cycles = {divide // 2} "
            f"i_count = {divide - 4} rise_delay = {_number(blocks.divider_delays[index])} "
            f"fall_delay = {_number(blocks.divider_delays[index])})"
        )
        divider_lines.append(f"apick{divide} [divided{divide} {nsel[0]} {nsel[1]}] picked{divide} gate_and")
    logic = _cosim_logic(case, logic_file) if case.logic else _static_logic(case)
    reference_line = (
        f"vreference reference 0 pulse(0 {vdd} {_number(first)} {EDGE_S:g} {EDGE_S:g} "
        f"{_number(TREF / 2 - EDGE_S)} {_number(TREF)})"
    )

    return f"""sislok behavioural loop, N = {case.divide}

* temperature input in degrees
vtemp temp 0 {_number(case.temp)}

* reference
{reference_line}
aclock [reference] [ref_d] clock_bridge
.model clock_bridge adc_bridge (in_low = {_number(THRESHOLD * vdd)} in_high = {_number(THRESHOLD * vdd)} rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})

* control logic
{logic}

* logic levels into the analog blocks
alevels [band2 band1 band0 code5 code4 code3 code2 code1 code0 pre_en sel1 sel0 cp_en lock en done search_fail cal_fail lock_fail osc_fail clamp] [band2_a band1_a band0_a code5_a code4_a code3_a code2_a code1_a code0_a pre_en_a sel1_a sel0_a cp_en_a lock_a en_a done_a search_fail_a cal_fail_a lock_fail_a osc_fail_a clamp_a] level_bridge
.model level_bridge dac_bridge (out_low = 0 out_high = 1 out_undef = 0.5 t_rise = {PUMP_EDGE_S:g} t_fall = {PUMP_EDGE_S:g})
bcode code 0 v = 32 * v(code5_a) + 16 * v(code4_a) + 8 * v(code3_a) + 4 * v(code2_a) + 2 * v(code1_a) + v(code0_a)

* regulator pole, unity gain because the ring table holds the static gain
{_regulator(blocks)}

* oscillator
noscillator vring band2_a band1_a band0_a temp ring_a excess oscillator
{oscillator_model(blocks, f0)}
aring [ring_a] [ring_raw] ring_bridge
.model ring_bridge adc_bridge (in_low = {_number(THRESHOLD * vdd)} in_high = {_number(THRESHOLD * vdd)} rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})
aenable [ring_raw en] ring gate_and
.model gate_and d_and (rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})

* dividers
atwo ring div2 divide2
.model divide2 d_fdiv (div_factor = 2 high_cycles = 1 i_count = 0 rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})
{chr(10).join(divider_lines)}
apicked [picked10 picked12 picked14 picked16] feedback gate_or
.model gate_or d_or (rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})

* detector
ahigh_detector detector_high detector_pullup
.model detector_pullup d_pullup (load = 1f)
aup detector_high ref_d NULL reset up NULL flop
adown detector_high feedback NULL reset down NULL flop
areset_and [up down] reset reset_and
.model flop d_dff (clk_delay = {_number(blocks.detector_delay)} set_delay = {GATE_S:g} reset_delay = {GATE_S:g} rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})
.model reset_and d_and (rise_delay = {_number(blocks.reset_pulse)} fall_delay = {GATE_S:g})

* pump, leakage and preset taps onto both filter nodes
aswitches [up down feedback] [up_a down_a feedback_a] level_bridge
npump vctrl vc1 up_a down_a code5_a code4_a code3_a code2_a code1_a code0_a cp_en_a pre_en_a sel1_a sel0_a temp pump
{pump_model(blocks)}

* filter
rfilter vctrl vc1 {_number(r)}
cfilter1 vc1 0 {_number(c1)}
cfilter2 vctrl 0 {_number(c2)}

.ic v(vctrl) = {_number(case.vctrl)} v(vc1) = {_number(vc1)} v(vring) = {_number(case.vctrl)} v(excess) = 0
.options method = trap reltol = 1e-4
.tran {_number(case.max_step)} {_number(case.stop)} 0 {_number(case.max_step)} uic

.control
{_stops(case)}
run
write loop.raw v(reference) v(ring_a) v(feedback_a) v(vctrl) v(vc1) v(code) v(band2_a) v(band1_a) v(band0_a) v(lock_a) v(pre_en_a) v(sel1_a) v(sel0_a) v(cp_en_a) v(en_a) v(done_a) v(search_fail_a) v(cal_fail_a) v(lock_fail_a) v(osc_fail_a) v(clamp_a)
echo loop_done = 1
.endc

.end
"""


def compile_logic(folder, gain_constant):
    """The control logic's cosimulation top compiled by Icarus into the run folder."""
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not any(path.endswith(f"{COSIM_TOP}.sv") for path in sources):
        raise ModelError(f"{RTL}/{COSIM_TOP}.sv does not exist")
    target = Path(folder) / "logic.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", COSIM_TOP, "-P", f"{COSIM_TOP}.GAIN={gain_constant}",
         "-o", str(target)] + sources,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
    )
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {result.stdout.decode('latin-1')}")
    return target


def feedback_lag(blocks, divide):
    """Delay from the oscillator crossing that clocks a divided edge to the detector's feedback edge."""
    return 4 * GATE_S + blocks.divider_delays[DIVIDES.index(divide)]


def simulate(blocks, case, folder, name, first, f0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [spice.compile_va(OSCILLATOR, folder), spice.compile_va(PUMP, folder)]
    logic_file = None
    if case.logic:
        logic_file = compile_logic(folder, case.gain_constant).name
    text = deck(blocks, case, f0, first, logic_file)
    raw = folder / "loop.raw"
    raw.unlink(missing_ok=True)
    log, cpu = spice.run(text, folder, name, osdi=osdi)
    spice.measures(log, ["loop_done"])
    target = folder / f"{name}.raw"
    raw.rename(target)
    return rawfile.read(target), cpu


def detector_errors(wave, blocks, divide):
    """Reference edges and detector phase errors from interpolated analog crossings.

    The digital feedback edge only picks the oscillator crossing that clocked it,
    because the bridge moves every digital edge by up to one time step.
    """
    time = wave["time"]
    level = THRESHOLD * blocks.vdd
    ring = measure.crossings(time, wave["v(ring_a)"], level)
    reference = measure.crossings(time, wave["v(reference)"], level)
    divided = measure.crossings(time, wave["v(feedback_a)"], 0.5)
    lag = feedback_lag(blocks, divide)
    divided, clocking = measure.pair(divided - lag, ring)
    slip = np.abs(divided - clocking)
    if np.any(slip > 0.25 / REFERENCE_HZ / 16):
        raise measure.MeasureError(f"divided edge {slip.max():.3g} s from its oscillator edge")
    feedback = clocking + lag
    reference = reference[reference < feedback[-1] + TREF / 2] + GATE_S
    return reference, measure.phase_errors(reference, feedback), feedback


def step_run(blocks, case, folder, name="step"):
    """Phase step from the lock point with band and code held; crossover and margin fitted."""
    target = case.divide * REFERENCE_HZ
    vctrl = case.vctrl or blocks.lock_point(case.band, target, case.temp)
    case = replace(case, vctrl=vctrl, logic=False)
    # the fifth oscillator crossing clocks the first divided edge (i_count = N - 4)
    first = 4.25 / target + feedback_lag(blocks, case.divide) - GATE_S

    # the loop starts at its static error, where the pump's mean current cancels offset
    # and leakage, because starting at zero error adds a second step that the fit reads as gain
    static = blocks.static_phase(case.code, vctrl, case.temp) if case.code else 0.0
    wave, cpu = simulate(blocks, case, folder, name, first - case.step - static, target)
    reference, errors, feedback = detector_errors(wave, blocks, case.divide)
    if abs(errors[0] - static - case.step) > 0.1 * case.step:
        raise measure.MeasureError(
            f"first detector error {errors[0]:.4g} s, expected {static + case.step:.4g} s"
        )
    r, c1, c2 = blocks.filter()
    loop = loopfit.Loop(r=r, c1=c1, c2=c2, tref=TREF)
    fitted = loopfit.fit(reference - reference[0], errors, case.step, loop)
    lsb = blocks.pump_lsb(vctrl, case.temp)
    nominal = case.code * lsb * r * blocks.gain(case.band, vctrl, case.temp) / case.divide
    return {
        "vctrl": vctrl,
        "crossover": fitted.crossover,
        "margin": fitted.margin,
        "gain": fitted.gain,
        "gain_nominal": nominal,
        "crossover_nominal": loopfit.crossover(nominal, loop),
        "residual": fitted.residual,
        "offset": fitted.offset,
        "static": static,
        "locked": measure.locked(reference, feedback),
        "cpu": cpu,
        "time": reference - reference[0],
        "errors": errors,
    }


def first_rise(time, value, after=0.0):
    edges = measure.crossings(time, value, 0.5)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def level_at(wave, name, moment):
    return float(np.interp(moment, wave["time"], wave[name]))


def calibration_run(blocks, case, folder, name="calibration"):
    """Reset, calibration and lock with the real logic; band, code, lock time and the state at lock."""
    target = case.divide * REFERENCE_HZ
    case = replace(case, logic=True, vctrl=0.0, vc1=0.0)
    wave, cpu = simulate(blocks, case, folder, name, TREF / 2, target)
    time = wave["time"]
    lock = first_rise(time, wave["v(lock_a)"], case.release)
    band = sum(round(level_at(wave, f"v(band{bit}_a)", time[-1])) << bit for bit in range(3))
    code = round(level_at(wave, "v(code)", time[-1]))
    flags = [name for name in ("search_fail", "cal_fail", "lock_fail", "osc_fail", "clamp")
             if level_at(wave, f"v({name}_a)", time[-1]) > 0.5]
    figures = {"band": band, "code": code, "lock_time": None, "locked": False, "cpu": cpu, "flags": flags,
               "vctrl": level_at(wave, "v(vctrl)", time[-1]), "vc1": level_at(wave, "v(vc1)", time[-1])}
    if lock is None:
        return figures
    reference, errors, _ = detector_errors(wave, blocks, case.divide)
    near = np.abs(reference - lock) <= 2 * TREF
    error_at_lock = float(np.max(np.abs(errors[near]))) if np.any(near) else float("inf")
    figures.update({
        "lock_time": lock - case.release,
        "error_at_lock": error_at_lock,
        "locked": error_at_lock < LOCK_ERROR_S and level_at(wave, "v(lock_a)", time[-1]) > 0.5,
    })
    return figures


def phase_oscillator_model(blocks, f0, start, cycle_step):
    values = _tables(blocks)
    values += [f"f0={_number(f0)}", f"vdd={_number(blocks.vdd)}", f"tref={_number(TREF)}"]
    values += [f"start={_number(start)}", f"reset={_number(blocks.reset_pulse)}", f"cycle_step={_number(cycle_step)}"]
    lines = ["+ " + " ".join(values[begin:begin + 8]) for begin in range(0, len(values), 8)]
    return ".model oscillator sislok_vcophase\n" + "\n".join(lines)


def reference_start(blocks, divide):
    """First rising reference crossing, placed so that the detector error is the negative excess phase."""
    return feedback_lag(blocks, divide) - GATE_S


def phase_deck(blocks, case, temperatures, logic_file, cycle_step=CYCLE_STEP):
    """Deck text for calibration from reset and a temperature profile, with the oscillator's
    div2, the reference and the detector's mean up and down levels taken from its phase.

    temperatures holds (time, degrees) corners of the temperature input. No ring edge is
    simulated, so the oscillator bounds the step to cycle_step of its own cycle, which
    still resolves every div2 edge; the pump sees each reference cycle's mean charge, and
    the error is read from the phase at any step.
    """
    vdd = blocks.vdd
    r, c1, c2 = blocks.filter()
    target = case.divide * REFERENCE_HZ
    start = reference_start(blocks, case.divide)
    profile = " ".join(f"{_number(moment)} {_number(degrees)}" for moment, degrees in temperatures)
    flags = " + ".join(f"{1 << bit} * v({name}_a)" for bit, name in enumerate(FLAG_BITS))
    bridge = (
        f"adc_bridge (in_low = {_number(THRESHOLD * vdd)} in_high = {_number(THRESHOLD * vdd)} "
        f"rise_delay = {GATE_S:g} fall_delay = {GATE_S:g})"
    )
    return f"""sislok behavioural loop from the oscillator phase, N = {case.divide}

* temperature input in degrees
vtemp temp 0 pwl({profile})

* control logic
{_cosim_logic(case, logic_file)}

* logic levels into the analog blocks
alevels [band2 band1 band0 code5 code4 code3 code2 code1 code0 pre_en sel1 sel0 cp_en lock en search_fail cal_fail lock_fail osc_fail clamp] [band2_a band1_a band0_a code5_a code4_a code3_a code2_a code1_a code0_a pre_en_a sel1_a sel0_a cp_en_a lock_a en_a search_fail_a cal_fail_a lock_fail_a osc_fail_a clamp_a] level_bridge
.model level_bridge dac_bridge (out_low = 0 out_high = 1 out_undef = 0.5 t_rise = {PUMP_EDGE_S:g} t_fall = {PUMP_EDGE_S:g})
bcode code 0 v = 32 * v(code5_a) + 16 * v(code4_a) + 8 * v(code3_a) + 4 * v(code2_a) + 2 * v(code1_a) + v(code0_a)
bbandcode bandcode 0 v = 4 * v(band2_a) + 2 * v(band1_a) + v(band0_a)
bflags flags 0 v = {flags}
bfailed failed 0 v = {" + ".join(f"v({name}_a)" for name in FLAG_BITS[:4])}

* regulator pole, unity gain because the ring table holds the static gain
{_regulator(blocks)}

* oscillator with div2, reference and detector from its phase
noscillator vring band2_a band1_a band0_a temp en_a div2_v reference up_a down_a error excess slip oscillator
{phase_oscillator_model(blocks, target, start, cycle_step)}
adiv2 [div2_v] [div2] phase_bridge
areference [reference] [ref_d] phase_bridge
.model phase_bridge {bridge}

* pump, leakage and preset taps onto both filter nodes
npump vctrl vc1 up_a down_a code5_a code4_a code3_a code2_a code1_a code0_a cp_en_a pre_en_a sel1_a sel0_a temp pump
{pump_model(blocks)}

* filter
rfilter vctrl vc1 {_number(r)}
cfilter1 vc1 0 {_number(c1)}
cfilter2 vctrl 0 {_number(c2)}

.ic v(vctrl) = 0 v(vc1) = 0 v(vring) = 0 v(excess) = 0 v(slip) = 0
.options method = gear reltol = 1e-4
.save {" ".join(f"v({name})" for name in PHASE_SAVED)}
.tran {_number(case.max_step)} {_number(case.stop)} 0 {_number(case.max_step)} uic

.control
stop when v(failed) > 0.5
run
write loop.raw {" ".join(f"v({name})" for name in PHASE_SAVED)}
echo loop_done = 1
.endc

.end
"""


def phase_simulate(blocks, case, temperatures, folder, name, cycle_step=CYCLE_STEP):
    """Run the phase deck with the logic; the wave and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [spice.compile_va(PHASE_OSCILLATOR, folder), spice.compile_va(PUMP, folder)]
    logic_file = compile_logic(folder, case.gain_constant).name
    text = phase_deck(blocks, case, temperatures, logic_file, cycle_step)
    raw = folder / "loop.raw"
    raw.unlink(missing_ok=True)
    log, cpu = spice.run(text, folder, name, osdi=osdi)
    spice.measures(log, ["loop_done"])
    target = folder / f"{name}.raw"
    raw.rename(target)
    return rawfile.read(target), cpu
