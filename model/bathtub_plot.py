#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots"))
from plots import data_lines, figures

TARGET_LOG = -12


def read_bathtub(path):
    tub = []
    dither = []
    for number, words in data_lines(path):
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number")
        if words[0] == "bathtub" and len(values) == 4:
            tub.append(values)
        elif words[0] == "dither" and len(values) == 2:
            dither.append(values)
        else:
            raise SystemExit(f"{path}:{number}: expected 'bathtub OFFSET NOMINAL PLUS MINUS' or 'dither CODES FRACTION'")
    if len(tub) < 3 or not dither:
        raise SystemExit(f"{path}: no bathtub or no dither histogram")
    if any(b[0] <= a[0] for a, b in zip(tub, tub[1:])):
        raise SystemExit(f"{path}: bathtub offsets must rise")
    if abs(sum(row[1] for row in dither) - 1) > 1e-3:
        raise SystemExit(f"{path}: dither fractions do not sum to one")
    return tub, dither


def read_figures(path):
    values = figures(path)
    for name in ("margin_ui", "margin_early_ui", "margin_late_ui", "margin_shift_mv", "margin_nominal_ui",
                 "bits_simulated", "noise_mv_rms", "rj_ui_rms"):
        if name not in values:
            raise SystemExit(f"{path}: no {name}")
    return values


parser = argparse.ArgumentParser()
parser.add_argument("--bathtub", required=True)
parser.add_argument("--figures", required=True)
parser.add_argument("--title", required=True)
parser.add_argument("--out", required=True)
args = parser.parse_args()
tub, dither = read_bathtub(args.bathtub)
printed = read_figures(args.figures)

# BATHTUB
figure, (axes, histogram) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=120, gridspec_kw={"width_ratios": [3, 1]})
offsets = [row[0] for row in tub]
for column, style, label in ((1, "-", "nominal"), (2, "--", "+15 mV"), (3, ":", "-15 mV")):
    axes.plot(offsets, [row[column] for row in tub], style, label=label)
axes.axhline(TARGET_LOG, color="grey", linewidth=0.8)
axes.axvline(-printed["margin_early_ui"], color="tab:red", linewidth=0.8)
axes.axvline(printed["margin_late_ui"], color="tab:red", linewidth=0.8)
axes.set_xlim(-0.5, 0.5)
axes.set_ylim(-40, 0)
axes.set_xlabel("offset from the mean phase (UI)")
axes.set_ylabel("log10 error rate (estimate)")
axes.set_title(args.title, fontsize=9)
axes.text(0, -36, f"margin {printed['margin_ui']:.3f} UI at {printed['margin_shift_mv']:+.0f} mV\n"
          f"nominal {printed['margin_nominal_ui']:.3f} UI",
          ha="center", fontsize=7, bbox={"facecolor": "white", "edgecolor": "none"})
axes.grid(alpha=0.3)
axes.legend(fontsize=7, loc="upper center")

# DITHER
histogram.bar([row[0] for row in dither], [row[1] for row in dither], width=0.125, color="tab:blue")
histogram.set_xlabel("data instant (codes)")
histogram.set_ylabel("fraction")
histogram.set_title("dither", fontsize=9)
figure.text(0.01, 0.01, f"model, {printed['bits_simulated']:.0f} bits, noise {printed['noise_mv_rms']:.3g} mV rms, "
            f"RJ {printed['rj_ui_rms']:.3g} UI rms", fontsize=6)
figure.tight_layout(rect=(0, 0.03, 1, 1))
figure.savefig(args.out)
