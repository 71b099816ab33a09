#!/usr/bin/env python3
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

STATES = ["RESET", "SIGNAL_DETECT", "ACQUIRE", "LOCKED", "FAIL_NOSIGNAL", "FAIL_NOLOCK"]
COLUMNS = ("time_us", "code_data", "code_h1", "state")


def read_trace(path):
    names = None
    rows = []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                names = words[1:]
                continue
            if names is None:
                raise SystemExit(f"{path}:{number}: data before the header line")
            if len(words) != len(names):
                raise SystemExit(f"{path}:{number}: expected {len(names)} columns")
            try:
                rows.append(dict(zip(names, (float(word) for word in words))))
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a number")
    missing = [name for name in COLUMNS if names is None or name not in names]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise SystemExit(f"{path}: fewer than two rows")
    return rows


parser = argparse.ArgumentParser()
parser.add_argument("trace")
parser.add_argument("out")
parser.add_argument("--title", default="Blind acquisition on the model")
parser.add_argument("--until-us", type=float, help="last time drawn")
args = parser.parse_args()

rows = read_trace(args.trace)
if args.until_us is not None:
    rows = [row for row in rows if row["time_us"] <= args.until_us]
    if len(rows) < 2:
        raise SystemExit(f"{args.trace}: fewer than two rows before {args.until_us} us")
time = [row["time_us"] for row in rows]

figure, (codes, h1, state) = plt.subplots(3, 1, sharex=True, figsize=(6, 4.5), dpi=110,
                                          gridspec_kw={"height_ratios": [2, 1.5, 1.2]})
codes.plot(time, [row["code_data"] for row in rows], ".", markersize=0.6, color="tab:blue")
codes.set_ylabel("data PI code")
codes.set_ylim(-4, 131)
codes.set_yticks([0, 32, 64, 96, 127])
h1.plot(time, [row["code_h1"] for row in rows], color="tab:red", linewidth=0.8)
h1.set_ylabel("h1 code")
state.step(time, [row["state"] for row in rows], where="post", color="black", linewidth=0.8)
state.set_yticks(range(len(STATES)))
state.set_yticklabels(STATES, fontsize=6)
state.set_ylim(-0.5, len(STATES) - 0.5)
state.set_xlabel("time after reset release (us)")
codes.set_title(args.title, fontsize=9)
for axes in (codes, h1, state):
    axes.grid(True, linewidth=0.3)
figure.tight_layout()
figure.savefig(args.out)
