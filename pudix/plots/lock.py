"""Phase-step response of the transistor loop against the model, and its control voltage."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pudix import spice


def find_run(folder):
    found = sorted(Path(folder).rglob("step_errors.csv"))
    if not found:
        raise SystemExit(f"no step_errors.csv under {folder}: run the step bench first")
    if len(found) > 1:
        raise SystemExit(f"{folder} holds {len(found)} step bench points: name the tt point's folder")
    return found[0].parent


def read_errors(path):
    lines = Path(path).read_text().split("\n")
    if lines[0].split(",") != ["cycle", "time_s", "transistor_s", "model_s"]:
        raise SystemExit(f"{path} is not a step bench record")
    rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    return rows[:, 1], rows[:, 2], rows[:, 3]


def draw(run, output):
    time, transistor, model = read_errors(run / "step_errors.csv")
    table = spice.read_table(run / "step.txt", ["time", "v(xdut.vctrl)"])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100)
    upper.plot(time * 1e9, transistor * 1e12, ".-", markersize=3, label="transistors")
    upper.plot(time * 1e9, model * 1e12, "--", linewidth=1, label="model")
    upper.axhspan(-20, 20, color="tab:green", alpha=0.15, label="lock limit, +-20 ps")
    upper.set_ylabel("DIV - REF (ps)")
    upper.set_xlabel("time after the step (ns)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(table["time"] * 1e9, table["v(xdut.vctrl)"] * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("simulated time (ns)")
    lower.grid(alpha=0.3)
    figure.suptitle("100 ps phase step at tt, 250 MHz reference (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m pudix.plots.lock RUN_FOLDER OUTPUT.png")
    draw(find_run(sys.argv[1]), sys.argv[2])
