#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "photorx" / "spec"
IMAGES = ROOT / "doc" / "img"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PWD_ROWS = {"pwd_5u": 5.0, "pwd_20u": 20.0, "pwd_50u": 50.0, "pwd_150u": 150.0, "pwd_500u": 500.0}


def microamperes(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def read_values(run):
    rows = {}
    with open(run / "values.csv") as file:
        for row in csv.DictReader(file):
            try:
                rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{run / 'values.csv'} has a garbled line: {row}") from None
    return rows


def transimpedance_curve(path):
    """(frequency in Hz, transimpedance in Ohm) from the ac_0u bench's wrdata file."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "zt"]:
        raise ValueError(f"{path} is not a transimpedance curve")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} has a line that is not numeric") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 2:
        raise ValueError(f"{path} holds too few points")
    return data[:, 0], data[:, 1]


def threshold_samples(values):
    """{(temp, vdd): [(sample, error in %)]} of the threshold row's mismatch runs."""
    points = {}
    for where, value in values.get("threshold", {}).items():
        match = re.fullmatch(r"tt temp=(\S+) vdd=(\S+) sample (\d+)", where)
        if not match:
            raise ValueError(f"the threshold row has a point {where!r} that is not a sample")
        points.setdefault((float(match[1]), float(match[2])), []).append((int(match[3]), value))
    if not points:
        raise ValueError("the run has no samples of the threshold row")
    return {point: sorted(samples) for point, samples in sorted(points.items())}


def transimpedance(run, values, images):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        frequency, zt = transimpedance_curve(run / "ac_0u" / corner / "ac_0u.dat")
        axes.semilogx(frequency / 1e6, zt / 1e3, color=f"C{index}", label=corner)
    axes.axhline(15, color="k", linestyle="--", linewidth=0.8)
    axes.axvline(40, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("transimpedance (kOhm)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(images / "transimpedance.png")


def threshold_error(run, values, images):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, ((temp, vdd), samples) in enumerate(threshold_samples(values).items()):
        axes.plot([sample for sample, _ in samples], [value for _, value in samples], "os^v"[index % 4],
                  color=f"C{index}", markersize=3, linestyle="none", label=f"{temp:g} C, {vdd:g} V")
    axes.axhline(15, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("threshold error after trim (%)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(images / "threshold_error.png")


def phase_margin(run, values, images):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        for supply, style in (("1.08", "o-"), ("1.32", "s--")):
            points = []
            for where, value in values["pm_tia_range"].items():
                words = dict(word.split("=") for word in where.split()[1:])
                if where.split()[0] == corner and words.get("vdd") == supply:
                    points.append((microamperes(words["iph"]), value))
            points.sort()
            axes.semilogx([max(current, 1.0) for current, _ in points], [value for _, value in points], style,
                          color=f"C{index}", markersize=3, label=f"{corner}, {supply} V")
    axes.axhline(50, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("DC photocurrent (uA, 0 drawn at 1)")
    axes.set_ylabel("loop phase margin (deg)")
    axes.legend(fontsize=5, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(images / "phase_margin.png")


def distortion(run, values, images):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        points = sorted((current, values[row][corner]) for row, current in PWD_ROWS.items()
                        if corner in values.get(row, {}))
        axes.semilogx([current for current, _ in points], [value for _, value in points], "o-",
                      color=f"C{index}", label=corner)
    axes.axhline(3, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("photocurrent (uA)")
    axes.set_ylabel("pulse-width distortion (ns)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(images / "pulse_width_distortion.png")


def prbs_record(run, values, images):
    path = run / "prbs_20u" / "tt" / "prbs.dat"
    names = path.open().readline().split()
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0] * 1e9
    stim = data[:, [i for i, name in enumerate(names) if "stim" in name][0]]
    dout = data[:, [i for i, name in enumerate(names) if "dout" in name][0]]
    window = (time > 1300) & (time < 1800)
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.plot(time[window], 20 * stim[window], label="photocurrent (uA)")
    axes.plot(time[window], 10 * dout[window] + 25, label="dout (V x 10, offset 25)")
    axes.set_xlabel("time (ns)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(images / "prbs_20u_tt.png")


PLOTS = {
    "phase_margin": ("phase margin against light", phase_margin),
    "distortion": ("pulse-width distortion against light", distortion),
    "prbs_record": ("PRBS7 record at 20 uA, tt", prbs_record),
    "transimpedance": ("transimpedance against frequency", transimpedance),
    "threshold_error": ("threshold error of the mismatch samples", threshold_error),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="a sign-off run's spec folder")
    parser.add_argument("--images", type=Path, default=IMAGES)
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    args = parser.parse_args()

    if not (args.run / "values.csv").is_file():
        print(f"plots: no sign-off run in {args.run}; run make test first", file=sys.stderr)
        return 1
    args.images.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(args.run)
        for name in args.only or PLOTS:
            words, draw = PLOTS[name]
            print(f"plots: {words}", flush=True)
            draw(args.run, values, args.images)
    except (OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
