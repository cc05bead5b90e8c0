"""cocotb testbench: the controller against the loop model, one plan after another."""

import json
import math
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.simtime import get_sim_time

from pudix.blocks import Blocks
from pudix.cosim import (COUNT_EDIT_CYCLE, FEMTOSECOND, PLANS, RESET_CYCLES, RESULTS, STATUS_ADDRESS, VHI,
                         CosimError, Reference, Straddle, count_offset, edit_count, femtoseconds, schedule,
                         supply_drift, toggles)
from pudix.model import Controls, Loop

OUTPUTS = ("band", "trim", "cp_en", "force_en", "vsel", "pon", "lock")

# Read when the top has it. The harness's own stand-in controller has no interrupt, and a check that
# needs irq on such a run fails when it reads the trace.
OPTIONAL_OUTPUTS = ("irq",)

APB_WAIT = 16
BLEND_STEPS = 32


def level(signal):
    """A resolved integer value, or None when any bit is X or Z."""
    value = signal.value
    return int(value) if value.is_resolvable else None


class Apb:
    """APB3 master clocked by REF: it drives at REF falling edges and samples before the rising edge."""

    def __init__(self, dut, queue, poll_cycles):
        self.dut = dut
        self.queue = list(queue)
        self.poll_cycles = poll_cycles
        self.current = None
        self.phase = "idle"
        self.waited = 0
        self.since_poll = 0
        self.sample = None
        self.transfers = []
        self.polls = []
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    def ready(self, op, now, first_lock):
        if op.get("at_s", -math.inf) > now:
            return False
        if "after_lock_s" in op:
            return first_lock is not None and now >= first_lock + op["after_lock_s"]
        return True

    def falling(self, now, first_lock):
        """Drive the next phase at a REF falling edge. Returns True when the bus must be sampled."""
        dut = self.dut
        if now < 0:
            return False
        self.since_poll += 1

        if self.phase == "access" and self.sample is not None and self.sample[0] == 1:
            self.finish(now, done=True)
        elif self.phase == "access" and self.waited >= APB_WAIT:
            self.finish(now, done=False)

        if self.phase == "idle":
            op = self.queue[0] if self.queue and self.ready(self.queue[0], now, first_lock) else None
            if op is not None:
                self.queue.pop(0)
            elif self.poll_cycles and self.since_poll >= self.poll_cycles:
                op = {"tag": None, "addr": STATUS_ADDRESS, "data": None, "write": False}
            if op is None:
                dut.psel.value = 0
                dut.penable.value = 0
                return False
            self.current = op
            self.phase = "setup"
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(op["write"])
            dut.paddr.value = op["addr"]
            dut.pwdata.value = op["data"] if op["write"] else 0
            return False

        if self.phase == "setup":
            self.phase = "access"
            self.waited = 0
            dut.penable.value = 1
        self.waited += 1
        return True

    def read_bus(self):
        dut = self.dut
        self.sample = (level(dut.pready), level(dut.prdata), level(dut.pslverr))

    def finish(self, now, done):
        op = self.current
        ready, data, error = self.sample if self.sample else (None, None, None)
        record = {"tag": op["tag"], "write": op["write"], "addr": op["addr"],
                  "data": op["data"] if op["write"] else data, "slverr": error, "t": now, "done": done}
        if op["tag"] is not None:
            self.transfers.append(record)
        if done and not op["write"] and op["addr"] == STATUS_ADDRESS and data is not None:
            self.polls.append((now, data))
        if op["tag"] is None:
            self.since_poll = 0
        self.current = None
        self.sample = None
        self.phase = "idle"


