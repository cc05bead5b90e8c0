"""The controller RTL in Icarus under cocotb, with the loop model as its analog blocks."""

import json
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pudix.spice import ROOT, SimulationError

TESTBENCH = "pudix.cosim_tb"
PLANS = "cosim_plans.json"
RESULTS = "cosim_results"
TIMESCALE = ("1ps", "1fs")
FEMTOSECOND = 1e-15

# cocotb otherwise sends every import through pytest's assertion rewriting, which compiles numpy and
# scipy from source in each run (about 7 s). One BLAS thread keeps the CPU count honest.
SIMULATOR_ENVIRONMENT = {"COCOTB_REWRITE_ASSERTION_FILES": "", "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

RESET_CYCLES = 4
SETTLED_S = 20e-12
WINDOW_CYCLES = 32

# A forced gain count edits FB4 from this REF cycle of the vhi force on, one edge a cycle, which lies inside
# the count window at every settle time (the window opens at most 18 cycles in and lasts 128 by default)
VHI = 2
COUNT_EDIT_CYCLE = 64
COUNT_OFFSET_MAX = 8

# Registers and STATUS fields
STATUS_ADDRESS = 3
GAIN_ADDRESS = 5
STATUS_LOCK = 0
STATUS_LOST = 1
STATUS_CAL_FAIL = 2
STATUS_TIMEOUT = 3


class CosimError(SimulationError):
    """A co-simulation that failed, stopped short or left a result that can't be read."""


def femtoseconds(time):
    """A time in seconds as a whole number of femtoseconds."""
    if not isinstance(time, (int, float, np.floating, np.integer)) or not math.isfinite(time):
        raise CosimError(f"time {time!r} is not a finite number")
    return int(round(float(time) / FEMTOSECOND))


# Reference

class Reference:
    """REF rising edges on the grid of one frequency, with stretches where the reference stops."""

    def __init__(self, fref_hz, origin=0.0):
        if not isinstance(fref_hz, (int, float)) or not fref_hz > 0 or not math.isfinite(fref_hz):
            raise CosimError(f"reference frequency {fref_hz!r} is not a positive number")
        self.period = 1.0 / fref_hz
        self.origin = origin
        self.index = 0
        self.gaps = []

    def stop(self, start, duration):
        """No rising edge in [start, start + duration)."""
        if not duration > 0:
            raise CosimError(f"reference stop of {duration!r} s is not positive")
        self.gaps.append((start, start + duration))

    def peek(self):
        """The next rising edge, as (grid index, time), without taking it."""
        index = self.index
        while True:
            time = self.origin + index * self.period
            gap = next((gap for gap in self.gaps if gap[0] <= time < gap[1]), None)
            if gap is None:
                return index, time
            index = max(index + 1, math.ceil((gap[1] - self.origin) / self.period))

    def take(self):
        index, time = self.peek()
        self.index = index + 1
        return time

    def retune(self, time, fref_hz):
        """A new frequency from the edge just taken at time, so the next edge follows it by the new period."""
        if not isinstance(fref_hz, (int, float)) or not fref_hz > 0 or not math.isfinite(fref_hz):
            raise CosimError(f"reference frequency {fref_hz!r} is not a positive number")
        self.period = 1.0 / fref_hz
        self.origin = time - (self.index - 1) * self.period


# Supply drift

@dataclass(frozen=True)
class Drift:
    """A ring frequency shift that ramps linearly from begin_hz to end_hz over duration_s from start_s."""
    start_s: float
    duration_s: float
    begin_hz: float
    end_hz: float

    def shift(self, time):
        """The shift at a time, and whether the ramp has ended."""
        fraction = min(max((time - self.start_s) / self.duration_s, 0.0), 1.0)
        return self.begin_hz + fraction * (self.end_hz - self.begin_hz), fraction >= 1.0


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise CosimError(f"{name} {value!r} is not a finite number")
    return float(value)


def supply_drift(action, blocks, start_s, shift_hz=0.0):
    """The ring's shift for a supply action that moves the supply by volts over duration_s, from the shift
    it has now. The pushing (Hz/V) is the action's pushing_hz_per_v, or the block figures' own without one."""
    volts = _finite("supply drift", action.get("volts"))
    duration = _finite("supply drift time", action.get("duration_s"))
    if not duration > 0:
        raise CosimError(f"supply drift time {duration!r} s is not positive")
    pushing = action.get("pushing_hz_per_v")
    if pushing is None:
        pushing = blocks.pushing_hz_per_v
    if pushing is None:
        raise CosimError("a supply drift needs a pushing figure, and neither the action nor the block figures hold one")
    pushing = _finite("pushing", pushing)
    return Drift(float(start_s), duration, float(shift_hz), float(shift_hz) + pushing * volts)


# FB4 pin events

def schedule(t0, t1, events):
    """Pin events of one reference cycle as (femtosecond, pin, level), in time order.

    An event that rounds onto the REF edge t0 is moved one femtosecond later, because the controller
    outputs of that edge are read first and the simulator can't be written then. One that rounds onto
    the next REF edge is moved one femtosecond earlier, so it stays in its own cycle.
    """
    start, stop = femtoseconds(t0), femtoseconds(t1)
    if stop <= start:
        raise CosimError(f"reference cycle from {t0!r} to {t1!r} s is empty")
    timed = []
    for event in events:
        try:
            time, pin, level = event
        except (TypeError, ValueError):
            raise CosimError(f"pin event {event!r} is not (time, pin, level)") from None
        if level not in (0, 1) or isinstance(level, bool):
            raise CosimError(f"pin event {event!r} has a level that is not 0 or 1")
        moment = femtoseconds(time)
        if not t0 <= time < t1:
            raise CosimError(f"pin event at {time!r} s lies outside the cycle {t0!r} to {t1!r} s")
        timed.append((min(max(moment, start + 1), stop - 1), pin, int(level)))
    return sorted(timed, key=lambda event: event[0])


def toggles(pairs):
    """Model FB4 toggles checked as a sorted list of (time, level)."""
    checked = []
    for pair in pairs:
        try:
            time, level = pair
        except (TypeError, ValueError):
            raise CosimError(f"FB4 toggle {pair!r} is not (time, level)") from None
        if not isinstance(time, (int, float, np.floating, np.integer)) or not math.isfinite(time):
            raise CosimError(f"FB4 toggle {pair!r} has no finite time")
        if int(level) not in (0, 1) or int(level) != level:
            raise CosimError(f"FB4 toggle {pair!r} has a level that is not 0 or 1")
        if checked and time < checked[-1][0]:
            raise CosimError("FB4 toggles are not in time order")
        checked.append((float(time), int(level)))
    return checked


class Straddle:
    """Moves the FB4 rising edge nearest each REF edge to just before or just after it.

    The side changes every window, so the windows that the controller counts read one short and
    one long in turn (127 and 129 at a target of 128) while the loop itself stays in lock.
    """

    def __init__(self, first_index, window=WINDOW_CYCLES, offset=2e-12, reach=60e-12):
        self.first_index = first_index
        self.window = window
        self.offset = offset
        self.reach = reach
        self.carried = []
        self.drop_next = False

    def before(self, index):
        return ((index - self.first_index) // self.window) % 2 == 0

    def shape(self, index, t0, t1, pairs):
        """The toggles to drive in [t0, t1), for the cycle whose REF edge t0 has grid index."""
        pairs = sorted(self.carried + list(pairs))
        self.carried = []

        # Edge at t0 already placed before it
        if self.drop_next:
            self.drop_next = False
            early = [k for k, (time, level) in enumerate(pairs) if level == 1 and t0 <= time < t0 + self.reach]
            if early:
                del pairs[early[0]]

        # Edge at t1
        late = [k for k, (time, level) in enumerate(pairs) if level == 1 and t1 - self.reach <= time < t1]
        if self.before(index + 1):
            if late:
                pairs[late[-1]] = (t1 - self.offset, 1)
            elif not pairs or pairs[-1][1] == 0:
                pairs.append((t1 - self.offset, 1))
                self.drop_next = True
        elif late:
            del pairs[late[-1]]
            self.carried = [(t1 + self.offset, 1)]
        return sorted(pairs)


def edit_count(pairs, sign):
    """One REF cycle's FB4 toggles with one rising edge more (sign +1) or fewer (sign -1).

    The first high stretch that starts and ends inside the cycle is split into two pulses to add an edge,
    or dropped to take one away, so the levels keep alternating.
    """
    if isinstance(sign, bool) or not isinstance(sign, int) or sign not in (1, -1):
        raise CosimError(f"count edit {sign!r} is not +1 or -1")
    pairs = sorted(pairs)
    for index in range(len(pairs) - 1):
        (rise, high), (fall, low) = pairs[index], pairs[index + 1]
        if high == 1 and low == 0 and fall > rise:
            if sign < 0:
                return pairs[:index] + pairs[index + 2:]
            third = (fall - rise) / 3
            return pairs[:index + 1] + [(rise + third, 0), (rise + 2 * third, 1)] + pairs[index + 1:]
    raise CosimError("no whole FB4 high stretch in the cycle to edit the count with")


def count_offset(value):
    """A forced gain count offset checked as a whole number of counts."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or abs(value) > COUNT_OFFSET_MAX:
        raise CosimError(f"count offset {value!r} is not a whole number from {-COUNT_OFFSET_MAX} to "
                         f"{COUNT_OFFSET_MAX}")
    return int(value)


# Traces

def phase_errors(ref_times, div_times):
    """t_div - t_ref at every REF edge with the nearest DIV edge, or NaN with no DIV edge within a period."""
    ref_times = np.asarray(ref_times, dtype=float)
    div_times = np.asarray(div_times, dtype=float)
    errors = np.full(ref_times.shape, np.nan)
    if ref_times.size < 2 or div_times.size == 0:
        return errors
    period = np.median(np.diff(ref_times))
    after = np.clip(np.searchsorted(div_times, ref_times), 0, div_times.size - 1)
    before = np.clip(after - 1, 0, div_times.size - 1)
    nearest = np.where(np.abs(div_times[before] - ref_times) < np.abs(div_times[after] - ref_times),
                       div_times[before], div_times[after])
    error = nearest - ref_times
    near = np.abs(error) < period
    errors[near] = error[near]
    return errors


def settled_time(ref_times, errors, closed, limit=SETTLED_S):
    """The first REF edge from which the loop is closed and every phase error stays within limit."""
    good = np.asarray(closed, dtype=bool) & (np.abs(np.nan_to_num(np.asarray(errors), nan=np.inf)) <= limit)
    if good.size == 0 or not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    return float(ref_times[first])


def slip_range(ref_times, div_times, mask):
    """Largest spread of (DIV edges - REF edges) over runs of REF cycles where mask holds.

    DIV and REF edges alternate in a true lock, so the spread never exceeds one there.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    div_times = np.asarray(div_times, dtype=float)
    mask = np.asarray(mask, dtype=bool)
    worst = 0
    start = None
    for index in range(mask.size + 1):
        inside = index < mask.size and mask[index]
        if inside and start is None:
            start = index
        if not inside and start is not None:
            stretch = ref_times[start:index]
            if stretch.size > 1:
                divs = np.searchsorted(div_times, stretch) - np.searchsorted(div_times, stretch[0])
                difference = divs - np.arange(stretch.size)
                worst = max(worst, int(difference.max() - difference.min()))
            start = None
    return worst


# Runs

class Run:
    """One finished plan: the per-cycle trace, lock edges, APB transfers and status polls."""

    COLUMNS = ("t", "band", "trim", "cp_en", "force", "vsel", "pon", "lock", "vctrl", "vc1", "freq")
    OPTIONAL_COLUMNS = ("irq",)

    def __init__(self, record):
        if not isinstance(record, dict):
            raise CosimError("a result is not a record")
        self.record = record
        self.name = record.get("name", "?")
        if record.get("error"):
            raise CosimError(f"{self.name}: {record['error']}")
        try:
            cycles = record["cycles"]
            self.cycles = {name: np.asarray(cycles[name], dtype=float) for name in self.COLUMNS}
            self.cycles.update({name: np.asarray(cycles[name], dtype=float) for name in self.OPTIONAL_COLUMNS
                                if name in cycles})
            self.div_edges = np.asarray(record["div_edges"], dtype=float)
            self.lock_edges = [(float(time), int(level)) for time, level in record["lock_edges"]]
            self.transfers = list(record["apb"])
            self.polls = [(float(time), int(word)) for time, word in record["status"]]
            self.fref_hz = float(record["fref_hz"])
            self.stop_s = float(record["stop_s"])
        except (KeyError, TypeError, ValueError) as error:
            raise CosimError(f"{self.name}: result can't be read ({error})") from None
        sizes = {column.size for column in self.cycles.values()}
        if len(sizes) != 1 or self.cycles["t"].size < 2:
            raise CosimError(f"{self.name}: result holds no usable cycle trace")
        for transfer in self.transfers:
            if not {"tag", "write", "addr", "data", "slverr", "t", "done"} <= set(transfer):
                raise CosimError(f"{self.name}: APB transfer {transfer!r} can't be read")

    @property
    def times(self):
        return self.cycles["t"]

    @property
    def closed(self):
        return (self.cycles["cp_en"] == 1) & (self.cycles["force"] == 0)

    def phase_errors(self):
        return phase_errors(self.times, self.div_edges)

    def irq(self):
        """irq at every REF edge, read just after the edge like the other outputs."""
        if "irq" not in self.cycles:
            raise CosimError(f"{self.name}: the run recorded no irq")
        return self.cycles["irq"]

    def irq_edges(self):
        """(time, level) at every REF edge where irq differs from the edge before, from 0 after reset."""
        levels = self.irq()
        before = np.concatenate(([0.0], levels[:-1]))
        return [(float(self.times[index]), int(levels[index])) for index in np.flatnonzero(levels != before)]

    def lock_at(self, time):
        level = 0
        for edge, value in self.lock_edges:
            if edge > time:
                break
            level = value
        return level

    def lock_rises(self):
        return [time for time, level in self.lock_edges if level == 1]

    def lock_falls(self):
        return [time for time, level in self.lock_edges if level == 0]

    def lock_asserted(self):
        """When lock last rose, if it is still high at the end."""
        if not self.lock_edges or self.lock_edges[-1][1] != 1:
            return None
        return self.lock_edges[-1][0]

    def settled(self):
        return settled_time(self.times, self.phase_errors(), self.closed)

    def false_lock(self):
        """Lock asserted while DIV runs at another frequency than REF."""
        return slip_range(self.times, self.div_edges, self.cycles["lock"] == 1) > 1

    def status_bit(self, bit):
        """Times of STATUS polls and transfers that read the bit set."""
        return [time for time, word in self.polls if word >> bit & 1]

    def first_status(self, bit, after=-math.inf):
        times = [time for time in self.status_bit(bit) if time >= after]
        return min(times) if times else None

    def last_status(self):
        if not self.polls:
            raise CosimError(f"{self.name}: no STATUS read was made")
        return self.polls[-1][1]

    def transfer(self, tag):
        found = [transfer for transfer in self.transfers if transfer["tag"] == tag]
        if len(found) != 1:
            raise CosimError(f"{self.name}: {len(found)} APB transfers tagged {tag!r}")
        return found[0]

    def final(self, column, cycles=WINDOW_CYCLES):
        return float(np.mean(self.cycles[column][-cycles:]))


@dataclass(frozen=True)
class ColdStart:
    band: int
    trim: int
    cal_fail: bool
    timeout: bool
    lock_asserted_s: float | None
    settled_s: float | None
    lock_time_s: float | None
    lock_voltage: float
    vc1: float
    times: np.ndarray
    phase_error: np.ndarray
    status: int
    false_lock: bool


def cold_start_result(run):
    status = run.last_status()
    asserted = run.lock_asserted()
    settled = run.settled()
    lock_time = None if asserted is None or settled is None else max(asserted, settled)
    return ColdStart(
        band=int(run.cycles["band"][-1]), trim=int(run.cycles["trim"][-1]),
        cal_fail=bool(status >> STATUS_CAL_FAIL & 1), timeout=bool(status >> STATUS_TIMEOUT & 1),
        lock_asserted_s=asserted, settled_s=settled, lock_time_s=lock_time,
        lock_voltage=run.final("vctrl"), vc1=run.final("vc1"),
        times=run.times, phase_error=run.phase_errors(), status=status, false_lock=run.false_lock(),
    )


# Plans

def plan(name, blocks, fref_hz, stop_us=6.0, div_phase=None, actions=(), transfers=(), poll_cycles=8,
         fb4_held=False, stop_after_lock_us=None, fb4_delay_s=0.0, vhi_count_offset=0):
    """One run of the controller from reset, to stop_us after release or stop_after_lock_us after the
    first lock, whichever comes first. Blocks is a path to a Blocks JSON file. fb4_delay_s (0 to two
    reference periods) delays the FB4 pin behind the model's divider from reset on. vhi_count_offset adds
    FB4 rising edges to every vhi gain window (or takes them away when negative), so that its count reads
    that much high or low."""
    if not 0 <= fb4_delay_s <= 2 / fref_hz:
        raise CosimError(f"FB4 delay {fb4_delay_s!r} s is not within two reference periods")
    return {
        "name": name, "blocks": str(blocks), "fref_hz": float(fref_hz), "stop_s": stop_us * 1e-6,
        "stop_after_lock_s": None if stop_after_lock_us is None else stop_after_lock_us * 1e-6,
        "div_phase": div_phase, "actions": list(actions), "apb": list(transfers),
        "poll_cycles": poll_cycles, "fb4_held": fb4_held, "fb4_delay_s": float(fb4_delay_s),
        "vhi_count_offset": count_offset(vhi_count_offset),
    }


def action(kind, at_us=None, after_lock_us=None, on_status_bit=None, **values):
    """A change to the run at a time from release, at a time from the first lock, or at the first REF
    edge after a STATUS read shows a bit set."""
    if [at_us, after_lock_us, on_status_bit].count(None) != 2:
        raise CosimError(f"action {kind} needs exactly one of at_us, after_lock_us and on_status_bit")
    if at_us is not None:
        when = {"at_s": at_us * 1e-6}
    elif after_lock_us is not None:
        when = {"after_lock_s": after_lock_us * 1e-6}
    else:
        when = {"on_status_bit": int(on_status_bit)}
    return {"kind": kind, **when, **values}


def transfer(tag, address, data=None, at_us=None, after_lock_us=None):
    """An APB read (data None) or write, started no earlier than its time."""
    record = {"tag": tag, "addr": int(address), "data": data, "write": data is not None}
    if at_us is not None:
        record["at_s"] = at_us * 1e-6
    if after_lock_us is not None:
        record["after_lock_s"] = after_lock_us * 1e-6
    return record


# Runner

def _sources(sources, top):
    if sources is None:
        from pudix import rtl

        sources, top = rtl.SOURCES, rtl.TOP
    sources = [Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise CosimError(f"RTL sources missing: {', '.join(missing)}")
    return sources, top


def run_plans(plans, folder, sources=None, top=None, keep_errors=False):
    """Run the plans one after another in one Icarus session in folder. Returns one Run each, or with
    keep_errors a CosimError in place of each plan that could not run or be read."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / RESULTS
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir()
    (folder / PLANS).write_text(json.dumps(list(plans), indent=1) + "\n")

    # The runner hands the simulator this process's sys.path as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))

    sources, top = _sources(sources, top)
    runner = get_runner("icarus")
    log = folder / "cosim.log"
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=folder / "sim_build", timescale=TIMESCALE,
                     always=True, log_file=folder / "build.log")
        runner.test(test_module=TESTBENCH, hdl_toplevel=top, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(folder / "results.xml"), log_file=log, extra_env=SIMULATOR_ENVIRONMENT)
    except (RuntimeError, SystemExit, OSError) as error:
        raise CosimError(f"Icarus under cocotb failed in {folder}: {error}") from None

    runs = []
    for index, record in enumerate(plans):
        try:
            runs.append(read_result(results / f"{index:03d}.json", record["name"], log))
        except CosimError as error:
            if not keep_errors:
                raise
            runs.append(error)
    return runs


def read_result(path, name, log):
    try:
        return Run(json.loads(Path(path).read_text()))
    except FileNotFoundError:
        raise CosimError(f"{name}: no result was written (see {log})") from None
    except json.JSONDecodeError as error:
        raise CosimError(f"{name}: result is not JSON ({error})") from None


def cold_start(blocks, fref_hz, div_phase=None, folder=None, stop_us=6.0, hold_us=1.5):
    """Calibrate and lock the controller on the model from reset, running to stop_us after release or
    hold_us after lock is first asserted. Blocks is a Blocks or a path to one."""
    if folder is None:
        raise CosimError("cold_start needs a folder to run in")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not isinstance(blocks, (str, Path)):
        path = folder / "cold_start_blocks.json"
        blocks.to_json(path)
        blocks = path
    name = f"cold start {fref_hz / 1e6:g} MHz"
    run, = run_plans([plan(name, Path(blocks).resolve(), fref_hz, stop_us=stop_us, div_phase=div_phase,
                     stop_after_lock_us=hold_us)], folder)
    if run.record.get("unknown"):
        time, names = run.record["unknown"][0]
        raise CosimError(f"{name}: controller outputs {', '.join(names)} unknown at {time * 1e6:.3f} us")
    return cold_start_result(run)
