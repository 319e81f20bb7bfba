"""Phase noise and jitter budget of the locked loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure here is an estimate built from simulated sensitivities and from the
device noise that .noise gives at fixed bias points.

Phase noise is single-sided, S_phi(f) in rad^2/Hz, and L(f) = S_phi(f)/2.
"""

import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND_HZ = (1e6, 125e6)


class NoiseError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be a non-empty set of finite numbers")
    return values


class Loop:
    """Third-order charge-pump loop: pump, filter (R in series with C1, C2 shunt), ring, divider.

    The open-loop gain is G(s) = Icp Kvco Z(s) exp(-s delay) / (N s), with Kvco in Hz/V,
    so that Icp/(2 pi) is the detector gain and 2 pi Kvco/s the ring's. The delay stands
    for the sampling lag of the detector, half a reference period by default.
    """

    def __init__(self, resistance, c1, c2, icp, kvco, divide, fref, delay=None):
        for name, value in (("resistance", resistance), ("c1", c1), ("c2", c2),
                            ("icp", icp), ("kvco", kvco), ("divide", divide), ("fref", fref)):
            if not (np.isfinite(value) and value > 0):
                raise NoiseError(f"loop {name} must be positive, not {value}")
        self.resistance, self.c1, self.c2 = resistance, c1, c2
        self.icp, self.kvco, self.divide, self.fref = icp, kvco, divide, fref
        self.delay = 0.5 / fref if delay is None else delay

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = self.c1 + self.c2
        series = self.resistance * self.c1 * self.c2 / total
        return (1 + s * self.resistance * self.c1) / (s * total * (1 + s * series))

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) * np.exp(-s * self.delay) / (self.divide * s)

    def high_pass(self, f):
        """Ring phase to output phase."""
        return 1 / (1 + self.open_loop(f))

    def low_pass(self, f):
        """Detector-referred phase to output phase."""
        gain = self.open_loop(f)
        return self.divide * gain / (1 + gain)

    def crossover(self):
        grid = np.logspace(5, 10, 20001)
        magnitude = np.abs(self.open_loop(grid))
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise NoiseError("the open-loop gain does not cross unity between 100 kHz and 10 GHz")
        index = below[0]
        return float(np.exp(np.interp(0.0, np.log(magnitude[[index, index - 1]]), np.log(grid[[index, index - 1]]))))


def pump_current(divide, crossover, resistance, kvco):
    """Pump current that puts the asymptotic crossover Icp R Kvco/(2 pi N) at the given frequency."""
    return 2 * np.pi * divide * crossover / (resistance * kvco)


def kick_sensitivity(shift_s, charge_c, period_s):
    """Phase step per injected charge (rad/C) from the edge shift that a charge kick leaves.

    A later edge is a phase lag, so a positive shift gives a negative sensitivity.
    """
    shift_s = _finite("edge shifts", shift_s)
    charge_c = _finite("kick charges", charge_c)
    if np.any(charge_c == 0) or not period_s > 0:
        raise NoiseError("kicks need non-zero charges and a positive period")
    return -2 * np.pi * shift_s / period_s / charge_c


def periodic_grid(phases, values, points=256):
    """Samples over one cycle (phase in rad) resampled onto an even grid by periodic interpolation."""
    phases = np.mod(_finite("phases", phases), 2 * np.pi)
    values = _finite("values", values)
    if phases.shape != values.shape or phases.size < 4:
        raise NoiseError("at least four phases with one value each are needed")
    if np.unique(np.round(phases, 9)).size != phases.size:
        raise NoiseError("two samples share one phase")
    grid = np.arange(points) * 2 * np.pi / points
    return grid, np.interp(grid, phases, values, period=2 * np.pi)


def cycle_mean(values):
    """Mean over one cycle of samples on an even periodic grid."""
    return float(np.mean(_finite("cycle samples", values)))


def cycle_rms(values):
    return float(np.sqrt(np.mean(_finite("cycle samples", values) ** 2)))


