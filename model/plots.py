"""Datasheet plots from the run folders of the ring and loop benches.

    python3 -m model.plots [--ring DIR] [--loop DIR] [--full DIR] [--release DIR] [--out doc/plots]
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


def lock_transient(folder, target, full=None):
    folder = Path(folder)
    waves = rawfile.read(folder / "settling" / "settling.raw")
    response = np.genfromtxt(folder / "step_response_settling.csv", delimiter=",", names=True)

    # the run ends after the last reference edge, where the detector sees feedback alone
    shown = waves["time"] <= response["time_s"][-1] + 2e-9
    time = waves["time"][shown] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    upper.plot(time, waves["v(vctrl)"][shown] * 1e3, linewidth=0.6, label="vctrl, settling run")
    upper.plot(time, waves["v(vc1)"][shown] * 1e3, linewidth=0.9, label="vc1, settling run")
    upper.set_ylabel("mV")
    upper.legend(fontsize=7)
    upper.set_title("50 ps reference step at tt")
    lower.plot(
        response["time_s"] * 1e9, response["phase_error_s"] * 1e12,
        marker=".", linewidth=0.8, label="settling run",
    )
    model = folder / "step_response_model.csv"
    if model.is_file():
        # the model's response starts at the step, which the settling run takes at its tenth reference edge
        stepped = np.genfromtxt(model, delimiter=",", names=True)
        lower.plot(
            (stepped["time_s"] + response["time_s"][10]) * 1e9, stepped["phase_error_s"] * 1e12,
            marker=".", linewidth=0.8, label="model",
        )
        lower.legend(fontsize=7)
    if full is not None:
        whole = np.genfromtxt(Path(full) / "step_response_transistors.csv", delimiter=",", names=True)
        # both runs step at the tenth reference edge, so they are overlaid on that edge
        shift = response["time_s"][10] - whole["time_s"][10]
        lower.plot(
            (whole["time_s"] + shift) * 1e9, whole["phase_error_s"] * 1e12,
            marker=".", linewidth=0.8, label="whole loop on transistors",
        )
        lower.legend(fontsize=7)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error (ps)")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def release_transient(folder, target):
    folder = Path(folder)
    waves = rawfile.read(folder / "release" / "release.raw")
    response = np.genfromtxt(folder / "release_response_transistors.csv", delimiter=",", names=True)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    time = waves["time"] * 1e9
    upper.plot(time, waves["v(xdut.vctrl)"] * 1e3, linewidth=0.6, label="vctrl")
    upper.plot(time, waves["v(xdut.vc1)"] * 1e3, linewidth=0.9, label="vc1")
    upper.set_ylabel("mV")
    upper.legend(fontsize=7)
    upper.set_title("Release from the centre tap, tt (schematic)")
    lower.plot(response["time_s"] * 1e9, response["phase_error_s"] * 1e12, marker=".", linewidth=0.8)
    for level in (-30, 30):
        lower.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    lower.set_ylim(-200, 1000)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error (ps)")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", type=Path, default=RING)
    parser.add_argument("--loop", type=Path, default=LOOP)
    parser.add_argument("--full", type=Path, help="run folder of the loop_full bench")
    parser.add_argument("--release", type=Path, help="run folder of the loop_release bench")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    tuning_curves(arguments.ring, arguments.out / "tuning_curves_tt.png")
    lock_transient(arguments.loop, arguments.out / "lock_transient_tt.png", arguments.full)
    if arguments.release is not None:
        release_transient(arguments.release, arguments.out / "release_tt.png")


if __name__ == "__main__":
    main()
