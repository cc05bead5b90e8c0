"""Lock transient of the transistor loop: phase error at the detector and control voltage."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pudix import measure, spice


def find_table(folder):
    tables = sorted(Path(folder).rglob("loop.txt"))
    if not tables:
        raise SystemExit(f"no loop.txt under {folder}: run the loop bench first")
    return tables[0]


def draw(table_path, output):
    table = spice.read_table(table_path, ["time", "v(ref)", "v(div)", "v(xdut.vctrl)"])
    t = table["time"]
    level = max(table["v(ref)"]) / 2
    refs = measure.crossings(t, table["v(ref)"], level)
    divs = measure.crossings(t, table["v(div)"], level)
    refs = refs[refs < divs[-1]]
    errors = measure.pair_edges(refs, divs)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(refs * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhspan(-20, 20, color="tab:green", alpha=0.15, label="lock limit, +-20 ps")
    upper.set_ylabel("DIV - REF (ps)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(t * 1e9, table["v(xdut.vctrl)"] * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.suptitle("Transistor loop at tt, 250 MHz reference, 100 ps initial error (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m pudix.plots.lock RUN_FOLDER OUTPUT.png")
    draw(find_table(sys.argv[1]), sys.argv[2])
