import control
import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import loopfit

PERIOD = 4e-9
STEP = 50e-12
CYCLES = 75
RESISTANCE = 5e3
C1 = 19e-12
C2 = 0.5e-12


def second_order_response(gain, tau, step, cycles, noise=0.0):
    """Closed form of the sampled loop with R and C1 alone, each charge an impulse."""
    error = np.empty(cycles)
    for k in range(cycles):
        error[k] = step
        for j in range(k):
            error[k] -= gain * PERIOD * (1 + (k - j) * PERIOD / tau) * error[j]
    rng = np.random.default_rng(7)
    return np.arange(cycles) * PERIOD, error + noise * rng.standard_normal(cycles)


def second_order_figures(gain, tau):
    x = (gain**2 * tau**2 + np.sqrt(gain**4 * tau**4 + 4 * gain**2 * tau**2)) / (2 * tau**2)
    omega = np.sqrt(x)
    margin = np.degrees(np.arctan(omega * tau) - omega * PERIOD / 2)
    return omega / (2 * np.pi), margin


def pulsed_response(current, kvco, divide, step, cycles):
    """Third-order loop in circuit units with pump pulses as wide as the phase error."""
    fvco = divide / PERIOD

    def flow(t, state, pump):
        v2, v1, _ = state
        branch = (v2 - v1) / RESISTANCE
        return [(pump - branch) / C2, branch / C1, kvco * v2]

    state = np.zeros(3)
    error = np.empty(cycles)
    for k in range(cycles):
        error[k] = step - state[2] / fvco
        width = abs(error[k])
        pump = current * np.sign(error[k])
        for span, drive in ((width, pump), (PERIOD - width, 0.0)):
            solution = solve_ivp(flow, (0, span), state, args=(drive,), method="LSODA",
                                 rtol=1e-10, atol=[1e-12, 1e-12, 1e-12])
            state = solution.y[:, -1]
    return np.arange(cycles) * PERIOD, error


@pytest.fixture(scope="module")
def third_order():
    code = 41
    current = 0.7e-6 * code
    kvco = 7e9
    divide = 16
    gain = current * RESISTANCE * kvco / divide
    time, error = pulsed_response(current, kvco, divide, STEP, CYCLES)
    return gain, time, error


LOOP = loopfit.Loop(r=RESISTANCE, c1=C1, c2=C2, tref=PERIOD)
SECOND = loopfit.Loop(r=RESISTANCE, c1=C1, c2=0.0, tref=PERIOD)
GAIN = 2 * np.pi * 10e6


def test_second_order_figures_are_recovered():
    tau = RESISTANCE * C1
    crossover, margin = second_order_figures(GAIN, tau)
    time, error = second_order_response(GAIN, tau, STEP, CYCLES, noise=0.3e-12)
    result = loopfit.fit(time, error, STEP, SECOND)
    assert result.crossover == pytest.approx(crossover, rel=0.05)
    assert result.margin == pytest.approx(margin, abs=2.0)
    assert result.gain == pytest.approx(GAIN, rel=0.05)


def test_half_gain_is_caught():
    tau = RESISTANCE * C1
    crossover, margin = second_order_figures(GAIN, tau)
    time, error = second_order_response(GAIN / 2, tau, STEP, CYCLES, noise=0.3e-12)
    result = loopfit.fit(time, error, STEP, SECOND)
    assert result.crossover != pytest.approx(crossover, rel=0.05)
    assert result.crossover == pytest.approx(second_order_figures(GAIN / 2, tau)[0], rel=0.05)


def test_crossover_and_margin_match_python_control():
    ctotal = C1 + C2
    zero = RESISTANCE * C1
    pole = RESISTANCE * C1 * C2 / ctotal
    for gain in (GAIN / 2, GAIN, 2 * GAIN):
        plant = control.tf([gain * zero, gain], [RESISTANCE * ctotal * pole, RESISTANCE * ctotal, 0, 0])
        _, phase, _, _, crossing, _ = control.stability_margins(plant)
        expected = phase - np.degrees(crossing * PERIOD / 2)
        assert loopfit.crossover(gain, LOOP) == pytest.approx(crossing / (2 * np.pi), rel=1e-6)
        assert loopfit.margin(gain, LOOP) == pytest.approx(expected, abs=1e-4)


