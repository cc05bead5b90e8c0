"""Full ring table: every band at nine control voltages with long windows, for checking the block bench's reduced table."""

import json
import resource
from pathlib import Path

import numpy as np

from pudix import measure, spice
from pudix.bench import ring

LEVELS = 9
WINDOW = 1.5e-9

# Longer settling than the ring bench, so each point is read well after its step
SETTLE = 1.5e-9
MAX_STEPS = [4e-12, 3e-12]


def table(corner, bands):
    """Frequency of each band in bands at every level, in one transient."""
    ring.SETTLE = SETTLE
    ring.MAX_STEPS = MAX_STEPS
    levels = np.round(np.linspace(0.15, corner.vdd - 0.15, LEVELS), 4)
    segments = []
    for index, band in enumerate(bands):
        order = levels if index % 2 == 0 else levels[::-1]
        segments += [(band, float(level), WINDOW) for level in order]
    name = f"ring_table_{bands[0]}_{bands[-1]}"
    timed, result = ring.transient(corner, name, segments)
    edges = result["edges"]
    found = {}
    for band, level, _, begin, end in timed:
        found[band, level] = measure.frequency(edges[(edges >= begin) & (edges <= end)])
    return levels, found


def main():
    corner = spice.corner_from_environment()
    found = {}
    for bands in (range(0, 8), range(8, 16)):
        levels, part = table(corner, list(bands))
        found.update(part)
    freq = [[found[band, float(level)] for level in levels] for band in range(16)]
    record = {
        "description": f"Ring frequencies of every band at {LEVELS} control voltages, {corner.name}, "
                       f"{corner.temp:g} C, schematic",
        "vctrl": levels.tolist(),
        "freq": freq,
        "generated_by": f"signoff sim signoff/pudix.toml ring_table --corner {corner.name} "
                        f"(pudix/bench/ring_table.py), run folder {corner.folder}",
    }
    (corner.folder / "ring_table.json").write_text(json.dumps(record, indent=1) + "\n")
    spice.figures({
        "band0_top_ghz": freq[0][-1] / 1e9,
        "band15_bottom_ghz": freq[15][0] / 1e9,
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "ring_table")
