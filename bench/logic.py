"""Logic bench: closed-loop cases of the control logic around the behavioural loop model, and the Icarus reset test."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import loop_model, measure, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
RESET_TEST = ROOT / "tb" / "sislok_reset_test.sv"
RANDOM_STATE = ROOT / "tb" / "sislok_random_state.c"
RESET_RUNS = 7
TOOLS = ("iverilog", "iverilog-vpi", "vvp", "ngspice", "openvaf")
JOBS = int(os.environ.get("SISLOK_LOGIC_JOBS", "4"))
CORES = sorted(os.sched_getaffinity(0))

TREF = loop_model.TREF
VDD = 0.70
TEMP = 25.0
CONTROLS = (0.30, 0.35, 0.40, 0.45, 0.50)
WINDOW = (CONTROLS[0], CONTROLS[-1])
CENTRE = 0.40
LOW_TAP, MID_TAP, HIGH_TAP = (fraction * VDD for fraction in (0.486, 0.571, 0.629))
LSB_A = 0.7e-6
GAIN_CONSTANT = 382
FALLBACK_CODE = 26
LAST_CODE = 63
PHASE0 = -0.25

# A step of 80 ps keeps a time point in every half period of the fastest ring
# that calibration counts (about 5 GHz). Time points at the oscillator edge
# that clocks each divided edge and 50 ps either side keep the detector's
# quantisation of the locked loop to a few picoseconds.
MAX_STEP_S = 80e-12
GRID_SPACING_S = 50e-12
GRID_HALF_WIDTH_S = 50e-12
GRID_FROM_CYCLES = 360

# Reference cycles of the architecture's calibration and lock table, counted
# from the release of rst_n, so the reset synchroniser's two cycles are added.
RESET_SYNC_CYCLES = 2
OSC_FAIL_CYCLES = RESET_SYNC_CYCLES + 3 * 32
RANGE_CYCLES = RESET_SYNC_CYCLES + 32 + 16 + 108 + 36 + 224 + 4
RELEASE_CYCLES = RANGE_CYCLES + 16
LOCK_TIMEOUT_CYCLES = 256
DECIDE_CYCLES = RELEASE_CYCLES + LOCK_TIMEOUT_CYCLES
MARGIN_CYCLES = 8

# locked, as the specification's lock-time definition reads it in the model
LOCK_ERROR_S = 30e-12
LOCK_WINDOW_CYCLES = 20

FLAGS = ("search_fail", "cal_fail", "lock_fail", "osc_fail")
OUTCOMES = ("lock",) + FLAGS
DEADLINES = {
    "lock": DECIDE_CYCLES,
    "lock_fail": DECIDE_CYCLES,
    "search_fail": RANGE_CYCLES,
    "cal_fail": RANGE_CYCLES,
    "osc_fail": OSC_FAIL_CYCLES,
}
VECTORS = (
    "v(excess)", "v(reference)", "v(feedback_a)", "v(vctrl)", "v(code)",
    "v(band2_a)", "v(band1_a)", "v(band0_a)", "v(lock_a)", "v(en_a)", "v(cp_en_a)", "v(done_a)",
    "v(search_fail_a)", "v(cal_fail_a)", "v(lock_fail_a)", "v(osc_fail_a)", "v(clamp_a)",
)
CASE_RAW = "case.raw"
REGULATORS = ("gregulator 0 vring vctrl 0 1\nrregulator vring 0 1", "bregulator 0 vring i = (v(vctrl) - v(vring)) / ")
STEP_CHECK_CASES = ("middle_n16", "held_0p3pct_low")


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ring:
    """Band table of the frequency plan at 0.70 V: near-geometric bands, each quadratic in vctrl."""

    slowest: float = 2.45e9
    step: float = 1.075
    tuning: float = 2.3
    curvature: float = 2.0
    scale: float = 1.0

    def frequency(self, band, volts):
        x = volts - CENTRE
        return self.scale * self.slowest * self.step ** band * (1 + self.tuning * x + self.curvature * x * x)

    def table(self):
        return tuple(tuple(self.frequency(band, volts) for volts in CONTROLS) for band in range(loop_model.BANDS))

    def placed(self, band, volts, target):
        """The same table scaled so that band runs at target at volts."""
        return replace(self, scale=self.scale * target / self.frequency(band, volts))

    def gain(self, band, volts):
        x = volts - CENTRE
        return self.scale * self.slowest * self.step ** band * (self.tuning + 2 * self.curvature * x)

    def dcount(self, band):
        """Gain count difference of the band: div2 edges in 96 cycles at V2 less those at V1."""
        return (self.frequency(band, HIGH_TAP) - self.frequency(band, LOW_TAP)) * 96 * TREF / 2

    def lock_point(self, band, target):
        low, high = WINDOW[0] - 0.2, WINDOW[1] + 0.2
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def room(self, band, target):
        """Fraction of the target that the band tunes below and above it inside the window."""
        return 1 - self.frequency(band, WINDOW[0]) / target, self.frequency(band, WINDOW[1]) / target - 1


@dataclass(frozen=True)
class Case:
    name: str
    finding: str
    divide: int
    expected: str
    ring: Ring
    bands: tuple = ()
    mode: int = 1
    clamp: bool = False
    restart_at: float = None
    oscillator_off: bool = False
    frequency_error: float = None

    @property
    def target(self):
        return self.divide * loop_model.REFERENCE_HZ

    @property
    def start(self):
        """Reset release, or the restart, from which the case's cycles count."""
        return loop_model.Case.release if self.restart_at is None else self.restart_at

    @property
    def stop(self):
        return self.start + (DEADLINES[self.expected] + MARGIN_CYCLES) * TREF


