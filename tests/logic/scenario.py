"""Shared pieces of the logic bench scenarios: the case record, block sets and common checks."""

import dataclasses
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from pudix import cosim
from pudix.blocks import Blocks, BlocksError
from pudix.spice import ROOT

FIXTURES = ROOT / "tests" / "cases"
LOCK_TIME_S = 3e-6

# The register block leaves reset two REF cycles after rst_n, so the first write waits a little
FIRST_ACCESS_US = 0.05

# The block figures hold from 0.15 V to VDD - 0.15 V, and the pump is only specified inside that range
HEADROOM_V = 0.15
WINDOW_CYCLES = 32
TARGET = 16


@dataclass
class Case:
    name: str
    plans: list
    check: Callable

    # Figures of the case's runs ({name: value}), which the bench prints at their least over the cases
    measure: Callable | None = None


class Checks:
    """Results of one case's checks, by name."""

    def __init__(self, case):
        self.case = case
        self.results = []

    def expect(self, name, passed, detail=""):
        self.results.append((f"{self.case}: {name}", bool(passed), detail))

    @property
    def failures(self):
        return [result for result in self.results if not result[1]]


class Context:
    """Where the scenarios find block sets and write the ones that they derive."""

    def __init__(self, folder, fixtures=FIXTURES):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.fixtures = Path(fixtures)

    def blocks(self, name):
        path = self.fixtures / f"blocks_{name}.json"
        if not path.is_file():
            raise cosim.CosimError(f"block figures {path} are missing")
        return path

    def load(self, name):
        return Blocks.from_json(self.blocks(name))

    def measured_at(self, process, temp):
        """The fixture block set of a process at a temperature. Other JSON files that share the name
        pattern (ring tables alone, for example) are passed over."""
        found, other = [], []
        for path in sorted(self.fixtures.glob("blocks_*.json")):
            try:
                blocks = Blocks.from_json(path)
            except BlocksError:
                other.append(path.name)
                continue
            if blocks.process == process and abs(blocks.temp - temp) < 0.5:
                found.append(path)
        if not found:
            raise cosim.CosimError(f"no block figures for {process} at {temp} C in {self.fixtures}"
                                   f" (not block sets: {', '.join(other) or 'none'})")
        return found[0]

    def derived(self, name, blocks):
        path = self.folder / f"blocks_{name}.json"
        blocks.to_json(path)
        return path


def edited(blocks, **changes):
    """A copy of a block set with some fields replaced and checked again."""
    return dataclasses.replace(blocks, **changes)


def at_vmid(blocks):
    """Each band's frequency at vmid."""
    return np.array([np.interp(blocks.vmid, blocks.vctrl, row) for row in blocks.freq])


def nearest_band(blocks, fref_hz):
    return int(np.argmin(np.abs(at_vmid(blocks) - TARGET * fref_hz)))


def window_s(fref_hz, windows=1):
    return windows * WINDOW_CYCLES / fref_hz


# Common checks

def expect_in_range(expect, name, vctrl, vdd):
    low, high = float(np.min(vctrl)), float(np.max(vctrl))
    span = f"{low:.3f} V" if high - low < 0.5e-3 else f"{low:.3f} to {high:.3f} V"
    expect(name, low >= HEADROOM_V and high <= vdd - HEADROOM_V,
           f"vctrl {span}, range {HEADROOM_V:.2f} to {vdd - HEADROOM_V:.3f} V")


def expect_lock(expect, run, vdd, within_s=LOCK_TIME_S):
    """Calibrated, locked in time, in a true lock within the control range, and held to the end."""
    result = cosim.cold_start_result(run)
    expect("no cal_fail", not result.cal_fail, f"status 0x{result.status:04x}")
    expect("no timeout", not run.status_bit(cosim.STATUS_TIMEOUT), "")
    lock = result.lock_time_s
    expect(f"lock within {within_s * 1e6:g} us", lock is not None and lock <= within_s,
           f"asserted {_us(result.lock_asserted_s)}, settled {_us(result.settled_s)}")
    expect("true lock", not result.false_lock, "")
    expect("lock held", len(run.lock_rises()) == 1 and not run.status_bit(cosim.STATUS_LOST),
           f"lock edges {edges_text(run)}")
    expect_in_range(expect, "lock voltage within the control range", [result.lock_voltage], vdd)
    return result


def expect_no_false_lock(expect, run):
    expect("no false lock", not run.false_lock(), f"lock edges {edges_text(run)}")


def fired(expect, run, kind):
    """When an action took effect, or None (a failed check) when it never did."""
    times = [time for name, time in run.record["fired"] if name == kind]
    if not times:
        expect(f"{kind} reached", False, f"lock edges {edges_text(run)}")
        return None
    return times[0]


def transfer_text(transfer):
    data = "none" if transfer["data"] is None else f"0x{transfer['data']:04x}"
    kind = "write" if transfer["write"] else "read"
    text = f"{kind} {transfer['addr']}: data {data}, pslverr {transfer['slverr']}"
    return text if transfer["done"] else text + ", never completed"


def _us(time):
    return "never" if time is None else f"{time * 1e6:.3f} us"


def edges_text(run):
    return ", ".join(f"{'rise' if level else 'fall'} {time * 1e6:.3f} us" for time, level in run.lock_edges
                     if time >= 0) or "none"
