#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

USAGE = "usage: plots.py LANE_RUN_DIR OUT_DIR (the folder of one lane bench run, with lane.txt and instants.txt)"
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
UI = 62.5e-12


def data_lines(path):
    with open(path) as text:
        for number, line in enumerate(text, 1):
            words = line.split()
            if words and not words[0].startswith("#"):
                yield number, words


def figures(path):
    values = {}
    with open(path) as text:
        for line in text:
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=":
                values[parts[0]] = float(parts[2])
    return values


def read_wave(path):
    with open(path) as text:
        names = text.readline().split()
        data = np.loadtxt(text)
    return {name: data[:, i] for i, name in enumerate(names)}


# CHANNEL LOSS
def channel_loss(out):
    fig, axis = plt.subplots(figsize=(5, 3.2))
    with tempfile.TemporaryDirectory() as run:
        with open(os.path.join(run, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\n")
        for name in ("short", "long", "stretch"):
            deck = os.path.join(run, f"{name}.sp")
            with open(deck, "w") as text:
                text.write(f"{name} channel insertion loss between matched 100 ohm ends\n"
                           f".include {ROOT}/channels/{name}.sp\n"
                           "Vp sp 0 dc 0 ac 0.5\nVn sn 0 dc 0 ac -0.5\n"
                           "Rsp sp inp 50\nRsn sn inn 50\nRlp outp 0 50\nRln outn 0 50\n"
                           "Ra1p ag1p 0 50\nRa1n ag1n 0 50\nRa2p ag2p 0 50\nRa2n ag2n 0 50\n"
                           f"X1 inp inn outp outn ag1p ag1n ag2p ag2n channel_{name}\n"
                           ".control\nac dec 40 1e8 3e10\nlet h = v(outp) - v(outn)\n"
                           "wrdata loss.txt mag(h)\n.endc\n.end\n")
            subprocess.run(["ngspice", "-b", deck], cwd=run, check=True, capture_output=True)
            data = np.loadtxt(os.path.join(run, "loss.txt"))
            axis.plot(data[:, 0] / 1e9, 20 * np.log10(2 * data[:, 1]), label=name)
    axis.axvline(8, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("Channel ladders between matched ends")
    axis.grid(alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(out, "channel_loss.png"), dpi=100)


# LANE EYE
def lane_eye(run, out):
    wave = read_wave(os.path.join(run, "lane.txt"))
    code = int(figures(os.path.join(run, "acquire.txt"))["code_data"])
    instants = figures_from_pairs(os.path.join(run, "instants.txt"))
    time = wave["time"]
    y = (wave["v(xlane.xfront.yp)"] - wave["v(xlane.xfront.yn)"]) * 1e3
    keep = time >= instants["from_ps"] * 1e-12
    period = 2 * UI
    fig, axis = plt.subplots(figsize=(5, 3.2))
    phase = np.mod(time[keep] - 50e-12, period) * 1e12
    order = np.argsort(phase)
    axis.plot(phase[order], y[keep][order], ",", color="tab:blue", alpha=0.4)
    for name in ("t_even_ps", "t_odd_ps"):
        axis.axvline(instants[name], color="tab:red", linewidth=0.8)
    for name in ("t_edge_even_ps", "t_edge_odd_ps"):
        axis.axvline(instants[name], color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time within one ck0 period (ps)")
    axis.set_ylabel("CTLE output (mV differential)")
    axis.set_title(f"Transistor lane at tt, long channel, code {code}")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "lane_eye_tt.png"), dpi=100)


def figures_from_pairs(path):
    with open(path) as text:
        return {parts[0]: float(parts[1]) for parts in (line.split() for line in text) if len(parts) == 2}


# TRAINING TRACE
def training(run, out):
    trace = np.loadtxt(os.path.join(run, "acquire_trace.txt"))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True)
    top.plot(trace[:, 0], trace[:, 1], linewidth=0.8)
    top.set_ylabel("data PI code")
    bottom.plot(trace[:, 0], trace[:, 2], linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("h1 code (LSB)")
    bottom.set_xlabel("time from reset release (us)")
    top.set_title("Blind acquisition from cold, model, long channel")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    bottom.set_xlim(0, 5)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "training_long.png"), dpi=100)


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    run, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    channel_loss(out)
    lane_eye(run, out)
    training(run, out)


if __name__ == "__main__":
    main()
