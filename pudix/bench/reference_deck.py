"""A fixed held run of the whole IP at tt, whose CPU time compares the speed of hosts."""

from pudix import spice
from pudix.bench import transistor

# The deck stays as it is when the benches' own step or codes move, so that its CPU time means the same
# on every commit that keeps the netlists.
SETTING = transistor.Setting(band=8, trim=4, vctrl=0.35, vc1=0.35)
STEP = 2.2e-12
STOP = 3e-9
REF_PERIOD = 4e-9
REF_FIRST = transistor.FIRST_DIV


def main():
    corner = spice.corner_from_environment()
    if corner.name != "tt":
        raise spice.SimulationError(f"the reference deck runs at tt, not at {corner.name}")
    table, _, minutes = transistor.run_whole(corner, SETTING, 0, STEP, STOP, REF_PERIOD, REF_FIRST, "reference")
    spice.figures({"reference_cpu_s": minutes * 60, "reference_points": table["time"].size,
                   "cpu_minutes": transistor.cpu_minutes()})


if __name__ == "__main__":
    spice.bench(main, "reference_deck")
