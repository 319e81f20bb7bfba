"""Ring, regulator, band bank and phase buffers: frequency over the control window per band."""

import sys
from pathlib import Path

import numpy as np

from model import measure, rawfile, spice

BANDS = 8
TAPS = (0.486, 0.571, 0.629)
WINDOW_LOW = 0.30
WINDOW_HEADROOM = 0.20
COLD = -40.0
HOT = 125.0

MAX_STEP = "3p"
EDGE_S = 20e-12
KICK_S = 0.2e-9
START_S = 1.0e-9
SETTLE_VCTRL_S = 1.5e-9
SETTLE_BAND_S = 0.25e-9
MEASURE_S = 1.0e-9
SLOW_BANDS = 3
MEASURE_SLOW_S = 1.7e-9
MIN_PERIODS = 6


def window(vdd):
    """Control voltages of one sweep: window bottom, V1, Vmid, V2, window top."""
    return [WINDOW_LOW] + [tap * vdd for tap in TAPS] + [vdd - WINDOW_HEADROOM]


def schedule(segments):
    """Switch time and measured span of each held (band, vctrl) segment."""
    spans = []
    at = 0.0
    for index, (band, vctrl) in enumerate(segments):
        if index == 0:
            settle = START_S if vctrl == WINDOW_LOW else START_S + SETTLE_VCTRL_S
        elif vctrl != segments[index - 1][1]:
            # a vctrl step waits for the regulator and its decoupling, a band switch does not
            settle = SETTLE_VCTRL_S
        else:
            settle = SETTLE_BAND_S
        # the lowest bands fall to about 1.25 GHz at ss and 125 C, so they are held longer
        held = MEASURE_SLOW_S if band < SLOW_BANDS else MEASURE_S
        spans.append((at, at + settle, at + settle + held))
        at += settle + held
    return spans


def hold_pwl(values, switches, edge=EDGE_S, initial=None):
    """PWL text that holds each value from its switch time, with a short edge between."""
    points = [(0.0, values[0])]
    if initial is not None and initial != values[0]:
        points = [(0.0, initial), (KICK_S, values[0])]
    for index in range(1, len(values)):
        points.append((switches[index] - edge, values[index - 1]))
        points.append((switches[index], values[index]))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def deck(corner, segments, temp=None):
    vdd = corner["vdd"]
    spans = schedule(segments)
    switches = [switch for switch, _, _ in spans]
    stop = spans[-1][2]
    bands = [band for band, _ in segments]
    controls = [vctrl for _, vctrl in segments]

    # the operating point is found with vctrl at the window bottom, because at ff and
    # -40 C it fails at Vmid; vctrl then moves to its first value during the kick
    sources = [f"vctrl vctrl 0 pwl({hold_pwl(controls, switches, initial=WINDOW_LOW)})"]
    for bit in range(3):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        sources.append(f"vband{bit} band{bit} 0 pwl({hold_pwl(levels, switches)})")

    buffers = []
    for index in range(8):
        buffers.append(f"Xbuf{index} vdd 0 ph{index} ph{(index + 4) % 8} clk{index} sislok_buf")
        buffers.append(f"Xload{index} clk{index} vdd 0 sislok_sampler_load")
    buffers.append("Xbufdiv vdd 0 ph0 ph4 divclk sislok_buf")
    buffers.append("Xdivload divclk vdd 0 divider_clock_load")
    for index in range(1, 4):
        buffers.append(f"Xdummy{index} vdd 0 ph{index} ph{index + 4} dummy{index} sislok_buf")
        buffers.append(f"Xdummyload{index} dummy{index} vdd 0 divider_clock_load")

    override = f".temp {temp:g}\n" if temp is not None else ""
    phases = " ".join(f"ph{index}" for index in range(8))
    return f"""sislok ring over the control window
{spice.header()}{override}
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
* the ring alone is held in its kick for the first 0.2 ns, so it starts at once
vring_en ring_en 0 pwl(0 0 {KICK_S:.3e} 0 {KICK_S + EDGE_S:.3e} {vdd})
{chr(10).join(sources)}

* pump side of the master current
Npump_diode ibias_cp ibias_cp vdd vdd pmos_lvt nfin=16 l=80n
cibias_cp ibias_cp 0 {{wire_cap}}
cibias_amp ibias_amp 0 {{wire_cap}}
Xref vdd 0 bias_en ibias_cp ibias_amp sislok_ref
Xreg vdd 0 vctrl ibias_amp bias_en vring sislok_reg
vsense vring vring_ring 0
Xring vdd 0 vring_ring ring_en band2 band1 band0 {phases} sislok_ring

{chr(10).join(buffers)}

* clock gates of the divide-by-2 and the retimer, also hung on the dummies
* with wire alone on an output, steps above 2 ps stall there with "timestep too small"
.subckt divider_clock_load in vdd vss
* clock nmos gates of sislok_div2 and sislok_div58
Nn vss in vss vss nmos_lvt nfin=7 l=20n
* clock pmos gates of sislok_div2 and sislok_div58
Np vdd in vdd vdd pmos_lvt nfin=7 l=20n
cwire in vss {{wire_cap}}
.ends

.options method=trap rshunt=1e9
.save {" ".join(f"v(clk{index})" for index in range(8))} v(vring) i(vsense)
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
write ring.raw
.endc
.end
"""


