#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "photorx" / "spec"
IMAGES = ROOT / "doc" / "img"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PWD_ROWS = {"pwd_5u": 5.0, "pwd_20u": 20.0, "pwd_50u": 50.0, "pwd_150u": 150.0, "pwd_500u": 500.0}


def microamperes(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def read_values():
    rows = {}
    with open(RUN / "values.csv") as file:
        for row in csv.DictReader(file):
            rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return rows


def phase_margin(values):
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
    figure.savefig(IMAGES / "phase_margin.png")


def distortion(values):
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
    figure.savefig(IMAGES / "pulse_width_distortion.png")


def prbs_record():
    path = RUN / "prbs_20u" / "tt" / "prbs.dat"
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
    figure.savefig(IMAGES / "prbs_20u_tt.png")


def main():
    if not (RUN / "values.csv").is_file():
        print(f"plots: no sign-off run in {RUN}; run make test first", file=sys.stderr)
        return 1
    IMAGES.mkdir(parents=True, exist_ok=True)
    values = read_values()
    print("plots: phase margin against light")
    phase_margin(values)
    print("plots: pulse-width distortion against light")
    distortion(values)
    print("plots: PRBS7 record at 20 uA, tt")
    prbs_record()
    return 0


if __name__ == "__main__":
    sys.exit(main())
