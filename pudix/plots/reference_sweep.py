"""Codes, lock voltage and loop figures over the reference range at each corner, from the reference sweep."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pudix import reference_sweep, wire_margins

ROOT = Path(__file__).resolve().parents[2]
PLOT = ROOT / "doc" / "plots" / "reference_sweep.png"
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}

# Panel, figure and its scale, and the specification row whose limits are shaded
PANELS = (
    ("Lock voltage (V)", "lock_voltage", 1, None),
    ("Lock time (us)", "lock_time_s", 1e6, "lock_time"),
    ("Bandwidth (MHz)", "bandwidth_hz", 1e-6, "bandwidth"),
    ("Phase margin (deg)", "phase_margin_deg", 1, "phase_margin"),
    ("Random jitter, estimate (ps rms)", "jitter_s", 1e12, "jitter"),
)


def shade(axes, limit):
    """Grey out what lies beyond a row's limits."""
    low, high = axes.get_ylim()
    if limit.low is not None:
        low = min(low, limit.low - 0.05 * abs(limit.low))
        axes.axhspan(low, limit.low, color="0.85", zorder=0)
    if limit.high is not None:
        high = max(high, limit.high * 1.05)
        axes.axhspan(limit.high, high, color="0.85", zorder=0)
    axes.set_ylim(low, high)


def draw(points, output, title):
    limits = {limit.name: limit for limit in wire_margins.limits()}
    points = sorted(points, key=lambda point: point.fref_hz)
    corners = [corner for corner in reference_sweep.CORNERS if any(point.corner == corner for point in points)]
    figure, grid = plt.subplots(2, 3, figsize=(9, 5.4), dpi=100, sharex=True)
    axes = grid.flatten()

    codes = axes[0]
    for corner in corners:
        own = [point for point in points if point.corner == corner]
        fref = [point.fref_hz / 1e6 for point in own]
        codes.plot(fref, [point.band for point in own], "o-", color=COLOURS[corner], markersize=3)
        codes.plot(fref, [point.trim for point in own], "s--", mfc="none", color=COLOURS[corner], markersize=3)
    codes.set_ylabel("Band (filled), trim (open)")

    for panel, (label, name, scale, row) in zip(axes[1:], PANELS):
        for corner in corners:
            own = [point for point in points if point.corner == corner]
            panel.plot([point.fref_hz / 1e6 for point in own], [getattr(point, name) * scale for point in own],
                       "o-", color=COLOURS[corner], label=corner, markersize=3)
        if row is not None:
            shade(panel, limits[row])
        panel.set_ylabel(label)

    for panel in axes:
        for reference in (reference_sweep.SPEC_LOW_MHZ, reference_sweep.SPEC_HIGH_MHZ):
            panel.axvline(reference, color="0.4", linestyle=":", linewidth=1)
        panel.grid(alpha=0.3)
        panel.tick_params(labelsize=8)
        panel.yaxis.label.set_size(8)
    for panel in grid[-1]:
        panel.set_xlabel("Reference (MHz)", fontsize=8)
    axes[1].legend(fontsize=8)
    save(figure, output, title)


def save(figure, output, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the sweep's output folder, or its reference_sweep.csv")
    parser.add_argument("output", type=Path, nargs="?", default=PLOT)
    parser.add_argument("--title", default="Cold starts over the reference range (model with the controller RTL, "
                                           "jitter an estimate)\nGrey: beyond the specification's limits "
                                           "(the jitter limit holds at ss), dotted: the specification's reference range")
    arguments = parser.parse_args()
    path = arguments.run / reference_sweep.TABLE if arguments.run.is_dir() else arguments.run
    draw(reference_sweep.read_csv(path), arguments.output, arguments.title)


if __name__ == "__main__":
    main()