class Bench:
    """One plan: reset, then REF edges, with the model driving FB4 between them."""

    def __init__(self, dut, plan):
        self.dut = dut
        self.outputs = OUTPUTS + tuple(name for name in OPTIONAL_OUTPUTS if hasattr(dut, name))
        self.pins = {name: getattr(dut, name) for name in self.outputs + ("ref_clk", "rst_n", "fb4")}
        self.plan = plan
        self.blocks = Blocks.from_json(plan["blocks"])
        self.loop = Loop(self.blocks, vctrl=self.blocks.vmid, vc1=self.blocks.vmid)
        self.fref = plan["fref_hz"]
        self.period = 1.0 / self.fref
        self.origin = self.femtoseconds_now()
        self.now = self.origin
        self.release = (RESET_CYCLES + 1.5) * self.period
        self.reference = Reference(self.fref, origin=self.period)
        self.apb = Apb(dut, plan["apb"], plan["poll_cycles"])
        self.actions = [dict(action) for action in plan["actions"]]
        self.fb4_driven = not plan["fb4_held"]
        self.fb4_until = None
        self.fb4_delay = plan["fb4_delay_s"]
        self.fb4_pending = []
        self.straddle = None
        self.blend = None
        self.drift = None
        self.first_lock = None
        self.div_phase = plan["div_phase"]
        self.forced_seen = False
        self.count_offset = count_offset(plan.get("vhi_count_offset", 0))
        self.vhi_cycles = 0
        self.count_edits = []
        self.cycles = {name: [] for name in ("t", "band", "trim", "cp_en", "force", "vsel", "pon", "lock",
                                               "vctrl", "vc1", "freq")}
        self.cycles.update({name: [] for name in self.outputs if name in OPTIONAL_OUTPUTS})
        self.div_edges = []
        self.lock_edges = []
        self.unknown = []
        self.fired = []

    @staticmethod
    def femtoseconds_now():
        return int(round(get_sim_time("fs")))

    def seconds(self, femto):
        return (femto - self.origin) * FEMTOSECOND

    async def until(self, moment):
        """Wait until a time in femtoseconds from the plan's origin."""
        target = self.origin + moment
        if target > self.now:
            await Timer(target - self.now, unit="fs")
            self.now = target

    async def watch_lock(self):
        signal = self.dut.lock
        while True:
            await signal.value_change
            value = level(signal)
            if value is not None:
                self.lock_edges.append((self.seconds(self.femtoseconds_now()) - self.release, value))

    def fire(self, t0, events):
        """Apply the actions that are due at the REF edge t0."""
        since = t0 - self.release
        due = []
        for action in self.actions:
            if "at_s" in action and since >= action["at_s"]:
                due.append(action)
            elif "after_lock_s" in action and self.first_lock is not None \
                    and since >= self.first_lock + action["after_lock_s"]:
                due.append(action)
            elif "on_status_bit" in action and any(word >> action["on_status_bit"] & 1
                                                   for _, word in self.apb.polls):
                due.append(action)
        for action in due:
            self.actions.remove(action)
            kind = action["kind"]
            self.fired.append((kind, since))
            if kind == "frequency_scale":
                self.loop.frequency_scale = action["value"]
            elif kind == "frequency_override":
                self.loop.frequency_override = action["value"]
            elif kind == "blocks":
                self.loop.blocks = Blocks.from_json(action["path"])
            elif kind == "blend":
                self.blend = (self.loop.blocks, Blocks.from_json(action["path"]), t0, action["duration_s"], 0.0)
            elif kind == "supply":
                self.drift = supply_drift(action, self.loop.blocks, t0, self.loop.frequency_shift)
            elif kind == "stop_fb4":
                self.fb4_driven = False
                duration = action.get("duration_s")
                self.fb4_until = None if duration is None else t0 + duration
                events.append((t0, "fb4", 0))
            elif kind == "reference_frequency":
                self.reference.retune(t0, action["value"])
                self.period = self.reference.period
            elif kind == "stop_ref":
                self.reference.stop(t0 + self.period / 2, action["duration_s"])
            elif kind == "fb4_delay":
                self.fb4_delay = action["value"]
            elif kind == "straddle":
                self.straddle = Straddle(self.reference.index)
            else:
                raise CosimError(f"unknown action {kind!r}")

        # Rebuilding the model's tables costs about 20 ms, so the move is made in BLEND_STEPS steps
        if self.blend is not None:
            start_blocks, end_blocks, start, duration, done = self.blend
            fraction = math.floor(min(1.0, (t0 - start) / duration) * BLEND_STEPS) / BLEND_STEPS
            if fraction > done:
                self.loop.blocks = Blocks.blend(start_blocks, end_blocks, fraction)
                self.blend = (start_blocks, end_blocks, start, duration, fraction)
            if fraction >= 1.0:
                self.blend = None
        if self.drift is not None:
            self.loop.frequency_shift, done = self.drift.shift(t0)
            if done:
                self.drift = None
        if self.fb4_until is not None and t0 >= self.fb4_until:
            self.fb4_driven = True
            self.fb4_until = None

    def read_outputs(self, t0):
        values = {name: level(self.pins[name]) for name in self.outputs}
        unknown = [name for name, value in values.items() if value is None]
        if unknown and t0 >= self.period:
            self.unknown.append((t0 - self.release, unknown))
        return values

    async def run(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.fb4.value = 0
        watcher = cocotb.start_soon(self.watch_lock())
        stop = self.release + self.plan["stop_s"]
        try:
            while True:
                index, t0 = self.reference.peek()
                if t0 >= stop or self.unknown:
                    break
                if self.first_lock is not None and self.plan["stop_after_lock_s"] is not None \
                        and t0 >= self.release + self.first_lock + self.plan["stop_after_lock_s"]:
                    break
                self.reference.take()
                await self.until(femtoseconds(t0))
                self.pins["ref_clk"].value = 1
                await ReadOnly()
                await self.cycle(index, t0)
        finally:
            watcher.cancel()
        await Timer(1, unit="fs")
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.fb4.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        return self.result()

    async def cycle(self, index, t0):
        outputs = self.read_outputs(t0)
        if self.unknown:
            return
        since = t0 - self.release
        if outputs["lock"] == 1 and self.first_lock is None:
            self.first_lock = since

        events = []
        self.fire(t0, events)
        t1 = self.reference.peek()[1]

        # Loop release at the chosen DIV phase
        closed = outputs["cp_en"] == 1 and outputs["force_en"] == 0
        if outputs["force_en"] == 1:
            self.forced_seen = True
        if closed and self.forced_seen and self.div_phase is not None:
            self.loop.set_divider_phase(self.div_phase)
            self.div_phase = None

        controls = Controls(band=outputs["band"], trim=outputs["trim"], cp_en=outputs["cp_en"],
                            force=outputs["force_en"], vsel=outputs["vsel"], pon=outputs["pon"])
        out = self.loop.cycle(t0, t1, controls)
        pairs = toggles(out.fb4_toggles)

        # Forced gain count
        forced_high = outputs["force_en"] == 1 and outputs["vsel"] == VHI
        self.vhi_cycles = self.vhi_cycles + 1 if forced_high else 0
        if self.count_offset and COUNT_EDIT_CYCLE <= self.vhi_cycles < COUNT_EDIT_CYCLE + abs(self.count_offset):
            pairs = edit_count(pairs, 1 if self.count_offset > 0 else -1)
            self.count_edits.append(since)
        self.div_edges.extend(float(time) - self.release for time in out.div_edges)
        for name, value in (("t", since), ("band", outputs["band"]), ("trim", outputs["trim"]),
                            ("cp_en", outputs["cp_en"]), ("force", outputs["force_en"]),
                            ("vsel", outputs["vsel"]), ("pon", outputs["pon"]), ("lock", outputs["lock"]),
                            ("vctrl", float(out.vctrl)), ("vc1", float(out.vc1)),
                            ("freq", float(out.frequency))):
            self.cycles[name].append(value)
        for name in self.outputs:
            if name in OPTIONAL_OUTPUTS:
                self.cycles[name].append(outputs[name])

        if self.fb4_delay or self.fb4_pending:
            self.fb4_pending += [(time + self.fb4_delay, value) for time, value in pairs]
            pairs = [pair for pair in self.fb4_pending if pair[0] < t1]
            self.fb4_pending = self.fb4_pending[len(pairs):]
        if self.straddle is not None:
            pairs = self.straddle.shape(index, t0, t1, pairs)
        if self.fb4_driven:
            events += [(time, "fb4", value) for time, value in pairs]
        events.append((t0 + self.period / 2, "ref_clk", 0))
        if t0 < self.release < t1:
            events.append((self.release, "rst_n", 1))

        # Pin events in time order, the bus sampled after each falling edge
        timed = schedule(t0, t1, [(time, pin, value) for time, pin, value in events if time < t1])
        position = 0
        while position < len(timed):
            moment = timed[position][0]
            await self.until(moment)
            falling = False
            while position < len(timed) and timed[position][0] == moment:
                _, pin, value = timed[position]
                self.pins[pin].value = value
                falling |= pin == "ref_clk"
                position += 1
            if falling and self.apb.falling(self.seconds(self.now) - self.release, self.first_lock):
                await ReadOnly()
                self.apb.read_bus()

    def result(self):
        end = self.cycles["t"][-1] if self.cycles["t"] else 0.0
        return {
            "name": self.plan["name"], "fref_hz": self.fref, "stop_s": end, "error": None,
            "cycles": self.cycles, "div_edges": self.div_edges, "lock_edges": self.lock_edges,
            "apb": self.apb.transfers, "status": self.apb.polls, "unknown": self.unknown, "fired": self.fired,
            "count_edits": self.count_edits,
        }


@cocotb.test()
async def plans(dut):
    records = json.loads(Path(PLANS).read_text())
    for index, record in enumerate(records):
        start = time.process_time()
        try:
            result = await Bench(dut, record).run()
            result["cpu_s"] = time.process_time() - start
        except Exception:
            result = {"name": record.get("name", "?"), "error": traceback.format_exc(limit=6)}
            await Timer(1, unit="fs")
            dut.rst_n.value = 0
        Path(RESULTS, f"{index:03d}.json").write_text(json.dumps(result) + "\n")