def periods(time, waves, level, start, stop):
    """Mean period of all eight clocks, each edge paired with the next edge of its own clock and direction."""
    spans = []
    for index in range(8):
        for direction in ("rising", "falling"):
            edges = measure.crossings(time, waves[f"v(clk{index})"], level, direction)
            edges = edges[(edges >= start) & (edges <= stop)]
            spans.extend(np.diff(edges))
    if len(spans) < MIN_PERIODS:
        raise measure.MeasureError(
            f"{len(spans)} clock periods between {start:.3e} and {stop:.3e} s, {MIN_PERIODS} needed"
        )
    return float(np.mean(spans))


def simulate(corner, folder, name, segments, temp=None):
    """Clock frequency in each held (band, vctrl) segment, supply current, CPU seconds."""
    folder = Path(folder)
    _, cpu = spice.run(deck(corner, segments, temp), folder, name)
    raw = folder / "ring.raw"
    waves = rawfile.read(raw)
    raw.rename(folder / f"{name}.raw")
    time = waves["time"]
    spans = schedule(segments)
    if time[-1] < spans[-1][2] * (1 - 1e-6):
        raise measure.MeasureError(f"{name}: run stopped at {time[-1]:.3e} s")
    frequencies, currents = [], []
    for _, start, stop in spans:
        frequencies.append(1 / periods(time, waves, corner["vdd"] / 2, start, stop))
        inside = (time >= start) & (time <= stop)
        currents.append(np.trapezoid(waves["i(vsense)"][inside], time[inside]) / (stop - start))
    return np.array(frequencies), np.array(currents), cpu


def gain_figures(band, controls, frequency, current, cpu):
    """Gain, curvature and quartic fit of one band from its five points."""
    v1, vmid, v2 = controls[1:4]
    f1, fmid, f2 = frequency[1:4]
    kvco = (f2 - f1) / (v2 - v1)

    # the five points fix a quartic whose slope at Vmid stands for the local gain
    fit = np.polyfit(np.array(controls) - vmid, frequency, len(controls) - 1)
    local = np.polyval(np.polyder(fit), 0.0)
    return {
        "band": band,
        "vctrl": np.array(controls),
        "f_hz": np.array(frequency),
        "i_ring_a": np.array(current),
        "kvco": kvco,
        "local_kvco": local,
        "curvature_pct": (local / kvco - 1) * 100,
        "fit": fit,
        "vmid": vmid,
        "cpu_s": cpu,
    }


def band_curve(corner, folder, band):
    """One band's f(vctrl) over the window at the corner, with its gain figures."""
    controls = window(corner["vdd"])
    frequency, current, cpu = simulate(
        corner, folder, f"band{band}", [(band, vctrl) for vctrl in controls]
    )
    return gain_figures(band, controls, frequency, current, cpu)


