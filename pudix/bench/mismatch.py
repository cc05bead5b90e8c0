"""Mismatch bench: UP/DN misalignment of the pump currents over fixed seeds at VDD/2, at each trim code that the
controller picks at the corner."""

import resource
from pathlib import Path

import numpy as np

from pudix import measure, mismatch, spice
from pudix.bench import pfd

SEEDS = range(1, 41)

# The pump trim codes that the controller picks at each corner for a 250 to 275 MHz reference, in the
# reference sweep's 1 MHz steps (make reference-sweep, whose table a test holds this one against). The
# misalignment row holds at each of them, so every seed runs at each.
CODES = {"tt": (3,), "ss": (5, 6), "ff": (1,)}

# Two pulses after pon are enough: only the pump-current edges are timed.
PULSES = 2

# Instances that get device offsets. The bias generator feeds both pumps alike, so it stays nominal.
MISMATCHED = ("xdetector", "xpump_up", "xreplica_up", "xpump_dn", "xreplica_dn")

# The bench times UP on one pump copy and DN on another, but the IP has one pump, one reference diode
# and one replica amplifier. Both copies therefore take one draw, so that a diode offset moves UP and
# DN together as it does in the IP. The detector and its drivers draw their own.
SHARED = {"xpump_up": "xpump", "xpump_dn": "xpump", "xreplica_up": "xreplica", "xreplica_dn": "xreplica"}


def split(body):
    """The bench lines, with the instance lines that take offsets pulled out."""
    kept, instances = [], []
    for line in body.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        (instances if name in MISMATCHED else kept).append(line)
    if len(instances) != len(MISMATCHED):
        raise spice.SimulationError(f"the detector bench has {len(instances)} of the {len(MISMATCHED)} instances")
    return kept, instances


def skews(corner, name, icp, edge=None):
    """Mean signed UP minus DN skew of the rising and of the falling current edges in one run.

    When the pulses don't pair, the error says how they fall against the REF and DIV edges, REF's
    edge being the bench's (PUDIX_REF_EDGE) unless edge is given.
    """
    table = spice.read_table(corner.folder / f"{name}.txt", ["time", "i(vctrl_up)", "i(vctrl_dn)"])
    time = table["time"]
    up, dn = pfd.pump_currents(table)
    up_edges = measure.merged_pulses(time, up, icp / 2, pfd.GLITCH)
    dn_edges = measure.merged_pulses(time, dn, icp / 2, pfd.GLITCH)
    try:
        if up_edges[0].size != PULSES:
            raise measure.MeasurementError(f"{up_edges[0].size} UP pulses, {PULSES} expected")
        rising, falling = measure.signed_skews(*up_edges, *dn_edges)
    except measure.MeasurementError as error:
        outcome = pfd.case_outcome(time, up, dn, icp, 0.5, pfd.reference_edge() if edge is None else edge)
        raise measure.MeasurementError(
            f"{name}: {error} ({outcome['unpaired_up']} UP pulses unpaired, {outcome['up_on_falling']} of "
            f"{outcome['falling_edges']} REF falling edges with an UP pulse, {outcome['missing_up']} of "
            f"{outcome['rising_edges']} REF rising edges without)") from None
    return float(np.mean(rising)), float(np.mean(falling))


def misalignment(rising, falling):
    """The worse of the rising- and falling-edge spreads, each as |mean| + 3 sigma over the seeds."""
    return max(measure.three_sigma(rising), measure.three_sigma(falling))


def stop_time():
    period = 1 / pfd.REFERENCE_HZ
    return pfd.FIRST_EDGE + (PULSES - 1) * period + period / 4


def timed_body(corner, solver, edge=pfd.EDGE, trim=pfd.TRIM):
    """The detector deck at VDD/2 alone at a trim code, with the bench's pulses and REF at edge."""
    sources = None if edge == pfd.EDGE else pfd.reference_sources(corner.vdd, 0.5, edge)
    return pfd.transient_body(corner, stop_time(), levels=[("mid", corner.vdd / 2)], solver=solver, sources=sources,
                              trim=trim)


def cells_of(corner):
    """The corner's leaf cells and the detector parent, by name."""
    return mismatch.library(Path(corner.netlist).read_text(), (spice.ROOT / "ip" / "pfd.sp").read_text())


