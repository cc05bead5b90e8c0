"""Full ring table: every band at nine control voltages with long windows, for checking the block bench's reduced table."""

import json
import resource
from pathlib import Path

import numpy as np

from pudix import spice
from pudix.bench import ring

LEVELS = 9
WINDOW = 1.5e-9

# Longer settling than the ring bench, so each point is read well after its step
SETTLE = 1.5e-9
MAX_STEPS = [4e-12, 3e-12]

# Every band runs up through the levels. Run downwards, the steps onto the lower levels, where the
# V2I's NMOS half turns off, read about 0.1% high after 1.5 ns. The first segment of a band follows
# the operating point or the step down from the top. After 0.8 ns the first read 0.13 to 0.58% low,
# and 4 ns after the step down the ring is within about 0.015% (ff, band 0).
BAND_START = 4e-9


def segments(bands, levels):
    """(band, vctrl, window, settle) of each band up through the levels, one band after another."""
    levels = np.asarray(levels, dtype=float)
    if not len(bands) or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("a ring table needs bands and levels that rise")
    return [(band, float(level), WINDOW, BAND_START if index == 0 else SETTLE)
            for band in bands for index, level in enumerate(levels)]


def table(corner, bands):
    """Frequency of each band in bands at every level, in one transient."""
    ring.MAX_STEPS = MAX_STEPS
    levels = np.round(np.linspace(0.15, corner.vdd - 0.15, LEVELS), 4)
    name = f"ring_table_{bands[0]}_{bands[-1]}"
    timed, result = ring.transient(corner, name, segments(bands, levels))
    found = {}
    for segment in timed:
        found[segment[:2]] = ring.window_frequency(result["series"], segment)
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