def expected_code(ring, band, divide, mode=1):
    if not mode:
        return FALLBACK_CODE
    # the decoder rounds half up: (GAIN * N + dcount / 2) / dcount
    return min(LAST_CODE, max(1, math.floor(GAIN_CONSTANT * divide / ring.dcount(band) + 0.5)))


def cases():
    """The bench's cases, each with the outcome that the architecture gives it."""
    plan = Ring()
    table = []

    # each N at the middle of a band, at the centre tap
    for divide, band in ((10, 0), (12, 3), (14, 5), (16, 7)):
        ring = plan.placed(band, MID_TAP, divide * loop_model.REFERENCE_HZ)
        table.append(Case(f"middle_n{divide}", "", divide, "lock", ring, (band,)))

    # each N at a band edge: the slowest band near the window bottom, the
    # fastest near its top, and between two bands at the centre tap
    table.append(Case("edge_n10", "", 10, "lock", plan.placed(0, 0.335, 2.5e9), (0,)))
    table.append(Case("edge_n16", "", 16, "lock", plan.placed(7, 0.465, 4.0e9), (7,)))
    for divide, band in ((12, 2), (14, 4)):
        between = (plan.frequency(band, MID_TAP) * plan.frequency(band + 1, MID_TAP)) ** 0.5
        ring = replace(plan, scale=divide * loop_model.REFERENCE_HZ / between)
        table.append(Case(f"edge_n{divide}", "", divide, "lock", ring, (band, band + 1)))

    # just above a band's middle, where the neighbour compare keeps the nearer band
    table.append(Case("above_middle_n12", "L2", 12, "lock", plan.placed(3, MID_TAP, 3.0e9 / 1.02), (3,)))

    # every band too slow, calibrated and fallback
    slow = replace(plan, scale=0.7)
    table.append(Case("out_of_band", "", 16, "search_fail", slow))
    table.append(Case("fallback_out_of_band", "L3", 16, "search_fail", slow, mode=0))

    # the fastest band 1% short of the target at the window top
    table.append(Case("window_1pct", "L4", 16, "search_fail", plan.placed(7, WINDOW[1], 0.99 * 4.0e9)))

    # the oscillator held off target once the pump runs
    held = plan.placed(7, MID_TAP, 4.0e9)
    table.append(Case("held_0p3pct_low", "O4", 16, "lock_fail", held, frequency_error=-0.003))
    held = plan.placed(0, MID_TAP, 2.5e9)
    table.append(Case("held_1pct_high", "O4", 10, "lock_fail", held, frequency_error=0.01))

    table.append(Case("no_div2_edges", "L5", 12, "osc_fail", plan, oscillator_off=True))

    # 3.8 GHz/V at 0.70 V gives the count difference of 4 GHz/V at 0.665 V, and at N = 16 a code past 63
    weak = replace(plan, tuning=3.8e9 / 4.0e9, curvature=0.0).placed(7, MID_TAP, 4.0e9)
    table.append(Case("gain_clamp_n16", "R11", 16, "lock", weak, (7,), clamp=True))

    # A ring at the plan's limits (16% steps, 38% of tuning over the window).
    # Band 4 is nearer the target by count at the centre tap, band 5 at the
    # former mid tap of 0.557 of VDD.
    limit = Ring(slowest=1.0, step=1.16, tuning=1.9, curvature=0.0)
    limit = limit.placed(4, MID_TAP, 3.5e9 / 1.075)
    table.append(Case("nearer_band_room", "R8", 14, "lock", limit, (4,)))

    table.append(Case("fallback_n16", "", 16, "lock", plan.placed(7, MID_TAP, 4.0e9), (7,), mode=0))
    table.append(Case("restart_in_gain_count", "", 14, "lock", plan.placed(5, MID_TAP, 3.5e9), (5,),
                      restart_at=0.8e-6))
    return table