def white_flicker(frequency, density):
    """Split a current noise density S(f) (A^2/Hz) into white + flicker/f by least squares on S f.

    Returns (white in A^2/Hz, flicker in A^2). Both are held at or above zero.
    """
    frequency = _finite("noise frequencies", frequency)
    density = _finite("noise densities", density)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(frequency <= 0):
        raise NoiseError("at least two positive frequencies with one density each are needed")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    weight = 1 / (density * frequency + 1e-300)
    matrix = np.column_stack([frequency, np.ones_like(frequency)]) * weight[:, None]
    white, flicker = np.linalg.lstsq(matrix, density * frequency * weight, rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


def ring_phase_noise(f, sensitivity, white, flicker, nodes):
    """Free-running ring phase noise S_phi(f) from the effective sensitivity of its noise currents.

    The model is that of the impulse sensitivity function (Hajimiri and Lee, A General
    Theory of Phase Noise in Electrical Oscillators). Every node
    carries the same sensitivity g(x) = dphi/dq and the same noise, shifted in phase, and
    its devices' noise is uncorrelated from node to node. The noise of the devices on a
    node is cyclostationary, S_i(x, f) = W(x) + K(x)/f, with W and K read at bias points
    along the cycle. White noise enters through the mean of g^2 W over the cycle, flicker
    noise through the square of the mean of g sqrt(K), that is, only the cycle average
    of the effective sensitivity turns it into close-in phase noise. Amplitude noise and
    the ring's own supply are left out.
    """
    f = _finite("offset frequencies", f)
    sensitivity, white, flicker = (_finite(name, values) for name, values in
                                   (("sensitivity", sensitivity), ("white noise", white), ("flicker noise", flicker)))
    if not sensitivity.shape == white.shape == flicker.shape:
        raise NoiseError("sensitivity and noise must be sampled on the same grid")
    if np.any(white < 0) or np.any(flicker < 0) or np.any(f <= 0):
        raise NoiseError("noise densities and offsets must be positive")
    white_term = cycle_mean(sensitivity ** 2 * white)
    flicker_term = cycle_mean(sensitivity * np.sqrt(flicker)) ** 2
    return nodes * (white_term + flicker_term / f) / (2 * np.pi * f) ** 2


def control_phase_noise(f, density, kvco):
    """Free-running phase noise from a voltage noise density (V^2/Hz) on a control input of gain kvco (Hz/V)."""
    f = _finite("offset frequencies", f)
    return kvco ** 2 * np.asarray(density, dtype=float) / f ** 2


def resistor_density(loop, temp_c):
    """Control voltage noise density of the free-running ring from the filter resistor's thermal noise.

    The pump is an open circuit, so the resistor's noise voltage drives C2 through R and C1.
    """
    def density(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        source = 4 * BOLTZMANN * (temp_c + KELVIN) * loop.resistance
        divided = (1 / (s * loop.c2)) / (loop.resistance + 1 / (s * loop.c1) + 1 / (s * loop.c2))
        return source * np.abs(divided) ** 2
    return density


def pump_phase_noise(f, density, loop):
    """Output phase noise of a pump current noise density (A^2/Hz), referred to the detector as 2 pi i/Icp."""
    f = _finite("offset frequencies", f)
    referred = (2 * np.pi / loop.icp) ** 2 * np.asarray(density, dtype=float)
    return referred * np.abs(loop.low_pass(f)) ** 2


def trapezoid_weights(times):
    """Weights that turn samples at the given times into the trapezoid integral over their span."""
    times = _finite("sample times", times)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise NoiseError("a transition needs at least two sample times in rising order")
    gaps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += gaps / 2
    weights[1:] += gaps / 2
    return weights


def edge_jitter(white, flicker, span):
    """Edge jitter of a transition from its weighted noise, sum of w S(t)/I^2 over its bias points.

    A white current of single-sided density W on a node charged by a current I moves the
    crossing by a variance of W t / (2 I^2) over the time t it acts, so the white part of
    the sum, halved, is the variance (s^2). Flicker noise is slow and adds in amplitude
    over a transition, which the sum of squares cannot give, so the flicker coefficient
    (s^2, of a jitter density K/f) is bounded by the sum times the longest span.
    """
    for name, value in (("white", white), ("flicker", flicker), ("span", span)):
        if not (np.isfinite(value) and value >= 0):
            raise NoiseError(f"edge {name} must be finite and not negative, not {value}")
    return white / 2, flicker * span


def edge_phase_noise(f, white, flicker, carrier, rate):
    """Phase noise S_phi (rad^2/Hz) at the carrier of edges that come at the given rate, each with
    a white jitter variance (s^2) and a slow jitter of density flicker/f (s^2/Hz).

    White jitter sampled once an edge spreads evenly up to half the rate, so it holds
    only below that.
    """
    f = _finite("offset frequencies", f)
    if not (carrier > 0 and rate > 0) or white < 0 or flicker < 0:
        raise NoiseError("edge noise needs a positive carrier and rate and no negative jitter")
    return (2 * np.pi * carrier) ** 2 * (2 * white / rate + flicker / f)


def detector_phase_noise(f, s_phi, loop):
    """Output phase noise of a detector-referred phase noise, low-passed by the loop."""
    f = _finite("offset frequencies", f)
    return np.asarray(s_phi, dtype=float) * np.abs(loop.low_pass(f)) ** 2


def figure_of_merit(jitter_s, power_w):
    """10 log10((jitter/1 s)^2 (power/1 mW)) in dB, the benchmark of the loop's jitter against its power."""
    if not (np.isfinite(jitter_s) and jitter_s > 0 and np.isfinite(power_w) and power_w > 0):
        raise NoiseError(f"a figure of merit needs a positive jitter and power, not {jitter_s} s and {power_w} W")
    return float(10 * np.log10(jitter_s ** 2 * power_w / 1e-3))


def closed(f, open_noise, loop):
    """Output phase noise of a source inside the ring, high-passed by the loop."""
    return np.asarray(open_noise, dtype=float) * np.abs(loop.high_pass(f)) ** 2


def jitter(f, s_phi, carrier, band=BAND_HZ):
    """Rms jitter (s) of S_phi integrated over the band, at the carrier frequency.

    The density is interpolated on log axes, so the grid needs its ends at or beyond the band.
    """
    f = _finite("offset frequencies", f)
    s_phi = _finite("phase noise", s_phi)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("phase noise needs a rising frequency grid with one value each")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the grid {f[0]:.3g} to {f[-1]:.3g} Hz does not span the band")
    if np.any(s_phi < 0) or not carrier > 0:
        raise NoiseError("phase noise must be positive and the carrier above zero")
    fine = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    positive = np.maximum(s_phi, 1e-300)
    dense = np.exp(np.interp(np.log(fine), np.log(f), np.log(positive)))
    return float(np.sqrt(np.trapezoid(dense, fine)) / (2 * np.pi * carrier))


def write_terms(path, f, terms, corner, temp, carrier):
    """Phase noise of each source as a CSV, with the run's corner, temperature and carrier in its header."""
    names = list(terms)
    with open(path, "w") as handle:
        handle.write(f"# {corner}, {temp:g} C, carrier {carrier:.6e} Hz, S_phi in rad^2/Hz (model estimate)\n")
        handle.write(",".join(["f_hz"] + [name.replace(" ", "_") for name in names]) + "\n")
        for index, frequency in enumerate(f):
            handle.write(",".join([f"{frequency:.6e}"] + [f"{terms[name][index]:.6e}" for name in names]) + "\n")


def read_terms(path):
    """Frequency grid, terms and the header line of a file from write_terms."""
    try:
        lines = Path(path).read_text().splitlines()
        header, names = lines[0].lstrip("# "), lines[1].split(",")
        data = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    except (OSError, IndexError, ValueError) as failure:
        raise NoiseError(f"{path}: {failure}")
    if names[0] != "f_hz" or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise NoiseError(f"{path}: not a phase noise table")
    terms = {name.replace("_", " "): data[:, index] for index, name in enumerate(names) if index}
    return data[:, 0], terms, header


def plot_phase_noise(path, f, terms, title):
    """Phase noise L(f) of each source and their sum, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    total = np.zeros_like(np.asarray(f, dtype=float))
    for name, s_phi in terms.items():
        total = total + s_phi
        axes.semilogx(f, 10 * np.log10(np.asarray(s_phi) / 2), label=name, linewidth=1)
    axes.semilogx(f, 10 * np.log10(total / 2), label="total", color="black", linewidth=1.6)
    axes.axvspan(*BAND_HZ, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    """Plot the phase_noise.csv of a noise bench run folder: python3 -m model.noise FOLDER OUT.png"""
    if len(arguments) != 2:
        raise NoiseError("usage: python3 -m model.noise RUN_FOLDER OUT.png")
    f, terms, header = read_terms(Path(arguments[0]) / "phase_noise.csv")
    corner, temp, carrier = (field.strip() for field in header.split(",")[:3])
    carrier_ghz = float(carrier.split()[1]) / 1e9
    plot_phase_noise(arguments[1], f, terms, f"phase noise by source, {corner}, {temp}, {carrier_ghz:.2f} GHz (model estimate)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NoiseError as failure:
        print(f"phase noise plot failed: {failure}", file=sys.stderr)
        sys.exit(1)
