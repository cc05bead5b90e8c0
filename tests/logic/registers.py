"""Register block: reset values, unknown addresses, manual band and trim, the sticky lost flag, enable, the
interrupt, and manual codes written while locked."""

import numpy as np

from scenario import (FIRST_ACCESS_US, LOCK_TIME_S, TARGET, Case, edges_text, expect_in_range, expect_no_false_lock,
                      fired, nearest_band, transfer_text)

from pudix import cosim

REFERENCE_HZ = 262.5e6
CTRL, BAND, TRIM, STATUS, COUNT, GAIN, WINDOW = range(7)
RESET_VALUES = {CTRL: 0x0003, BAND: 0x0008, TRIM: 0x0004, COUNT: 0x0000, GAIN: 0x0000, WINDOW: 0x8575}

# The sequencer state field of STATUS moves on right after release
STATUS_STATE = 0x00F0

# Unknown addresses, two of which alias CTRL and WINDOW if the decode drops paddr[3]
UNKNOWN_WRITES = ((8, 0x0000), (14, 0x0000), (7, 0xFFFF), (15, 0xFFFF))
UNKNOWN_READ = 9

MANUAL_TRIM = 3
CTRL_MANUAL = 0x0005
CTRL_ENABLE_ONLY = 0x0001
CTRL_DISABLED = 0x0002
CTRL_IRQ = 0x0008
DISTURBANCE = 0.05

# irq is a REF flop one edge behind the flag that STATUS shows, and a STATUS read takes two cycles
IRQ_CYCLES = 3

# The write's edge, one edge into RELEASE, one more to clear the detector, and the FB4 lock flops
RESTART_CYCLES = 4



def check_reset_and_unknown(runs, expect):
    run = runs[0]
    for address, value in RESET_VALUES.items():
        read = run.transfer(f"reset {address}")
        expect(f"reset value of register {address}", read["data"] == value and read["slverr"] == 0,
               f"read 0x{read['data'] or 0:04x}, expected 0x{value:04x}")
    status = run.transfer(f"reset {STATUS}")
    expect("reset value of STATUS", status["data"] is not None and status["data"] & ~STATUS_STATE == 0,
           f"read 0x{status['data'] or 0:04x}")

    for address, _ in UNKNOWN_WRITES:
        write = run.transfer(f"unknown write {address}")
        expect(f"PSLVERR on a write to {address}", write["done"] and write["slverr"] == 1, transfer_text(write))
    read = run.transfer("unknown read")
    expect(f"PSLVERR on a read of {UNKNOWN_READ}", read["done"] and read["slverr"] == 1 and read["data"] == 0,
           transfer_text(read))
    for address in (CTRL, WINDOW):
        read = run.transfer(f"after {address}")
        expect(f"register {address} unchanged", read["data"] == RESET_VALUES[address],
               f"read 0x{read['data'] or 0:04x}")
    expect("lock after the unknown accesses", run.lock_asserted() is not None, "")


def check_manual(runs, expect, band):
    run = runs[0]
    after = run.times > 0.5e-6
    expect("band from BAND", bool(np.all(run.cycles["band"][after] == band)),
           f"bands {sorted(set(run.cycles['band'][after].astype(int).tolist()))}")
    expect("trim from TRIM", bool(np.all(run.cycles["trim"][after] == MANUAL_TRIM)),
           f"trims {sorted(set(run.cycles['trim'][after].astype(int).tolist()))}")
    expect("no gain levels forced", not np.any(np.isin(run.cycles["vsel"], (1, 2))), "")
    band_read, trim_read = run.transfer("band read"), run.transfer("trim read")
    expect("BAND reads back", band_read["data"] == band, transfer_text(band_read))
    expect("TRIM reads back", trim_read["data"] == MANUAL_TRIM, transfer_text(trim_read))
    expect("true lock", run.lock_asserted() is not None and not run.false_lock(), edges_text(run))


def check_sticky(runs, expect):
    run = runs[0]
    if fired(expect, run, "frequency_override") is None:
        return
    first, kept, cleared = (run.transfer(tag)["data"] for tag in ("lost read", "after writing 0", "after writing 1"))
    bit = lambda word: None if word is None else word >> cosim.STATUS_LOST & 1
    expect("lost set after the loss", bit(first) == 1, f"0x{first or 0:04x}")
    expect("lost kept after writing 0", bit(kept) == 1, f"0x{kept or 0:04x}")
    expect("lost cleared by writing 1", bit(cleared) == 0, f"0x{cleared or 0:04x}")