def blocks_of(ring):
    table = ring.table()
    lsb = (LSB_A,) * 3
    return loop_model.Blocks(
        vdd=VDD, res_scale=1.0, cap_scale=1.0, controls=CONTROLS, ring_cold=table, ring_hot=table,
        pump_controls=(0.30, 0.40, 0.50), up_cold=lsb, up_hot=lsb, down_cold=lsb, down_hot=lsb,
        taps_cold=(LOW_TAP, MID_TAP, HIGH_TAP), taps_hot=(LOW_TAP, MID_TAP, HIGH_TAP), preset_ohm=400.0,
    )


def held_controls(case, blocks):
    """vring of each band that holds the oscillator at (1 + error) times the target."""
    frequency = case.target * (1 + case.frequency_error)
    held = []
    for band in range(loop_model.BANDS):
        try:
            held.append(blocks.lock_point(band, frequency, TEMP))
        except loop_model.ModelError:
            reachable = blocks.frequency(band, WINDOW[1], TEMP) > frequency
            held.append(WINDOW[0] - 0.1 if reachable else WINDOW[1] + 0.1)
    return held


def band_choice(values, bit=2):
    if bit < 0:
        return f"{values[0]:.6g}"
    half = len(values) // 2
    return (f"(v(band{bit}_a) > 0.5 ? {band_choice(values[half:], bit - 1)} "
            f": {band_choice(values[:half], bit - 1)})")


def stimulus(text, case, blocks, stop):
    """The model's deck with the case's stimulus and the bench's time points and vectors."""
    body = text.rstrip()
    if not body.endswith("\n.end"):
        raise LogicError("the model's deck does not end in .end")
    if f"phase0={PHASE0:g}" not in body:
        raise LogicError(f"the model's oscillator no longer starts at phase {PHASE0:g}")

    # from well before the pump's release, so the loop settles on them
    begin = np.ceil((case.start + GRID_FROM_CYCLES * TREF) / TREF) * TREF
    centre = TREF / 2 - loop_model.feedback_lag(blocks, case.divide)
    corners = begin + np.arange(centre - GRID_HALF_WIDTH_S, centre + GRID_HALF_WIDTH_S + 1e-15, GRID_SPACING_S)
    points = ["0 0", f"{begin:.9e} 0"]
    points += [f"{moment:.9e} {index % 2}" for index, moment in enumerate(corners)]
    points += [f"{begin + TREF:.9e} 0"]
    lines = ["", "* time points at the clocking oscillator edge, every reference cycle"]
    lines.append(f"vgrid grid 0 pwl({' '.join(points)}) r={begin:.9e}")

    if case.oscillator_off:
        lines.append("* oscillator phase held, so the ring gives no edge")
        lines.append(f"vstopped excess 0 pwl(0 0 {stop:.6e} {-1e12 * stop:.6e})")
    if case.frequency_error is not None:
        # A current into vring that cancels the regulator's pull toward vctrl
        # and pulls toward the held level instead, so the pole stays as it is.
        if not any(form in body for form in REGULATORS):
            raise LogicError("the model's regulator is no longer a conductance from vctrl to vring")
        conductance = 1 / blocks.regulator_scale(TEMP)
        held = band_choice(held_controls(case, blocks))
        lines.append("* oscillator held off target once the pump runs")
        lines.append(f"bheld 0 vring i = v(cp_en_a) > 0.5 ? {conductance:.9g} * ({held} - v(vctrl)) : 0")

    lines += [".control", f"write {CASE_RAW} {' '.join(VECTORS)}", "echo case_done = 1", ".endc", ".end", ""]
    return body[: -len(".end")] + "\n".join(lines)


