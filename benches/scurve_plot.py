import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots"))
from plots import data_lines


def points(path):
    rows = []
    for number, words in data_lines(path):
        if len(words) != 4:
            raise SystemExit(f"{path}:{number}: expected 'offset early late transitions'")
        offset, early, late, transitions = (int(word) for word in words)
        if transitions <= 0 or early + late != transitions:
            raise SystemExit(f"{path}:{number}: early and late must add up to the transitions")
        rows.append((offset, (late - early) / transitions))
    return sorted(rows)


parser = argparse.ArgumentParser()
for name in ("corner", "lock", "out", "model", "model-h1-zero", "lane", "lane-fine"):
    parser.add_argument("--" + name, required=True)
args = parser.parse_args()

figure, axes = plt.subplots(figsize=(5, 3.2), dpi=120)
for path, style, label in (
    (args.model, "-", "model, h1 trained"),
    (args.model_h1_zero, ":", "model, h1 = 0"),
):
    x, y = zip(*points(path))
    axes.plot(x, y, style, color="tab:blue", label=label)
for path, marker, label in ((args.lane, "o", "transistors, coarse phases"), (args.lane_fine, "x", "transistors, fine sweep")):
    rows = points(path)
    if rows:
        x, y = zip(*rows)
        axes.plot(x, y, marker, color="tab:red", label=label)
if not points(args.lane_fine):
    raise SystemExit(f"{args.lane_fine}: no points")
axes.axhline(0, color="grey", linewidth=0.5)
axes.axvline(0, color="grey", linewidth=0.5)
axes.set_xlabel(f"data code - lock code ({args.lock}), 1 code = 0.977 ps")
axes.set_ylabel("(late - early) / transitions")
axes.set_title(f"Bang-bang detector S-curve, long channel, {args.corner}")
axes.set_xlim(-33, 33)
axes.set_ylim(-1.05, 1.05)
axes.legend(fontsize=7, loc="upper left")
figure.tight_layout()
figure.savefig(args.out)
