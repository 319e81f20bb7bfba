"""Crossover and phase margin of a type-II charge-pump loop fitted to its phase-step response.

The fit uses the sampled loop, with each cycle's pump charge as an impulse, and
the figures are read from the continuous open-loop gain with the sampling lag
of Tref/2 (plus any loop delay) as a pure delay in the phase margin.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg, optimize


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    r: float
    c1: float
    c2: float
    tref: float = 4e-9
    delay: float = 0.0


@dataclass(frozen=True)
class Fit:
    gain: float
    delay: float
    offset: float
    crossover: float
    margin: float
    residual: float


def open_loop(gain, loop, frequency):
    """Open-loop gain at frequency in Hz, for gain K = Icp*R*Kvco/N in 1/s."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    ctotal = loop.c1 + loop.c2
    zero = loop.r * loop.c1
    pole = loop.r * loop.c1 * loop.c2 / ctotal
    lag = np.exp(-s * (loop.tref / 2 + loop.delay))
    return gain * (1 + s * zero) / (s**2 * loop.r * ctotal * (1 + s * pole)) * lag


def crossover(gain, loop):
    """Frequency in Hz at which the open-loop gain falls through one."""
    if not gain > 0:
        raise FitError(f"loop gain {gain} is not positive")

    def excess(logf):
        return np.log(np.abs(open_loop(gain, loop, np.exp(logf))))

    low, high = np.log(1.0), np.log(1e12)
    if excess(low) < 0 or excess(high) > 0:
        raise FitError(f"no crossover between 1 Hz and 1 THz for gain {gain}")
    return float(np.exp(optimize.brentq(excess, low, high, xtol=1e-12)))


def margin(gain, loop):
    """Phase margin in degrees at the crossover, sampling lag and delay included."""
    omega = 2 * np.pi * crossover(gain, loop)
    ctotal = loop.c1 + loop.c2
    zero = loop.r * loop.c1
    pole = loop.r * loop.c1 * loop.c2 / ctotal
    phase = np.arctan(omega * zero) - np.arctan(omega * pole)
    phase -= omega * (loop.tref / 2 + loop.delay)
    return float(np.degrees(phase))


def _propagator(gain, loop, duration):
    # state: filter node voltage and C1 voltage per unit pump current, feedback edge shift
    if loop.c2 > 0:
        a = np.array([
            [-1 / (loop.r * loop.c2), 1 / (loop.r * loop.c2), 0.0],
            [1 / (loop.r * loop.c1), -1 / (loop.r * loop.c1), 0.0],
            [-gain * loop.tref / loop.r, 0.0, 0.0],
        ])
    else:
        a = np.array([
            [0.0, 0.0, 0.0],
            [0.0, 0.0, 0.0],
            [0.0, -gain * loop.tref / loop.r, 0.0],
        ])
    return linalg.expm(a * duration)


def _kick(gain, loop, error):
    if loop.c2 > 0:
        return np.array([error / loop.c2, 0.0, 0.0])
    # without C2 the resistor passes the charge as a voltage impulse, a jump in phase
    return np.array([0.0, error / loop.c1, -gain * loop.tref * error])


def step_response(gain, loop, step, cycles):
    """Detector phase error per reference cycle after a step, positive when feedback lags.

    Sample 0 is the first comparison after the reference moved, so it equals step.
    Returns (time, error) with time at multiples of Tref.
    """
    if not 0 <= loop.delay < loop.tref:
        raise FitError(f"loop delay {loop.delay} s is outside one reference cycle")
    before = _propagator(gain, loop, loop.delay)
    after = _propagator(gain, loop, loop.tref - loop.delay)
    state = np.zeros(3)
    error = np.empty(cycles)
    for k in range(cycles):
        error[k] = state[2] + step
        state = before @ state
        state = state + _kick(gain, loop, error[k])
        state = after @ state
    return np.arange(cycles) * loop.tref, error