def ring_edges(wave, f0):
    """Rising oscillator crossings, where the model's phase passes a whole cycle."""
    time = wave["time"]
    phase = f0 * time + PHASE0 + f0 * 1e-12 * wave["v(excess)"]
    cycle = np.floor(phase)
    index = np.nonzero(np.diff(cycle) > 0)[0]
    whole = cycle[index + 1]
    return time[index] + (whole - phase[index]) / (phase[index + 1] - phase[index]) * (time[index + 1] - time[index])


def feedback_edges(wave, ring, lag, max_step=MAX_STEP_S):
    """Divided edges moved back onto the oscillator crossing that clocked each of them.

    The bridge posts a divided edge up to one time step after that crossing,
    so the edge is taken from the last crossing before it.
    """
    divided = measure.crossings(wave["time"], wave["v(feedback_a)"], 0.5) - lag
    if divided.size == 0 or ring.size == 0:
        return np.array([])
    index = np.searchsorted(ring, divided + 1e-12, side="right") - 1
    if np.any(index < 0):
        raise measure.MeasureError("a divided edge comes before any oscillator edge")
    late = divided - ring[index]
    if np.any(late > max_step + 20e-12):
        raise measure.MeasureError(f"a divided edge is {late.max():.3g} s after its oscillator edge")
    return ring[index] + lag


def loop_state(wave, f0, lag, moment):
    """Count difference and largest detector phase error over the reference cycles before moment."""
    time = wave["time"]
    reference = measure.crossings(time, wave["v(reference)"], 0.5 * VDD) + loop_model.GATE_S
    reference = reference[reference < moment - TREF / 4][-(LOCK_WINDOW_CYCLES + 1):]
    if reference.size < LOCK_WINDOW_CYCLES + 1:
        raise measure.MeasureError(f"{reference.size} reference edges before {moment:.4g} s")
    feedback = feedback_edges(wave, ring_edges(wave, f0), lag)
    if feedback.size == 0:
        return LOCK_WINDOW_CYCLES + 1, float("inf")
    window = (reference[0] - TREF / 2, reference[-1] + TREF / 2)
    count_reference, count_feedback = measure.count_match(reference, feedback, window)
    errors = measure.phase_errors(reference, feedback)
    return count_feedback - count_reference, float(np.max(np.abs(errors)))


def blank(case, got):
    return {"name": case.name, "finding": case.finding, "expected": case.expected, "got": got, "cycles": None,
            "band": None, "code": None, "clamp": None, "vctrl": None, "false_locks": 0, "room": None}


def judge(case, wave, lag):
    """Outcome, cycles and failed checks of one case from its waveforms."""
    missing = [name for name in ("time",) + VECTORS if name not in wave]
    if missing:
        raise LogicError(f"{case.name}: vectors missing from the run: {', '.join(missing)}")
    time = wave["time"]
    if time.size < 2 or time[-1] < case.start:
        raise LogicError(f"{case.name}: the run ends before the case starts")

    events = {}
    for outcome in OUTCOMES:
        moment = loop_model.first_rise(time, wave[f"v({outcome}_a)"], case.start)
        if moment is not None:
            events[outcome] = moment
    early = {name: loop_model.first_rise(time, wave[f"v({name}_a)"], 0.0) for name in OUTCOMES}
    early = [name for name, moment in early.items() if moment is not None and moment <= case.start]

    failed = []
    result = blank(case, "undecided")

    if early:
        failed.append(f"{', '.join(early)} before the case's start")
    if not events:
        failed.append(f"undecided after {(time[-1] - case.start) / TREF:.0f} cycles")
        result["failed"] = failed
        return result

    got = min(events, key=events.get)
    moment = events[got]
    result["got"] = got
    result["cycles"] = (moment - case.start) / TREF
    end = moment + TREF / 4 if moment + TREF / 4 <= time[-1] else time[-1]
    result["band"] = sum(round(loop_model.level_at(wave, f"v(band{bit}_a)", end)) << bit for bit in range(3))
    result["code"] = round(loop_model.level_at(wave, "v(code)", end))
    result["clamp"] = round(loop_model.level_at(wave, "v(clamp_a)", end))
    result["vctrl"] = loop_model.level_at(wave, "v(vctrl)", moment)

    if got != case.expected:
        failed.append(f"ended in {got}, expected {case.expected}")
    if result["cycles"] > DEADLINES[got]:
        failed.append(f"{got} after {result['cycles']:.0f} cycles, the architecture allows {DEADLINES[got]}")

    # every lock flag, wanted or not, is held to the model's own detector
    if "lock" in events:
        offset, error = loop_state(wave, case.target, lag, events["lock"])
        result["count_offset"], result["error_at_lock"] = offset, error
        if offset != 0 or error >= LOCK_ERROR_S:
            result["false_locks"] = 1
            failed.append(f"lock raised with {offset:+d} divided edges and {error * 1e12:.1f} ps of phase error")
    if case.expected != "lock" and "lock" in events:
        failed.append("lock raised in a case that must fail")

    released = loop_model.first_rise(time, wave["v(done_a)"], case.start)
    if got == "lock":
        if result["band"] not in case.bands:
            failed.append(f"band {result['band']}, expected {' or '.join(map(str, case.bands))}")
        wanted = expected_code(case.ring, result["band"], case.divide, case.mode)
        if abs(result["code"] - wanted) > (0 if not case.mode or case.clamp else 1):
            failed.append(f"code {result['code']}, expected {wanted}")
        if bool(result["clamp"]) != case.clamp:
            failed.append(f"clamp {result['clamp']}, expected {int(case.clamp)}")
        if not WINDOW[0] <= result["vctrl"] <= WINDOW[1]:
            failed.append(f"locked at vctrl {result['vctrl']:.3f} V, outside the window")
        result["room"] = min(case.ring.room(result["band"], case.target))
    if got in ("lock", "lock_fail"):
        if released is None or (released - case.start) / TREF > RELEASE_CYCLES:
            failed.append(f"pump released after the architecture's {RELEASE_CYCLES} cycles")
    if case.expected in ("search_fail", "cal_fail", "osc_fail") and released is not None:
        failed.append("pump released in a case that fails before release")
    if case.restart_at is not None:
        low = np.nonzero((time > case.restart_at) & (time < moment) & (wave["v(en_a)"] < 0.5))[0]
        if low.size == 0:
            failed.append("en did not drop after the restart")

    result["failed"] = failed
    return result