def test_delay_lowers_the_margin_only():
    delayed = loopfit.Loop(r=RESISTANCE, c1=C1, c2=C2, tref=PERIOD, delay=0.3e-9)
    assert loopfit.crossover(GAIN, delayed) == pytest.approx(loopfit.crossover(GAIN, LOOP))
    drop = loopfit.margin(GAIN, LOOP) - loopfit.margin(GAIN, delayed)
    assert drop == pytest.approx(360 * loopfit.crossover(GAIN, LOOP) * 0.3e-9, rel=1e-9)


def test_pulsed_third_order_loop_is_recovered(third_order):
    gain, time, error = third_order
    result = loopfit.fit(time, error, STEP, LOOP)
    assert result.gain == pytest.approx(gain, rel=0.02)
    assert result.crossover == pytest.approx(loopfit.crossover(gain, LOOP), rel=0.02)
    assert result.residual < 0.5e-12


def test_step_response_matches_the_pulsed_loop(third_order):
    gain, time, error = third_order
    _, model = loopfit.step_response(gain, LOOP, STEP, CYCLES)
    assert model[0] == STEP
    assert np.max(np.abs(model - error)) < 0.01 * STEP


def test_delay_is_fitted():
    delayed = loopfit.Loop(r=RESISTANCE, c1=C1, c2=C2, tref=PERIOD, delay=0.3e-9)
    time, error = loopfit.step_response(GAIN, delayed, STEP, CYCLES)
    result = loopfit.fit(time, error + 2e-12, STEP, LOOP, fit_delay=True)
    assert result.delay == pytest.approx(0.3e-9, abs=0.02e-9)
    assert result.gain == pytest.approx(GAIN, rel=0.01)
    assert result.offset == pytest.approx(2e-12, abs=0.05e-12)
    assert result.margin == pytest.approx(loopfit.margin(GAIN, delayed), abs=0.5)


def test_agreement_of_a_response_with_itself():
    time, error = loopfit.step_response(GAIN, LOOP, STEP, CYCLES)
    assert loopfit.agreement(time, error, time, error + 1e-12, STEP, LOOP) < 1e-3


def test_agreement_follows_the_gain():
    time, error = loopfit.step_response(GAIN, LOOP, STEP, CYCLES)
    _, faster = loopfit.step_response(1.1 * GAIN, LOOP, STEP, CYCLES)
    _, half = loopfit.step_response(GAIN / 2, LOOP, STEP, CYCLES)
    assert 0.05 < loopfit.agreement(time, error, time, faster, STEP, LOOP) < 0.15
    assert loopfit.agreement(time, error, time, half, STEP, LOOP) > 0.3
    assert loopfit.agreement(time, half, time, error, STEP, LOOP) > 0.3


def test_flat_response_fails_the_fit():
    time = np.arange(CYCLES) * PERIOD
    rng = np.random.default_rng(3)
    with pytest.raises(loopfit.FitError):
        loopfit.fit(time, 5e-12 * rng.standard_normal(CYCLES), STEP, LOOP)


def test_uneven_samples_fail_the_fit():
    time, error = loopfit.step_response(GAIN, LOOP, STEP, CYCLES)
    time[10] += 0.2e-9
    with pytest.raises(loopfit.FitError):
        loopfit.fit(time, error, STEP, LOOP)


def test_nan_fails_the_fit():
    time, error = loopfit.step_response(GAIN, LOOP, STEP, CYCLES)
    error[5] = np.nan
    with pytest.raises(loopfit.FitError):
        loopfit.fit(time, error, STEP, LOOP)
