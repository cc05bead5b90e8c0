"""Model bench: block figures at the corner, the controller's cold starts on the model, loop figures and jitter."""

import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from pudix import loopgain, model, spice
from pudix.blocks import Blocks, BlocksError
from pudix.measure import MeasurementError

REFERENCES_HZ = (250e6, 262.5e6, 275e6)
TONES = dict(low=0.25e6, high=110e6, count=48)


@dataclass(frozen=True)
class Calibration:
    blocks: Blocks
    band: int
    trim: int
    vctrl: float
    vc1: float
    phase_offset_s: float
    fref_hz: float


@dataclass(frozen=True)
class Point:
    fref_hz: float
    start: object
    lock: model.Lock
    transfer: model.Transfer
    figures: loopgain.LoopFigures
    neighbours: dict


def cpu_minutes():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def measure_blocks(corner):
    from pudix.bench import blocks

    figures = blocks.measure(corner)
    figures.to_json(corner.folder / "blocks.json")
    return figures


def cold_start(corner, blocks, fref_hz):
    """The controller's cold start on the model. A start that does not lock raises SimulationError."""
    from pudix import cosim

    folder = corner.folder / f"cold_start_{fref_hz / 1e6:g}mhz"
    start = cosim.cold_start(blocks, fref_hz, folder=folder)
    if start.cal_fail or start.timeout or start.lock_time_s is None:
        raise spice.SimulationError(
            f"cold start at {fref_hz / 1e6:g} MHz did not lock (band {start.band}, trim {start.trim}, "
            f"cal_fail {start.cal_fail}, timeout {start.timeout}, status {start.status:#06x}), see {folder}")
    return start


def locked(blocks, start, fref_hz):
    """The model in lock with the controller's codes, from the cold start's final voltages."""
    return model.settle(blocks, start.band, start.trim, fref_hz, vctrl=start.lock_voltage, vc1=start.vc1,
                        cycles=1500)


def calibrate(corner, fref_hz=250e6, blocks=None):
    """Block benches, unless their figures are given, then the controller's cold start on the model: the
    codes and the lock state."""
    try:
        if blocks is None:
            blocks = measure_blocks(corner)
        else:
            blocks.to_json(corner.folder / "blocks.json")
        spice.progress(f"cold start on the model at {fref_hz / 1e6:g} MHz")
        start = cold_start(corner, blocks, fref_hz)
        lock = locked(blocks, start, fref_hz)
    except (model.ModelError, BlocksError) as error:
        raise spice.SimulationError(f"calibration: {error}") from None
    return Calibration(blocks, start.band, start.trim, float(lock.loop.vctrl), float(lock.loop.vc1),
                       lock.phase_offset, fref_hz)


def model_step(calibration, step_s, cycles):
    """The model's phase error (t_div - t_ref) per reference cycle after REF moves early by step_s."""
    try:
        lock = model.settle(calibration.blocks, calibration.band, calibration.trim, calibration.fref_hz,
                            vctrl=calibration.vctrl, vc1=calibration.vc1, cycles=1500)
        return model.step_response(lock, step_s, cycles)
    except model.ModelError as error:
        raise spice.SimulationError(f"model step: {error}") from None


def loop_figures(lock):
    transfer = model.transfer(lock, model.tone_frequencies(lock.fref_hz, **TONES))
    return transfer, loopgain.figures(transfer.freqs, transfer.h)


def measure_point(corner, blocks, fref_hz):
    start = cold_start(corner, blocks, fref_hz)
    lock = locked(blocks, start, fref_hz)
    transfer, figures = loop_figures(lock)

    # The trim codes either side, for the margin against a gain count one high or one low
    neighbours = {}
    for trim in (start.trim - 1, start.trim + 1):
        if 0 <= trim < 8:
            other = model.settle(blocks, start.band, trim, fref_hz, vctrl=lock.loop.vctrl, vc1=lock.loop.vc1,
                                 cycles=1500)
            neighbours[trim] = loop_figures(other)[1]
    return Point(fref_hz, start, lock, transfer, figures, neighbours)


def neighbour(point, trim):
    figures = point.neighbours.get(trim)
    return "none" if figures is None else f"{figures.bandwidth_hz / 1e6:.3f}"