def compile_shared(folder):
    """The oscillator, the pump and the logic, compiled once for every case of the run."""
    folder = Path(folder)
    osdi = [spice.compile_va(loop_model.OSCILLATOR, folder), spice.compile_va(loop_model.PUMP, folder)]
    logic = loop_model.compile_logic(folder, GAIN_CONSTANT)
    return [path.resolve() for path in osdi], logic.resolve()


def run_case(job):
    """One case from reset to its outcome; a crash is returned as a failed check."""
    case, folder, osdi, logic, max_step, core = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0

    # The logic runs in a thread of ngspice that takes turns with the simulator
    # at every time point. Kept on one core, the run takes about a third less CPU.
    cores = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {core})
    try:
        blocks = blocks_of(case.ring)
        model_case = loop_model.Case(
            divide=case.divide, temp=TEMP, mode=case.mode, vctrl=0.0, vc1=0.0, logic=True,
            fallback_code=FALLBACK_CODE, gain_constant=GAIN_CONSTANT, stop=case.stop, max_step=max_step,
            restart_at=case.restart_at,
        )
        text = loop_model.deck(blocks, model_case, case.target, TREF / 2, str(logic))
        text = stimulus(text, case, blocks, case.stop)
        (folder / CASE_RAW).unlink(missing_ok=True)
        log, cpu = spice.run(text, folder, "case", osdi=osdi)
        spice.measures(log, ["loop_done", "case_done"])
        (folder / "loop.raw").unlink(missing_ok=True)
        wave = rawfile.read(folder / CASE_RAW)
        result = judge(case, wave, loop_model.feedback_lag(blocks, case.divide))
    except (LogicError, spice.SpiceError, loop_model.ModelError, rawfile.RawError,
            measure.MeasureError, OSError) as failure:
        result = dict(blank(case, "crashed"), failed=[f"run failed: {failure}"])
    finally:
        os.sched_setaffinity(0, cores)
    result["cpu"] = cpu
    return result


def run_cases(folder, selected, max_step=MAX_STEP_S, jobs=JOBS):
    osdi, logic = compile_shared(folder)
    work = [(case, folder / case.name, osdi, logic, max_step, CORES[index % len(CORES)])
            for index, case in enumerate(selected)]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(run_case, work))