def offset_body(corner, expand, edge=pfd.EDGE, trim=pfd.TRIM):
    """A deck body whose mismatched instances expand(instances) rewrites, for pfd.run_clean."""
    def body(solver):
        kept, instances = split(timed_body(corner, solver, edge, trim))
        definitions, renamed = expand(instances)
        return definitions + "\n".join(renamed + kept)
    return body


def seeded_body(corner, cells, seed, edge=pfd.EDGE, trim=pfd.TRIM):
    return offset_body(corner, lambda instances: mismatch.mismatched(cells, instances, seed, shared=SHARED), edge,
                       trim)


def codes_of(corner):
    """The trim codes that the controller picks at the corner, which the row holds at."""
    if corner.name not in CODES:
        raise measure.MeasurementError(f"no trim codes known at corner {corner.name!r}: the controller's codes "
                                       f"are taken at {', '.join(CODES)}")
    return CODES[corner.name]


def pump_currents(corner, codes):
    """Icp at VDD/2 at each trim code, from one held deck, as positive numbers by code."""
    static = pfd.run_clean(corner, "mismatch_static", "Pump current held on",
                           lambda solver: pfd.static_body(corner, solver=solver, codes=codes))
    _, icp = pfd.held_currents(static, pfd.control_levels(corner.vdd), codes)
    return dict(zip(codes, icp))


def code_figures(corner, cells, code, icp, edge):
    """The misalignment figures at one trim code: the nominal run, then every seed."""
    spice.progress(f"trim {code}, seed 0, no mismatch")
    pfd.run_clean(corner, "mismatch_nominal", f"Detector and pump at trim {code}, no mismatch",
                  lambda solver: timed_body(corner, solver, edge, code), parents=["pfd"])
    nominal_name = f"mismatch_nominal_trim{code}_pfd"
    (corner.folder / f"{nominal_name}.txt").write_bytes((corner.folder / "pfd_mid.txt").read_bytes())
    nominal = skews(corner, nominal_name, icp)

    rising, falling, rows = [], [], ["seed,rise_skew_ps,fall_skew_ps"]
    for seed in SEEDS:
        spice.progress(f"trim {code}, seed {seed} of {len(SEEDS)}")
        pfd.run_clean(corner, "mismatch_seed", f"Detector and pump at trim {code}, mismatch seed {seed}",
                      seeded_body(corner, cells, seed, edge, code))
        rise, fall = skews(corner, "pfd_mid", icp)
        rising.append(rise)
        falling.append(fall)
        rows.append(f"{seed},{rise * 1e12:.4f},{fall * 1e12:.4f}")
    (corner.folder / f"mismatch_trim{code}.csv").write_text("\n".join(rows) + "\n")
    return {
        "misalign_3sigma_ps": misalignment(rising, falling) * 1e12,
        "rise_mean_ps": np.mean(rising) * 1e12,
        "rise_sigma_ps": np.std(rising, ddof=1) * 1e12,
        "fall_mean_ps": np.mean(falling) * 1e12,
        "fall_sigma_ps": np.std(falling, ddof=1) * 1e12,
        "nominal_rise_ps": nominal[0] * 1e12,
        "nominal_fall_ps": nominal[1] * 1e12,
        "icp_ua": icp * 1e6,
        "seeds": len(rising),
    }


def worst_code(by_code):
    """The code whose misalignment is the largest, from {code: figures}."""
    if not by_code:
        raise measure.MeasurementError("no trim code was run")
    return max(by_code, key=lambda code: by_code[code]["misalign_3sigma_ps"])


def figures_of(by_code, edge):
    """The row's figure, the worst code's, then every code's figures under its own names."""
    worst = worst_code(by_code)
    printed = {"misalign_3sigma_ps": by_code[worst]["misalign_3sigma_ps"], "trim_worst": worst}
    for code, figures in by_code.items():
        printed |= {f"{name}_trim{code}": value for name, value in figures.items()}
    return printed | {"ref_edge_ps": edge * 1e12}


def main():
    corner = spice.corner_from_environment()
    edge = pfd.reference_edge()
    codes = codes_of(corner)
    spice.progress(f"pump current at VDD/2, {corner.name}, trim {', '.join(map(str, codes))}")
    icp = pump_currents(corner, codes)
    cells = cells_of(corner)
    by_code = {code: code_figures(corner, cells, code, icp[code], edge) for code in codes}
    spice.figures(figures_of(by_code, edge) | {
        "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    })


if __name__ == "__main__":
    spice.bench(main, "mismatch")
