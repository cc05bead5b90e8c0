"""A loop calibrated at one end of the temperature range, moved to the other end while locked, then with its
supply drifted by 20 mV either way."""

from dataclasses import dataclass

from scenario import HEADROOM_V, Case, edges_text, expect_in_range, fired

from pudix import cosim, model
from pudix.blocks import Blocks

PROCESSES = ("ss", "tt", "ff")
ENDS = (125, -40)
REFERENCES_MHZ = (250, 275)
DRIFTS_MV = (20, -20)
LOCKED_US = 0.3
MOVE_US = 2.0
DRIFT_US = 1.0
HOLD_US = 1.0

# The block figures hold no DC supply pushing yet, so the drift takes the pushing target (1 MHz/mV at the
# lock voltage) as its bound, not a measured figure, in both directions. Block figures that hold a measured
# pushing are drifted by their own.
PUSHING_TARGET_HZ_PER_V = 1e9


@dataclass(frozen=True)
class Move:
    process: str
    first: int
    second: int
    reference_mhz: float
    drift_mv: float

    @property
    def name(self):
        return (f"{self.process} from {self.first} C to {self.second} C at {self.reference_mhz:g} MHz, "
                f"supply {self.drift_mv:+g} mV")

    @property
    def figure(self):
        return f"temperature_room_{self.process}_pct"


def pushing(blocks):
    return PUSHING_TARGET_HZ_PER_V if blocks.pushing_hz_per_v is None else blocks.pushing_hz_per_v


def drifted_vdd(vdd, drift_mv):
    """The supply that sets the top of the control range after the drift. The pump's headroom follows the
    supply down, while a supply that rises is given no extra room."""
    return vdd + min(drift_mv, 0.0) * 1e-3


def chosen_band(run):
    """The band that the controller calibrated, read when the move starts."""
    starts = [time for kind, time in run.record["fired"] if kind == "blend"]
    if not starts:
        raise cosim.CosimError(f"{run.name}: the move never started, so no band was chosen")
    return int(run.cycles["band"][run.times <= starts[0]][-1])


def room(run, end, drift_mv, vdd):
    """The band's room at the far end after the drift (%), with vctrl within the control range."""
    blocks = Blocks.from_json(end)
    return model.band_room(blocks, chosen_band(run), run.fref_hz, HEADROOM_V,
                           drifted_vdd(vdd, drift_mv) - HEADROOM_V, shift_hz=pushing(blocks) * drift_mv * 1e-3)


def check_move(runs, expect, vdd, drift_mv):
    run = runs[0]
    start, drift = fired(expect, run, "blend"), fired(expect, run, "supply")
    if start is None or drift is None:
        return
    vctrl = run.cycles["vctrl"]
    before, moved, after = vctrl[run.times <= start][-1], vctrl[run.times <= drift][-1], run.final("vctrl")
    expect("no lost", not run.first_status(cosim.STATUS_LOST, after=start),
           f"band {chosen_band(run)}, vctrl {before:.3f} V before the move, {moved:.3f} V after it, "
           f"{after:.3f} V after the drift")
    expect("lock held", len(run.lock_rises()) == 1 and run.lock_at(run.stop_s) == 1, edges_text(run))
    during = (run.times >= start) & (run.times < drift)
    expect_in_range(expect, "vctrl within the control range during the move", vctrl[during], vdd)
    expect_in_range(expect, "vctrl within the control range after the drift", vctrl[run.times >= drift],
                    drifted_vdd(vdd, drift_mv))
    expect("reached the drift's end", run.times[-1] >= drift + (DRIFT_US + HOLD_US) * 1e-6 - 0.1e-6, "")


def sweep(context, processes=PROCESSES, references=REFERENCES_MHZ, drifts=DRIFTS_MV):
    """Every move as (Move, Case), both ways between the ends."""
    found = []
    for process in processes:
        for first, second in (ENDS, ENDS[::-1]):
            start, end = context.measured_at(process, first), context.measured_at(process, second)
            far = Blocks.from_json(end)
            vdd = min(Blocks.from_json(start).vdd, far.vdd)
            for reference in references:
                for drift in drifts:
                    move = Move(process, first, second, reference, drift)
                    found.append((move, case(move, start, end, vdd, pushing(far))))
    return found


def case(move, start, end, vdd, push):
    actions = [cosim.action("blend", after_lock_us=LOCKED_US, path=str(end), duration_s=MOVE_US * 1e-6),
               cosim.action("supply", after_lock_us=LOCKED_US + MOVE_US, volts=move.drift_mv * 1e-3,
                            duration_s=DRIFT_US * 1e-6, pushing_hz_per_v=push)]
    plan = cosim.plan(move.name, start, move.reference_mhz * 1e6, stop_us=10.0,
                      stop_after_lock_us=LOCKED_US + MOVE_US + DRIFT_US + HOLD_US, actions=actions)
    return Case(move.name, [plan], lambda runs, expect: check_move(runs, expect, vdd, move.drift_mv),
                measure=lambda runs: {move.figure: room(runs[0], end, move.drift_mv, vdd).percent})


def cases(context):
    return [case for _, case in sweep(context)]
