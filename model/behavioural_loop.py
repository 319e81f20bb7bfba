#!/usr/bin/env python3
"""Behavioural loop at N = 16: reference phase step from the lock point, fitted crossover and margin."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loopfit, measure, rawfile, spice  # noqa: E402

DECK = ROOT / "model" / "behavioural" / "loop_n16.cir"
OSCILLATOR = ROOT / "model" / "behavioural" / "sislok_vco_ideal.va"

DIVIDE = 16
LSB = 0.7e-6
TARGET = 10e6
PARAMETERS = {
    "rfilt": 5e3,
    "c1filt": 19e-12,
    "c2filt": 0.5e-12,
    "kvco": 7.0e9,
    "step": 50e-12,
    "tdiv": 10e-12,
    "tbridge": 10e-12,
}
TREF = 4e-9
THRESHOLD = 0.35


def pump_code(crossover, kvco, resistance):
    return round(2 * math.pi * crossover * DIVIDE / (kvco * resistance * LSB))


def deck(values):
    text = DECK.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name} = .*$", re.MULTILINE)
        if not pattern.search(text):
            raise spice.SpiceError(f"{DECK} has no .param {name}")
        text = pattern.sub(f".param {name} = {value:.6g}", text)
    return text


def detector_errors(wave, values):
    """Reference edges and detector phase errors from the analog crossings."""
    time_axis = wave["time"]
    oscillator = measure.crossings(time_axis, wave["v(osc)"], THRESHOLD)
    reference = measure.crossings(time_axis, wave["v(ref)"], THRESHOLD)
    divided = measure.crossings(time_axis, wave["v(fb_a)"], 0.5)

    # the divided edge is only used to pick the oscillator edge that clocked it,
    # because the bridge moves digital edges by up to one time step
    lag = values["tbridge"] + values["tdiv"]
    divided, clocking = measure.pair(divided - lag, oscillator)
    slip = np.abs(divided - clocking)
    if np.any(slip > TREF / DIVIDE / 4):
        raise measure.MeasureError(f"divided edge {slip.max():.3g} s from its oscillator edge")

    feedback = clocking + values["tdiv"]
    reference = reference[reference < feedback[-1] + TREF / 2]
    return reference, measure.phase_errors(reference, feedback), feedback


def run(folder, code=None):
    """Simulate the step, fit the response and return the figures."""
    values = dict(PARAMETERS)
    code = code or pump_code(TARGET, values["kvco"], values["rfilt"])
    values["code"] = code

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw_path = folder / "loop_n16.raw"
    raw_path.unlink(missing_ok=True)
    spice.compile_va(OSCILLATOR, folder)
    log, cpu = spice.run(deck(values), folder, "loop_n16")
    spice.measures(log, ["loop_done"])

    wave = rawfile.read(raw_path)
    reference, errors, feedback = detector_errors(wave, values)
    step = values["step"]
    if abs(errors[0] - step) > 0.1 * step:
        raise measure.MeasureError(f"first detector error {errors[0]:.4g} s, expected {step:.4g} s")

    loop = loopfit.Loop(r=values["rfilt"], c1=values["c1filt"], c2=values["c2filt"], tref=TREF)
    result = loopfit.fit(reference - reference[0], errors, step, loop)
    gain = code * LSB * values["rfilt"] * values["kvco"] / DIVIDE
    return {
        "code": code,
        "cycles": errors.size,
        "crossover": result.crossover,
        "margin": result.margin,
        "gain_fitted": result.gain,
        "gain_nominal": gain,
        "crossover_nominal": loopfit.crossover(gain, loop),
        "margin_nominal": loopfit.margin(gain, loop),
        "residual": result.residual,
        "offset": result.offset,
        "locked": measure.locked(reference, feedback),
        "cpu": cpu,
        "time": reference - reference[0],
        "errors": errors,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model" / "loop_n16")
    parser.add_argument("--code", type=int, default=None)
    options = parser.parse_args()

    figures = run(options.folder, options.code)
    with open(options.folder / "step_response.csv", "w") as handle:
        handle.write("time_s,phase_error_s\n")
        for moment, error in zip(figures["time"], figures["errors"]):
            handle.write(f"{moment:.6e},{error:.6e}\n")

    print(f"code = {figures['code']}")
    print(f"cycles = {figures['cycles']}")
    print(f"crossover_mhz = {figures['crossover'] / 1e6:.4f}")
    print(f"margin_deg = {figures['margin']:.3f}")
    print(f"crossover_nominal_mhz = {figures['crossover_nominal'] / 1e6:.4f}")
    print(f"margin_nominal_deg = {figures['margin_nominal']:.3f}")
    print(f"gain_fitted = {figures['gain_fitted']:.5g}")
    print(f"gain_nominal = {figures['gain_nominal']:.5g}")
    print(f"residual_ps = {figures['residual'] * 1e12:.4f}")
    print(f"offset_ps = {figures['offset'] * 1e12:.4f}")
    print(f"locked = {int(figures['locked'])}")
    print(f"cpu_s = {figures['cpu']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, ValueError) as failure:
        print(f"behavioural loop failed: {failure}", file=sys.stderr)
        sys.exit(1)
