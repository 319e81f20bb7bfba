"""Datasheet plots from the run folders of the ring and loop benches.

    python3 -m model.plots [--ring DIR] [--loop DIR] [--out doc/plots]
"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import rawfile  # noqa: E402

RING = Path("build/signoff/sislok.sim.ring/spec/ring/tt_temp_25/ring")
LOOP = Path("build/signoff/sislok.sim.loop/spec/loop/tt/loop")


def tuning_curves(folder, target):
    path = Path(folder) / "f_vctrl.csv"
    bands = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append(
                (float(row["vctrl_v"]), float(row["f_ghz"]))
            )
    if not bands:
        raise ValueError(f"{path} holds no curve")

    figure, axes = plt.subplots(figsize=(5, 3.6))
    for band, points in sorted(bands.items()):
        vctrl, frequency = np.array(sorted(points)).T
        axes.plot(vctrl, frequency, marker="o", markersize=3, label=f"band {band}")
    for edge in (2.5, 4.0):
        axes.axhline(edge, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, tt 25 °C (schematic)")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def lock_transient(folder, target):
    folder = Path(folder)
    waves = rawfile.read(folder / "settling.raw")
    response = np.genfromtxt(folder / "step_response_settling.csv", delimiter=",", names=True)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    upper.plot(waves["time"] * 1e9, waves["v(vctrl)"] * 1e3, linewidth=0.6, label="vctrl")
    upper.plot(waves["time"] * 1e9, waves["v(vc1)"] * 1e3, linewidth=0.9, label="vc1")
    upper.set_ylabel("mV")
    upper.legend(fontsize=7)
    upper.set_title("50 ps reference step at tt (settling run)")
    lower.plot(response["time_s"] * 1e9, response["phase_error_s"] * 1e12, marker=".", linewidth=0.8)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error (ps)")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", type=Path, default=RING)
    parser.add_argument("--loop", type=Path, default=LOOP)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    tuning_curves(arguments.ring, arguments.out / "tuning_curves_tt.png")
    lock_transient(arguments.loop, arguments.out / "lock_transient_tt.png")


if __name__ == "__main__":
    main()