def figures(results):
    """The bench's figures from the judged cases."""
    failures = sum(len(result["failed"]) for result in results)
    ended = sum(result["got"] not in ("crashed", "undecided") for result in results)
    false_locks = sum(result["false_locks"] for result in results)
    flagged = [result for result in results if result["name"] == "out_of_band"]
    out_of_band = int(len(flagged) == 1 and flagged[0]["got"] == "search_fail" and not flagged[0]["failed"])
    return {"failures": failures, "cases": ended, "out_of_band_flagged": out_of_band, "false_locks": false_locks}


def table(results):
    """Case table: cycles from the start to the outcome, room in % of the target, phase error at the lock flag in ps."""

    def shown(value, form):
        return "-" if value is None else format(value, form)

    lines = [f"{'case':24} {'finding':7} {'expected':11} {'got':11} {'cycles':>6} {'band':>4} {'code':>4} "
             f"{'clamp':>5} {'vctrl':>6} {'room':>6} {'error':>6} {'cpu':>6}  failed checks"]
    for result in results:
        room = None if result["room"] is None else 100 * result["room"]
        error = result.get("error_at_lock")
        error = None if error is None else 1e12 * error
        lines.append(
            f"{result['name']:24} {result['finding'] or '-':7} {result['expected']:11} {result['got']:11} "
            f"{shown(result['cycles'], '.0f'):>6} {shown(result['band'], 'd'):>4} {shown(result['code'], 'd'):>4} "
            f"{shown(result['clamp'], 'd'):>5} {shown(result['vctrl'], '.3f'):>6} {shown(room, '.1f'):>6} "
            f"{shown(error, '.1f'):>6} "
            f"{result['cpu']:6.1f}  {'; '.join(result['failed']) or '-'}"
        )
    return "\n".join(lines)


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise LogicError(f"no SystemVerilog sources in {RTL}")
    return [str(path) for path in found]


def tool(command, folder, name, timeout=600):
    """Run one tool in the folder, keep its log, raise on a non-zero exit."""
    result = subprocess.run(
        command,
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        timeout=timeout,
    )
    log = result.stdout.decode("latin-1")
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exit {result.returncode}, see {folder}/{name}.log")
    return log


def reset_figure(log, runs=RESET_RUNS):
    """Unknown output bits summed over the runs of the reset test log."""
    totals = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    if len(totals) != 1:
        raise LogicError(f"reset test printed {len(totals)} totals, expected one")
    counts = re.findall(r"^.+: (\d+) unknown output bits$", log, re.MULTILINE)
    if len(counts) != runs:
        raise LogicError(f"reset test finished {len(counts)} of {runs} runs")
    total = int(totals[0])
    if total != sum(int(count) for count in counts):
        raise LogicError("reset test total differs from the sum of its runs")
    return total


def reset_unknowns(folder):
    tool(["iverilog-vpi", str(RANDOM_STATE)], folder, "vpi")
    if not (folder / "sislok_random_state.vpi").is_file():
        raise LogicError("iverilog-vpi left no sislok_random_state.vpi")

    tool(
        ["iverilog", "-g2012", "-o", "reset.vvp", "-s", "sislok_reset_test", str(RESET_TEST)]
        + sources(),
        folder,
        "compile",
    )
    log = tool(["vvp", "-n", "-M", ".", "-m", "sislok_random_state", "reset.vvp"], folder, "reset")
    return reset_figure(log)


def step_check():
    """Two cases at the bench's time step and ten times finer, for the choice of step."""
    folder = spice.workdir("logic_step").resolve()
    chosen = [case for case in cases() if case.name in STEP_CHECK_CASES]
    for max_step in (MAX_STEP_S, MAX_STEP_S / 10):
        results = run_cases(folder / f"step_{max_step * 1e12:g}ps", chosen, max_step)
        print(f"maximum step {max_step * 1e12:g} ps")
        print(table(results))


def main():
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise LogicError(f"missing tools: {', '.join(missing)}")
    folder = spice.workdir("logic").resolve()

    results = run_cases(folder, cases())
    report = table(results)
    (folder / "cases.txt").write_text(report + "\n")
    print(report, file=sys.stderr)

    values = figures(results)
    values["reset_unknowns"] = reset_unknowns(folder)
    values["cpu_s"] = round(spice.cpu_seconds(), 1)
    for name, value in values.items():
        print(f"{name} = {value}")

    if any(result["got"] == "crashed" for result in results):
        raise LogicError("a case's simulation failed, see cases.txt")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--step-check"]:
            step_check()
        else:
            main()
    except (LogicError, subprocess.TimeoutExpired, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