def results_table(corner, blocks, points, failures, jitter_at=None, estimate=None):
    lines = [f"# Model bench at {corner.name}", "",
             f"Block figures from {blocks.generated_by} (model, schematic blocks).", "",
             "| REF (MHz) | Band | Trim | Lock voltage (V) | Lock asserted (us) | Settled (us) | Lock time (us) "
             "| Bandwidth (MHz) | Crossover (MHz) | Phase margin (deg) | Static phase offset (ps) "
             "| Bandwidth at trim -1, +1 (MHz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        start, figures = point.start, point.figures
        lines.append(
            f"| {point.fref_hz / 1e6:g} | {start.band} | {start.trim} | {point.lock.loop.vctrl:.4f} "
            f"| {start.lock_asserted_s * 1e6:.3f} | {start.settled_s * 1e6:.3f} | {start.lock_time_s * 1e6:.3f} "
            f"| {figures.bandwidth_hz / 1e6:.3f} | {figures.crossover_hz / 1e6:.3f} "
            f"| {figures.phase_margin_deg:.2f} | {point.lock.phase_offset * 1e12:.3f} "
            f"| {neighbour(point, start.trim - 1)}, {neighbour(point, start.trim + 1)} |")
    if failures:
        lines += ["", "These did not run to a figure:", ""] + [f"- {failure}" for failure in failures]
    if estimate is not None:
        lines += ["", f"Jitter at {jitter_at / 1e6:g} MHz, the reference with the lowest bandwidth.", "",
                  estimate.table()]
    return "\n".join(lines) + "\n"


def transfer_table(points):
    lines = ["fref_hz,frequency_hz,h_real,h_imag"]
    for point in points:
        lines += [f"{point.fref_hz:.6g},{f:.6g},{h.real:.8g},{h.imag:.8g}"
                  for f, h in zip(point.transfer.freqs, point.transfer.h)]
    return "\n".join(lines) + "\n"


def main():
    from pudix import jitter

    corner = spice.corner_from_environment()
    try:
        blocks = measure_blocks(corner)
    except BlocksError as error:
        raise spice.SimulationError(f"block figures: {error}") from None

    # Every reference is tried, so that one that fails still leaves the others in the table. The cold
    # starts run side by side, each in its own folder.
    def attempt(fref):
        spice.progress(f"cold start and loop figures at {fref / 1e6:g} MHz")
        try:
            return measure_point(corner, blocks, fref), None
        except (spice.SimulationError, MeasurementError, model.ModelError) as error:
            return None, f"{fref / 1e6:g} MHz: {error}"

    with ThreadPoolExecutor(max_workers=len(REFERENCES_HZ)) as pool:
        results = list(pool.map(attempt, REFERENCES_HZ))
    points = [point for point, _ in results if point is not None]
    failures = [failure for _, failure in results if failure is not None]
    if failures:
        (corner.folder / "results.md").write_text(results_table(corner, blocks, points, failures))
        raise spice.SimulationError("; ".join(failures))

    # Jitter where the loop suppresses the ring's own noise least
    worst = min(points, key=lambda point: point.figures.bandwidth_hz)
    spice.progress(f"jitter estimate at {worst.fref_hz / 1e6:g} MHz")
    try:
        estimate = jitter.estimate(corner, blocks, worst.start.band, worst.start.trim, worst.lock.loop.vctrl,
                                   worst.transfer)
    except (jitter.JitterError, BlocksError) as error:
        raise spice.SimulationError(f"jitter estimate: {error}") from None

    (corner.folder / "transfer.csv").write_text(transfer_table(points))
    (corner.folder / "results.md").write_text(results_table(corner, blocks, points, [], worst.fref_hz, estimate))
    for point in points:
        spice.figures({"bandwidth_mhz": point.figures.bandwidth_hz / 1e6,
                       "phase_margin_deg": point.figures.phase_margin_deg,
                       "lock_time_us": point.start.lock_time_s * 1e6})
    spice.figures({"jitter_ps": estimate.jitter_ps, "cpu_minutes": cpu_minutes()})


if __name__ == "__main__":
    spice.bench(main, "model")
