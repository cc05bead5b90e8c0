"""Supply tones on the ring bench's deck, against the pushing that the ring bench composes at the same point."""

import cmath
import json
import math
import resource

from pudix import pushing, spice
from pudix.bench import ring

# Both tones ride on every supply and level together, from the operating point. The gate filter's own
# transient lasts several microseconds, so the lock-in reads the last whole microsecond and takes out an
# offset and a slope beside the tones.
AMPLITUDES = (5e-3, 2e-3)
STOP = 2e-6
WINDOW = (1e-6, 2e-6)
SAVED = ["v(outp)", "v(outn)"]
TABLE = "supply_tone_table.txt"


def table_text(corner, push, readings, minutes):
    composed = [complex(*value) for value in push["tone_hz_v"]]
    folder = corner.folder.resolve()
    folder = folder.relative_to(spice.ROOT) if folder.is_relative_to(spice.ROOT) else folder
    lines = [f"Supply tones at {corner.name}, {corner.temp:g} C, band {push['band']}, vctrl {push['vctrl_v']:.4f} V, "
             f"ring at {push['frequency_hz'] / 1e9:.4f} GHz (schematic, run folder {folder})",
             f"Composed from the ring bench's runs: DC {push['dc_hz_v'] / 1e9:+.3f} MHz/mV, fast "
             f"{push['fast_hz_v'] / 1e9:+.3f} MHz/mV, pole {push['pole_hz'] / 1e3:.2f} kHz",
             f"Tone run: {STOP * 1e6:g} us from the operating point, lock-in over {WINDOW[0] * 1e6:g} to "
             f"{WINDOW[1] * 1e6:g} us, {minutes:.1f} CPU minutes in all",
             "",
             f"{'tone (MHz)':>10} {'amplitude (mV)':>14} {'tone |K| (MHz/mV)':>18} {'phase (deg)':>11} "
             f"{'composed |K|':>13} {'phase (deg)':>11} {'tone/composed':>13}"]
    for tone, amplitude, reading, expected in zip(ring.TONES, AMPLITUDES, readings, composed):
        lines.append(f"{tone / 1e6:10g} {amplitude * 1e3:14g} {abs(reading) / 1e9:18.4f} "
                     f"{math.degrees(cmath.phase(reading)):11.1f} {abs(expected) / 1e9:13.4f} "
                     f"{math.degrees(cmath.phase(expected)):11.1f} {abs(reading) / abs(expected):13.3f}")
    return "\n".join(lines) + "\n"


def main():
    corner = spice.corner_from_environment()
    _, push = ring.point(corner)
    if push is None:
        raise spice.SimulationError(f"the ring bench takes no pushing at {corner.vdd:g} V, off the corner's own "
                                    "supply, so the tones have no composed pushing to be held against")
    (corner.folder / "pushing.json").write_text(json.dumps(push, indent=1) + "\n")

    level = ring.tone_expression(corner.vdd, ring.TONES, AMPLITUDES)
    spice.progress(f"supply tones at {corner.name}: band {push['band']}, vctrl {push['vctrl_v']:.4f} V")
    table, _ = ring.push_run(corner, "supply_tone", push["band"], push["vctrl_v"],
                             {group: level for group in ring.GROUPS}, None, STOP, SAVED)
    readings = pushing.tone_pushing(table["series"], ring.TONES, AMPLITUDES, *WINDOW)
    minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    (corner.folder / TABLE).write_text(table_text(corner, push, readings, minutes))
    composed = [abs(complex(*value)) for value in push["tone_hz_v"]]
    spice.figures({
        "push_band": push["band"],
        "push_vctrl_v": push["vctrl_v"],
        "tone_1mhz_mhz_mv": abs(readings[0]) / 1e9,
        "composed_1mhz_mhz_mv": composed[0] / 1e9,
        "tone_10mhz_mhz_mv": abs(readings[1]) / 1e9,
        "composed_10mhz_mhz_mv": composed[1] / 1e9,
        "tone_1mhz_phase_deg": math.degrees(cmath.phase(readings[0])),
        "tone_10mhz_phase_deg": math.degrees(cmath.phase(readings[1])),
        "cpu_minutes": minutes,
    })


if __name__ == "__main__":
    spice.bench(main, "supply_tone")