def check_enable(runs, expect):
    run = runs[0]

    # The writes wait for the first lock, so a loop that never locks never issues them
    issued = [transfer["tag"] for transfer in run.transfers if transfer["tag"] in ("disable", "enable")]
    if sorted(issued) != ["disable", "enable"]:
        expect("CTRL writes issued after the first lock", False, f"issued {issued}; {edges_text(run)}")
        return
    off, on = run.transfer("disable"), run.transfer("enable")
    if not (off["done"] and on["done"]):
        expect("CTRL writes completed", False, f"{transfer_text(off)}; {transfer_text(on)}")
        return
    between = (run.times > off["t"] + 0.1e-6) & (run.times < on["t"])
    expect("pon low and filter forced while disabled",
           bool(np.all(run.cycles["pon"][between] == 0) and np.all(run.cycles["force"][between] == 1)), "")
    expect("lock low while disabled", bool(np.all(run.cycles["lock"][between] == 0)), edges_text(run))
    rises = [time for time in run.lock_rises() if time > on["t"]]
    expect("lock within 3 us of enable", rises and rises[0] - on["t"] <= LOCK_TIME_S and not run.false_lock(),
           "no lock" if not rises else f"{(rises[0] - on['t']) * 1e6:.3f} us")


# Interrupt

def rise_after(run, time):
    """The first REF edge at or after a time at which irq is read high, or None."""
    return next((edge for edge, level in run.irq_edges() if level == 1 and edge >= time), None)


def expect_irq_low(expect, name, run, start, stop):
    inside = (run.times >= start) & (run.times < stop)
    high = run.times[inside & (run.irq() == 1)]
    expect(name, high.size == 0, f"irq high from {high[0] * 1e6:.3f} us" if high.size else "")


def expect_irq_high(expect, name, run, start, stop):
    inside = (run.times >= start) & (run.times < stop)
    low = run.times[inside & (run.irq() == 0)]
    expect(name, inside.any() and low.size == 0, f"irq low at {low[0] * 1e6:.3f} us" if low.size else "")


def check_irq_lost(runs, expect):
    run = runs[0]
    if fired(expect, run, "frequency_override") is None:
        return
    period = 1 / run.fref_hz
    lost = run.first_status(cosim.STATUS_LOST, after=0.0)
    clear = run.transfer("clear lost")
    if lost is None or not clear["done"] or clear["t"] < lost:
        expect("lost read before the W1C write", False, f"lost {lost}; {transfer_text(clear)}")
        return
    expect_irq_low(expect, "irq low before lost", run, 0.0, lost - IRQ_CYCLES * period)
    rise = rise_after(run, lost - IRQ_CYCLES * period)
    expect("irq with lost", rise is not None and rise <= lost + IRQ_CYCLES * period,
           "never" if rise is None else f"{(rise - lost) * 1e9:+.1f} ns from the first lost read")
    expect_irq_high(expect, "irq held until the W1C write", run, lost + IRQ_CYCLES * period, clear["t"] - period)
    expect_irq_low(expect, "irq low after the W1C write", run, clear["t"] + period, run.stop_s + period)
    after = run.transfer("after clear")
    expect("lost cleared", after["data"] is not None and not after["data"] >> cosim.STATUS_LOST & 1,
           transfer_text(after))


def check_irq_masked(runs, expect):
    run = runs[0]
    if fired(expect, run, "frequency_override") is None:
        return
    expect("lost set", run.first_status(cosim.STATUS_LOST, after=0.0) is not None, "")
    expect_irq_low(expect, "irq low with irq_enable clear", run, 0.0, run.stop_s + 1)