def _samples(time, error, loop):
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape:
        raise FitError("time and error must be 1-D arrays of one length")
    if time.size < 8:
        raise FitError(f"{time.size} samples, at least 8 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise FitError("response holds NaN or infinity")
    spacing = np.diff(time)
    if np.any(np.abs(spacing - loop.tref) > 0.01 * loop.tref):
        raise FitError("samples are not one reference cycle apart")
    return time, error


def fit(time, error, step, loop, fit_delay=False, tolerance=0.1):
    """Fit K (and the loop delay if fit_delay) to a sampled phase-step response.

    The static phase offset is fitted as well. A fit whose rms residual exceeds
    tolerance times the step raises FitError.
    """
    time, error = _samples(time, error, loop)
    cycles = time.size

    def residual(parameters):
        gain = np.exp(parameters[0])
        trial = replace(loop, delay=parameters[1]) if fit_delay else loop
        _, model = step_response(gain, trial, step, cycles)
        difference = (error - model) / step
        return difference - np.mean(difference)

    # coarse search over crossovers from 0.3 to 300 MHz for a starting point
    ratio = (loop.c1 + loop.c2) / loop.c1
    candidates = 2 * np.pi * np.geomspace(3e5, 3e8, 61) * ratio
    start_delay = [max(loop.delay, 0.05 * loop.tref)] if fit_delay else []
    costs = [np.sum(residual([np.log(g)] + start_delay) ** 2) for g in candidates]
    first = [np.log(candidates[int(np.argmin(costs))])] + start_delay

    if fit_delay:
        bounds = ([-np.inf, 0.0], [np.inf, 0.9 * loop.tref])
        scale = [1.0, loop.tref / 10]
    else:
        bounds = ([-np.inf], [np.inf])
        scale = [1.0]
    result = optimize.least_squares(
        residual, first, bounds=bounds, x_scale=scale, xtol=1e-12, ftol=1e-12
    )
    if not result.success:
        raise FitError(f"least squares did not converge: {result.message}")

    gain = float(np.exp(result.x[0]))
    fitted = replace(loop, delay=float(result.x[1])) if fit_delay else loop
    _, model = step_response(gain, fitted, step, cycles)
    offset = float(np.mean(error - model))
    rms = float(np.sqrt(np.mean(result.fun**2)) * abs(step))
    if rms > tolerance * abs(step):
        raise FitError(f"rms residual {rms:.3g} s exceeds {tolerance} of the step")
    return Fit(
        gain=gain,
        delay=fitted.delay,
        offset=offset,
        crossover=crossover(gain, fitted),
        margin=margin(gain, fitted),
        residual=rms,
    )


def agreement_parts(t_a, e_a, t_b, e_b, step, loop, fit_delay=False):
    """Crossover and peak differences of response b against response a, as fractions,
    with the two fits.

    The crossover difference is |fc_b - fc_a| / fc_a for the fitted crossovers, the peak
    difference the largest difference of the two responses over their common span
    divided by the step. Each response has its own fitted static offset removed before
    the comparison.
    """
    fit_a = fit(t_a, e_a, step, loop, fit_delay)
    fit_b = fit(t_b, e_b, step, loop, fit_delay)
    t_a = np.asarray(t_a, dtype=float)
    t_b = np.asarray(t_b, dtype=float)
    common = (t_a >= t_b[0]) & (t_a <= t_b[-1])
    if np.count_nonzero(common) < 8:
        raise FitError("the two responses overlap by fewer than 8 samples")
    a = np.asarray(e_a, dtype=float)[common] - fit_a.offset
    b = np.interp(t_a[common], t_b, np.asarray(e_b, dtype=float)) - fit_b.offset
    peak = float(np.max(np.abs(a - b)) / abs(step))
    crossover_difference = abs(fit_b.crossover - fit_a.crossover) / fit_a.crossover
    return crossover_difference, peak, fit_a, fit_b


def agreement(t_a, e_a, t_b, e_b, step, loop, fit_delay=False):
    """Step agreement of response b against response a, as a fraction.

    The larger of the crossover and peak differences of agreement_parts.
    """
    crossover_difference, peak, _, _ = agreement_parts(t_a, e_a, t_b, e_b, step, loop, fit_delay)
    return max(crossover_difference, peak)
