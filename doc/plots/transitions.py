# Cell a's 0 to 3 and 3 to 0 PA edges from switching bench runs:
# python doc/plots/transitions.py OUT.png RUN...  (RUN: a run folder holding switching.dat and run.sp)
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise SystemExit(f"{path}: a row of {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            data[name].append(float(word))
    for needed in ("time", "clk", "vdrv", "pa_a", "a_w1", "a_w0"):
        if needed not in data:
            raise SystemExit(f"{path}: no column {needed}")
    return data


def value_at(times, values, t):
    for k in range(len(times) - 1):
        if times[k] <= t <= times[k + 1]:
            span = times[k + 1] - times[k]
            return values[k] if span == 0 else values[k] + (values[k + 1] - values[k]) * (t - times[k]) / span
    raise SystemExit(f"time {t} is outside the waveform")


def rising_edges(times, clock, drive):
    edges = []
    for k in range(len(times) - 1):
        low = clock[k] - drive[k] / 2
        high = clock[k + 1] - drive[k + 1] / 2
        if low < 0 <= high:
            edges.append(times[k] + (times[k + 1] - times[k]) * (-low) / (high - low))
    return edges


# the level each clock edge loads, from the word at the cell's pins 1 ns before it
def transitions(data):
    times = data["time"]
    edges = rising_edges(times, data["clk"], data["vdrv"])
    levels = []
    for edge in edges:
        drive = value_at(times, data["vdrv"], edge)
        bits = [value_at(times, data[name], edge - 1e-9) > drive / 2 for name in ("a_w1", "a_w0")]
        levels.append(2 * bits[0] + bits[1])
    found = {}
    for k in range(1, len(edges)):
        found.setdefault((levels[k - 1], levels[k]), edges[k])
    return found


def corner_name(run):
    text = (run / "run.sp").read_text()
    match = re.search(r"^\* run at (.*)$", text, re.M)
    if not match:
        raise SystemExit(f"{run}: no corner line in run.sp")
    return run.name + " (" + ", ".join(match.group(1).split(", ")[1:3]) + ")"


out = Path(sys.argv[1])
runs = [Path(arg) for arg in sys.argv[2:]]
if not runs:
    raise SystemExit("usage: python doc/plots/transitions.py OUT.png RUN...")

figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
for run in runs:
    data = columns(run / "switching.dat")
    edges = transitions(data)
    for axis, step in zip(axes, [(0, 3), (3, 0)]):
        if step not in edges:
            raise SystemExit(f"{run}: no {step[0]} to {step[1]} transition of cell a")
        edge = edges[step]
        shown = [(t - edge) * 1e9 for t in data["time"] if -0.3e-9 <= t - edge <= 1.7e-9]
        volts = [v for t, v in zip(data["time"], data["pa_a"]) if -0.3e-9 <= t - edge <= 1.7e-9]
        axis.plot(shown, volts, label=corner_name(run))

for axis, step in zip(axes, ["0 to 3", "3 to 0"]):
    axis.set_title(f"cell a, {step}", fontsize=9)
    axis.set_xlabel("time after the clock edge (ns)", fontsize=8)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
axes[0].set_ylabel("pa_a (V)", fontsize=8)
axes[1].legend(fontsize=7)
figure.tight_layout()
figure.savefig(out, dpi=110)
