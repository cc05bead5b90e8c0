"""Control voltage, band, lock and lost around a reference step, with and without auto-recover."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pudix import recovery
from pudix.plots.reference_sweep import save

ROOT = Path(__file__).resolve().parents[2]
PLOT = ROOT / "doc" / "plots" / "recovery.png"


def draw(traces, output, title):
    figure, grid = plt.subplots(3, len(traces), figsize=(4.2 * len(traces), 5.4), dpi=80, sharex=True,
                                squeeze=False)
    for column, (label, trace) in enumerate(traces.items()):
        voltage, band, flags = grid[:, column]
        time = trace["t_us"]
        voltage.plot(time, trace["vctrl"], lw=1)
        voltage.set_title(label, fontsize=9)
        band.step(time, trace["band"], where="post", lw=1, label="band")
        band.step(time, trace["trim"], where="post", lw=1, ls="--", label="trim")
        flags.step(time, trace["lock"] + 1.5, where="post", lw=1, label="lock")
        flags.step(time, trace["lost"], where="post", lw=1, color="tab:red", label="lost (STATUS)")
        flags.set_yticks([0, 1, 1.5, 2.5], ["0", "1", "0", "1"])
        for axes in grid[:, column]:
            axes.axvline(0, color="0.5", lw=0.8, ls=":")
            axes.grid(alpha=0.3)
            axes.tick_params(labelsize=8)
        flags.set_xlabel("Time from the reference step (us)", fontsize=8)
    grid[0, 0].set_ylabel("vctrl (V)", fontsize=8)
    grid[1, 0].set_ylabel("Code", fontsize=8)
    grid[2, 0].set_ylabel("Lost, lock", fontsize=8)
    grid[1, 0].legend(fontsize=7)
    grid[2, 0].legend(fontsize=7, loc="center left")
    save(figure, output, title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the recovery study's output folder")
    parser.add_argument("output", type=Path, nargs="?", default=PLOT)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    traces = {}
    for case, label in recovery.CASES.items():
        path = arguments.run / recovery.TRACE.format(corner=arguments.corner, case=case)
        traces[label] = recovery.read_trace(path)
    step = recovery.STEPS_HZ[arguments.corner]
    title = (f"Reference step from {recovery.START_HZ / 1e6:g} to {step / 1e6:g} MHz at {arguments.corner} "
             "(model with the controller RTL)")
    draw(traces, arguments.output, title)


if __name__ == "__main__":
    main()
