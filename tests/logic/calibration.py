"""Calibration cases: the band search's neighbour count, a failing divider, references out of range."""

import numpy as np

from scenario import Case, at_vmid, edges_text, edited, expect_lock, expect_no_false_lock

from pudix import cosim

# Two bands either side of a 4.20 GHz target, the faster one a whole step away
TWO_BAND_REFERENCE_HZ = 262.5e6
KEPT_BAND = 5
KEPT_HZ = 4.45e9
SLOWER_HZ = 4.178e9

DIVIDER_LIMIT_HZ = 4.6e9
DIVIDER_REFERENCE_HZ = 275e6
OUTSIDE_MHZ = (240, 290)
OUTSIDE_CORNERS = ("tt", "ss", "ff")
STOP_US = 7.0


def two_bands(blocks):
    """Every band keeps its own tuning curve, rescaled so that the bands at vmid fall in equal steps
    through KEPT_HZ (band KEPT_BAND) and SLOWER_HZ (the next slower band)."""
    step = KEPT_HZ / SLOWER_HZ
    targets = KEPT_HZ * step ** (KEPT_BAND - np.arange(blocks.freq.shape[0]))
    freq = blocks.freq / at_vmid(blocks)[:, None] * targets[:, None]
    return edited(blocks, freq=freq, generated_by=f"{blocks.generated_by}; bands rescaled for the two-band case")


def check_two_bands(runs, expect, vdd):
    run = runs[0]
    result = expect_lock(expect, run, vdd)
    expect("slower band kept", result.band == KEPT_BAND + 1, f"band {result.band}")


def check_divider(runs, expect):
    run = runs[0]
    result = cosim.cold_start_result(run)
    expect("cal_fail", result.cal_fail, f"status 0x{result.status:04x}")
    expect_no_false_lock(expect, run)


def check_outside(runs, expect):
    run = runs[0]
    result = cosim.cold_start_result(run)
    locked = result.lock_asserted_s is not None and not result.false_lock
    expect("true lock or cal_fail", locked or result.cal_fail,
           f"status 0x{result.status:04x}, lock {edges_text(run)}, band {result.band}, "
           f"vctrl {result.lock_voltage:.3f} V")
    expect_no_false_lock(expect, run)


def cases(context):
    typical = context.load("tt")
    found = []

    name = "two bands at 262.5 MHz"
    blocks = context.derived("two_bands", two_bands(typical))
    found.append(Case(name, [cosim.plan(name, blocks, TWO_BAND_REFERENCE_HZ, stop_us=6.0,
                                                 stop_after_lock_us=1.5)],
                      lambda runs, expect: check_two_bands(runs, expect, typical.vdd)))

    name = "divider failing above 4.6 GHz"
    blocks = context.derived("divider_4p6", edited(typical, divider_max_hz=DIVIDER_LIMIT_HZ,
                                                   generated_by=f"{typical.generated_by}; divider limit 4.6 GHz"))
    found.append(Case(name, [cosim.plan(name, blocks, DIVIDER_REFERENCE_HZ, stop_us=STOP_US,
                                                 stop_after_lock_us=1.5)], check_divider))

    for corner in OUTSIDE_CORNERS:
        for reference in OUTSIDE_MHZ:
            name = f"reference at {reference} MHz, {corner}"
            plan = cosim.plan(name, context.blocks(corner), reference * 1e6, stop_us=STOP_US, stop_after_lock_us=1.5)
            found.append(Case(name, [plan], check_outside))
    return found