def all_curves(corner, folder):
    """Every band over the window in one run, bands switched at each held vctrl."""
    controls = window(corner["vdd"])
    segments = []
    for step, vctrl in enumerate(controls):
        # the band order turns at each vctrl step, so no step also swings the whole bank
        order = reversed(range(BANDS)) if step % 2 == 0 else range(BANDS)
        segments.extend((band, vctrl) for band in order)
    frequency, current, cpu = simulate(corner, folder, "sweep", segments)

    curves = []
    for band in range(BANDS):
        picked = [index for index, (held, _) in enumerate(segments) if held == band]
        curves.append(gain_figures(band, controls, frequency[picked], current[picked], cpu))
    return curves, cpu


def bands_at(corner, folder, name, vctrl, temp=None):
    """f of every band at one vctrl, in one run."""
    # fastest band first, so the ring starts where its period is shortest
    frequency, _, cpu = simulate(
        corner, folder, name, [(band, vctrl) for band in reversed(range(BANDS))], temp
    )
    return frequency[::-1], cpu


def choose_band(corner, folder, target_hz):
    """Band and vctrl that give target_hz, with the local gain there (Hz/V)."""
    folder = Path(folder)
    vmid = TAPS[1] * corner["vdd"]
    at_mid, cpu = bands_at(corner, folder, "bands_mid", vmid)
    band = int(np.argmin(np.abs(at_mid - target_hz)))
    curve = band_curve(corner, folder, band)
    cpu += curve["cpu_s"]

    frequency, controls = curve["f_hz"], curve["vctrl"]
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise measure.MeasureError(
            f"{target_hz / 1e9:.3f} GHz is outside band {band}, "
            f"{frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz"
        )
    shifted = curve["fit"].copy()
    shifted[-1] -= target_hz
    roots = np.roots(shifted)
    offset = curve["vmid"]
    inside = [
        root.real for root in roots
        if abs(root.imag) < 1e-9 and controls[0] <= root.real + offset <= controls[-1]
    ]
    if len(inside) != 1:
        raise measure.MeasureError(f"band {band} has {len(inside)} solutions for the target")
    vctrl = inside[0] + offset
    kvco = np.polyval(np.polyder(curve["fit"]), inside[0])
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "cpu_s": cpu, "curve": curve}


def main():
    corner = spice.corner()
    folder = spice.workdir("ring")
    cpu = 0.0

    curves, spent = all_curves(corner, folder)
    cpu += spent

    vmid = TAPS[1] * corner["vdd"]
    cold, spent = bands_at(corner, folder, "cold", vmid, COLD)
    cpu += spent
    hot, spent = bands_at(corner, folder, "hot", vmid, HOT)
    cpu += spent

    lows = [curve["f_hz"].min() for curve in curves]
    highs = [curve["f_hz"].max() for curve in curves]
    overlaps = [(highs[band] - lows[band + 1]) / lows[band + 1] * 100 for band in range(BANDS - 1)]

    print(f"f_low_ghz = {lows[0] / 1e9:.4f}")
    print(f"f_high_ghz = {highs[-1] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.3f}")
    for band, curve in enumerate(curves):
        print(f"f_min_b{band}_ghz = {lows[band] / 1e9:.4f}")
        print(f"f_max_b{band}_ghz = {highs[band] / 1e9:.4f}")
        print(f"kvco_b{band}_ghz_per_v = {curve['kvco'] / 1e9:.4f}")
        print(f"curvature_b{band}_pct = {curve['curvature_pct']:.3f}")
        print(f"drift_b{band}_pct = {(hot[band] - cold[band]) / cold[band] * 100:.3f}")
    print(f"cpu_s = {cpu:.1f}")

    with open(folder / "f_vctrl.csv", "w") as handle:
        handle.write("band,vctrl_v,f_ghz,i_ring_ua\n")
        for curve in curves:
            for vctrl, frequency, current in zip(curve["vctrl"], curve["f_hz"], curve["i_ring_a"]):
                handle.write(f"{curve['band']},{vctrl:.4f},{frequency / 1e9:.5f},{current * 1e6:.2f}\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rawfile.RawError, measure.MeasureError, ValueError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