def check_irq_cal_fail(runs, expect):
    run = runs[0]
    period = 1 / run.fref_hz
    failed = run.first_status(cosim.STATUS_CAL_FAIL, after=0.0)
    clear, disable = run.transfer("clear flags"), run.transfer("disable")
    if failed is None or not (clear["done"] and disable["done"]) or clear["t"] < failed:
        expect("cal_fail read before the writes", False,
               f"cal_fail {failed}; {transfer_text(clear)}; {transfer_text(disable)}")
        return
    expect_irq_low(expect, "irq low before cal_fail", run, 0.0, failed - IRQ_CYCLES * period)
    rise = rise_after(run, failed - IRQ_CYCLES * period)
    expect("irq with cal_fail", rise is not None and rise <= failed + IRQ_CYCLES * period,
           "never" if rise is None else f"{(rise - failed) * 1e9:+.1f} ns from the first cal_fail read")
    expect_irq_high(expect, "irq held by cal_fail after the W1C write", run, failed + IRQ_CYCLES * period,
                    disable["t"] - period)
    expect_irq_low(expect, "irq low once cal_fail is gone", run, disable["t"] + IRQ_CYCLES * period,
                   run.stop_s + period)


# Manual codes written while locked

def expect_restart(expect, run, label, write, until):
    """Lock falls right after a write that moves the codes, the filter is forced again, and lock returns."""
    period = 1 / run.fref_hz
    falls = [time for time in run.lock_falls() if write["t"] - period <= time < until]
    expect(f"{label}: lock low", falls and falls[0] <= write["t"] + RESTART_CYCLES * period,
           "stayed high" if not falls else f"{(falls[0] - write['t']) * 1e9:.1f} ns after the write")
    after = (run.times > write["t"]) & (run.times < until)
    expect(f"{label}: filter forced again", bool(np.any(run.cycles["force"][after] == 1)), "")
    rises = [time for time in run.lock_rises() if write["t"] < time < until]
    expect(f"{label}: lock again within 3 us", rises and rises[0] - write["t"] <= LOCK_TIME_S,
           "no lock" if not rises else f"{(rises[0] - write['t']) * 1e6:.3f} us after the write")


def check_write_while_locked(runs, expect, band, moved_band, vdd):
    run = runs[0]
    period = 1 / run.fref_hz
    tags = ("same band", "next band", "next trim")

    # The writes start after the first lock, so a loop that never locks makes none of them
    made = [transfer["tag"] for transfer in run.transfers if transfer["tag"] in tags]
    if sorted(made) != sorted(tags):
        expect("writes made after the first lock", False, f"{len(made)} of {len(tags)} made; lock edges {edges_text(run)}")
        return
    writes = {tag: run.transfer(tag) for tag in tags}
    if not all(write["done"] for write in writes.values()):
        expect("writes completed after the first lock", False,
               "; ".join(transfer_text(write) for write in writes.values()))
        return
    same, moved, trim = writes["same band"], writes["next band"], writes["next trim"]
    held = [time for time in run.lock_falls() if same["t"] - period <= time < moved["t"]]
    expect("same band written: lock held", not held, edges_text(run))
    expect_restart(expect, run, "next band", moved, trim["t"])
    later = (run.times > moved["t"] + 2 * period) & (run.times < trim["t"])
    expect("next band driven", bool(np.all(run.cycles["band"][later] == moved_band)),
           f"bands {sorted(set(run.cycles['band'][later].astype(int).tolist()))}")
    expect_restart(expect, run, "next trim", trim, run.stop_s + period)
    expect("no lost", not run.status_bit(cosim.STATUS_LOST), "")
    expect_irq_low(expect, "irq low", run, 0.0, run.stop_s + period)
    expect("lock at the end", run.lock_at(run.stop_s) == 1, edges_text(run))
    expect_no_false_lock(expect, run)
    expect_in_range(expect, "lock voltage within the control range", [run.final("vctrl")], vdd)


