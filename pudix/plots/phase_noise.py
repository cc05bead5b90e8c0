"""Phase noise of the locked loop by source, from the jitter estimate's spectra at the slow corner."""

import argparse
import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
PLOT = ROOT / "doc/plots/phase_noise_ss.png"

# Sources more than this far below the total at every offset are left off the plot
SHOWN_DB = 60


def find_table(path, corner="ss"):
    """The spectra table itself, or the one of the corner in a model bench run folder."""
    path = Path(path)
    if path.is_file():
        return path
    found = [table for table in sorted(path.rglob("phase_noise.csv")) if corner in table.parent.name.split("_")]
    if len(found) != 1:
        raise SystemExit(f"{path}: {len(found)} phase noise tables at {corner}, expected 1")
    return found[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "offset_hz" or rows[0][-1] != "total":
        raise SystemExit(f"{path} is not a phase noise table")
    names = rows[0]
    try:
        columns = [[float(row[index]) for row in rows[1:]] for index in range(len(names))]
    except (ValueError, IndexError):
        raise SystemExit(f"{path} has a row that is not numbers") from None
    if any(not math.isfinite(value) for column in columns for value in column):
        raise SystemExit(f"{path} holds a value that is not finite")
    return columns[0], dict(zip(names[1:], columns[1:]))


def draw(offsets, spectra, path, title):
    figure, axes = plt.subplots(figsize=(8.0, 6.0), dpi=100)
    total = spectra["total"]
    colours = plt.get_cmap("tab10")
    shown = [name for name in spectra if name != "total"
             and max(value - level for value, level in zip(spectra[name], total)) > -SHOWN_DB]
    # The total goes underneath, so that a source which makes up nearly all of it stays visible
    axes.semilogx(offsets, total, lw=4, color="0.75", label="total", zorder=1)
    for index, name in enumerate(shown):
        style = "-" if index < 10 else "--"
        axes.semilogx(offsets, spectra[name], style, lw=1.1, color=colours(index % 10), label=name, zorder=2)
    axes.set_ylim(max(total) - 70, max(total) + 5)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    # The edge-noise sources have long labels, so the legend goes under the axes in two columns
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2, fontsize=6, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="phase_noise.csv, or the model bench folder that holds it")
    parser.add_argument("output", type=Path, nargs="?", default=PLOT)
    parser.add_argument("--title", default="Locked phase noise at ss, 125 C, by source\n"
                                           "(model estimate from the ISF and .noise, reference noiseless)")
    arguments = parser.parse_args()
    offsets, spectra = read(find_table(arguments.run))
    draw(offsets, spectra, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
