"""Tuning lines of the 16 oscillator bands at tt, 25 C, from the ring bench's band table."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "build/signoff/pudix-nominal.sim.ring/spec/ring/tt_temp_25.0_vdd_0.7/tuning.csv"
PLOT = ROOT / "doc/plots/tuning_tt.png"


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 16:
        raise SystemExit(f"{path}: {len(rows)} bands, expected 16")
    return rows


def draw(rows, path):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.axhspan(4.0, 4.4, color="tab:green", alpha=0.15, lw=0, label="4.0 to 4.4 GHz")
    colours = plt.get_cmap("viridis")
    for row in rows:
        band = int(row["band"])
        vctrl = [float(row["vctrl_low_v"]), float(row["vctrl_high_v"])]
        frequency = [float(row["f_low_hz"]) / 1e9, float(row["f_high_hz"]) / 1e9]
        axes.plot(vctrl, frequency, "o-", ms=2.5, lw=1.2, color=colours(band / 15))
        axes.annotate(str(band), (vctrl[1], frequency[1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Oscillator bands at tt, 25 C (schematic)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", type=Path, default=TABLE)
    parser.add_argument("--output", type=Path, default=PLOT)
    arguments = parser.parse_args()
    draw(read(arguments.table), arguments.output)


if __name__ == "__main__":
    main()