def cases(context):
    blocks = context.blocks("tt")
    found = []

    name = "register reset values and unknown addresses"
    transfers = [cosim.transfer(f"reset {address}", address, at_us=0.0) for address in range(7)]
    transfers += [cosim.transfer(f"unknown write {address}", address, value) for address, value in UNKNOWN_WRITES]
    transfers += [cosim.transfer("unknown read", UNKNOWN_READ)]
    transfers += [cosim.transfer(f"after {address}", address) for address in (CTRL, WINDOW)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=6.0, stop_after_lock_us=0.5, transfers=transfers)
    found.append(Case(name, [plan], check_reset_and_unknown))

    name = "manual band and trim"
    band = nearest_band(context.load("tt"), REFERENCE_HZ)
    transfers = [cosim.transfer("band", BAND, band, at_us=FIRST_ACCESS_US), cosim.transfer("trim", TRIM, MANUAL_TRIM),
                 cosim.transfer("ctrl", CTRL, CTRL_MANUAL), cosim.transfer("band read", BAND, at_us=1.0),
                 cosim.transfer("trim read", TRIM)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=5.0, stop_after_lock_us=0.5, transfers=transfers)
    found.append(Case(name, [plan], lambda runs, expect: check_manual(runs, expect, band)))

    name = "sticky lost cleared by writing 1"
    target = TARGET * REFERENCE_HZ
    disturbance = [cosim.action("frequency_override", after_lock_us=0.3, value=target * (1 + DISTURBANCE)),
                   cosim.action("frequency_override", on_status_bit=cosim.STATUS_LOST, value=None)]
    transfers = [cosim.transfer("ctrl", CTRL, CTRL_ENABLE_ONLY, at_us=FIRST_ACCESS_US),
                 cosim.transfer("lost read", STATUS, after_lock_us=1.5),
                 cosim.transfer("write 0", STATUS, 0x0000), cosim.transfer("after writing 0", STATUS),
                 cosim.transfer("write 1", STATUS, 1 << cosim.STATUS_LOST), cosim.transfer("after writing 1", STATUS)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=7.0, stop_after_lock_us=2.0, poll_cycles=1,
                      actions=disturbance,
                      transfers=transfers)
    found.append(Case(name, [plan], check_sticky))

    name = "enable cleared and set again"
    transfers = [cosim.transfer("disable", CTRL, CTRL_DISABLED, after_lock_us=0.3),
                 cosim.transfer("enable", CTRL, RESET_VALUES[CTRL], after_lock_us=0.8)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=9.0, stop_after_lock_us=4.3, transfers=transfers)
    found.append(Case(name, [plan], check_enable))

    name = "irq on lost"
    transfers = [cosim.transfer("ctrl", CTRL, CTRL_ENABLE_ONLY | CTRL_IRQ, at_us=FIRST_ACCESS_US),
                 cosim.transfer("clear lost", STATUS, 1 << cosim.STATUS_LOST, after_lock_us=1.5),
                 cosim.transfer("after clear", STATUS)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=7.0, stop_after_lock_us=2.0, poll_cycles=1,
                      actions=disturbance, transfers=transfers)
    found.append(Case(name, [plan], check_irq_lost))

    name = "irq masked on lost"
    transfers = [cosim.transfer("ctrl", CTRL, CTRL_ENABLE_ONLY, at_us=FIRST_ACCESS_US)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=7.0, stop_after_lock_us=1.5, poll_cycles=1,
                      actions=disturbance, transfers=transfers)
    found.append(Case(name, [plan], check_irq_masked))

    # FB4 silent from reset ends in cal_fail within 3 us, and only clearing enable leaves FAIL
    name = "irq on cal_fail"
    transfers = [cosim.transfer("ctrl", CTRL, RESET_VALUES[CTRL] | CTRL_IRQ, at_us=FIRST_ACCESS_US),
                 cosim.transfer("clear flags", STATUS, 1 << cosim.STATUS_LOST | 1 << cosim.STATUS_TIMEOUT, at_us=3.3),
                 cosim.transfer("disable", CTRL, CTRL_DISABLED | CTRL_IRQ, at_us=3.6)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=4.0, fb4_held=True, poll_cycles=1,
                      transfers=transfers)
    found.append(Case(name, [plan], check_irq_cal_fail))

    # The next slower band still reaches the target, at about 0.40 V on vctrl against 0.34 V at tt
    name = "manual band and trim written while locked"
    moved_band = band + 1
    transfers = [cosim.transfer("band", BAND, band, at_us=FIRST_ACCESS_US), cosim.transfer("trim", TRIM, MANUAL_TRIM),
                 cosim.transfer("ctrl", CTRL, CTRL_MANUAL | CTRL_IRQ),
                 cosim.transfer("same band", BAND, band, after_lock_us=0.3),
                 cosim.transfer("next band", BAND, moved_band, after_lock_us=0.8),
                 cosim.transfer("next trim", TRIM, MANUAL_TRIM + 1, after_lock_us=2.4)]
    plan = cosim.plan(name, blocks, REFERENCE_HZ, stop_us=9.0, stop_after_lock_us=4.0, poll_cycles=1,
                      transfers=transfers)
    vdd = context.load("tt").vdd
    found.append(Case(name, [plan], lambda runs, expect: check_write_while_locked(runs, expect, band, moved_band,
                                                                                   vdd)))
    return found
