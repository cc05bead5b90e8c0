"""Each device's share of the UP/DN skew at tt and VDD/2, by one threshold offset at a time."""

import argparse
import dataclasses
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pudix import measure, mismatch, spice
from pudix.bench import mismatch as bench, pfd

TOP = 20

# Blocks of the sums by block, by the instance under the bench's top. Any other instance is its own block.
BLOCKS = {
    "xupdrive": "UP pump driver", "xdndrive": "DN pump driver",
    "xupm": "latches", "xups": "latches", "xdnm": "latches", "xdns": "latches",
    "xref": "converters", "xdiv": "converters", "xpon": "converters",
    "xamp": "reset amplifier", "xand": "AND", "xmux": "mux",
    "xpump": "pump", "xreplica": "replica amplifier",
}


@dataclasses.dataclass(frozen=True)
class Contribution:
    path: str
    fins: int
    rise: float
    fall: float

    @property
    def larger(self):
        return max(abs(self.rise), abs(self.fall))


def offset(fins, sigma=mismatch.SIGMA_1FIN):
    """One sigma of a device's threshold offset, with its sign positive."""
    if fins < 1:
        raise mismatch.NetlistError(f"a device of {fins} fins")
    return sigma / np.sqrt(fins)


def root_sum_square(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a root sum of squares needs finite values")
    return float(np.sqrt(np.sum(values ** 2)))


def ranked(contributions, count=TOP):
    """The count largest by the larger of their rising and falling change."""
    return sorted(contributions, key=lambda item: item.larger, reverse=True)[:count]


def block(path):
    """The block that a device path falls in: the detector's instance, or the top instance."""
    parts = path.split(".")
    instance = parts[1] if parts[0] == "xdetector" and len(parts) > 2 else parts[0]
    return BLOCKS.get(instance, instance)


def by_block(contributions):
    """Root sums of squares of the rising and falling changes by block, largest first, with device counts."""
    groups = {}
    for item in contributions:
        groups.setdefault(block(item.path), []).append(item)
    sums = [(name, len(items), root_sum_square([item.rise for item in items]),
             root_sum_square([item.fall for item in items])) for name, items in groups.items()]
    return sorted(sums, key=lambda entry: entry[2] ** 2 + entry[3] ** 2, reverse=True)


def changes(paths, results, nominal):
    """Contributions from each device's (rise, fall) against the nominal pair."""
    if len(paths) != len(results):
        raise measure.MeasurementError(f"{len(results)} results for {len(paths)} devices")
    return [Contribution(path, fins, rise - nominal[0], fall - nominal[1])
            for (path, fins), (rise, fall) in zip(paths, results)]


def run_all(tasks, jobs, work):
    """work(task) for every task on jobs threads. Any failure fails the study, after every task has run."""
    def attempt(task):
        try:
            return work(task), None
        except (spice.SimulationError, measure.MeasurementError) as error:
            return None, f"{task[0]}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(attempt, tasks))
    failures = [failure for _, failure in done if failure]
    if failures:
        raise spice.SimulationError(f"{len(failures)} of {len(tasks)} runs failed ({'; '.join(failures[:5])})")
    return [result for result, _ in done]


def csv_text(contributions):
    rows = ["path,fins,rise_change_ps,fall_change_ps"]
    rows += [f"{item.path},{item.fins},{item.rise * 1e12:.4f},{item.fall * 1e12:.4f}" for item in contributions]
    return "\n".join(rows) + "\n"


def table_text(contributions, sigmas, folder, cpu_minutes):
    """The plain-text table: the largest contributions, then both sums against the seeds' sigmas."""
    rise_rss = root_sum_square([item.rise for item in contributions])
    fall_rss = root_sum_square([item.fall for item in contributions])
    lines = [
        "UP minus DN skew change for each device at +1 sigma (delvtrand of 15 mV / sqrt(fins)),",
        "tt, 25 C, vctrl at VDD/2, nominal wires, schematic. Pump and replica devices are offset in both copies.",
        f"Run folder {folder}, {len(contributions)} devices, {cpu_minutes:.1f} CPU minutes.",
        "",
        f"{'rank':>4}  {'device':<28} {'fins':>4}  {'rising ps':>9}  {'falling ps':>10}",
    ]
    for rank, item in enumerate(ranked(contributions), 1):
        lines.append(f"{rank:>4}  {item.path:<28} {item.fins:>4}  {item.rise * 1e12:>+9.3f}  {item.fall * 1e12:>+10.3f}")
    lines += ["", f"{'root sum of squares':<34} {'rising ps':>9}  {'falling ps':>10}"]
    for name, count, rise, fall in by_block(contributions):
        lines.append(f"{f'{name} ({count})':<34} {rise * 1e12:>9.3f}  {fall * 1e12:>10.3f}")
    lines += [
        f"{'all devices':<34} {rise_rss * 1e12:>9.3f}  {fall_rss * 1e12:>10.3f}",
        f"{'sigma over seeds 1 to 40':<34} {sigmas[0] * 1e12:>9.3f}  {sigmas[1] * 1e12:>10.3f}",
        f"{'ratio':<34} {rise_rss / sigmas[0]:>9.2f}  {fall_rss / sigmas[1]:>10.2f}",
    ]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    jobs = parser.parse_args(arguments).jobs
    if jobs < 1:
        parser.error("--jobs must be at least 1")

    corner = spice.corner_from_environment()
    icp = bench.pump_current(corner)
    cells = bench.cells_of(corner)
    _, instances = bench.split(bench.timed_body(corner, pfd.SOLVER))
    paths = mismatch.devices(cells, instances, bench.SHARED)

    def nominal(instances):
        return mismatch.expanded(cells, instances, lambda path, fins: None, bench.SHARED)

    def single(path, fins):
        return lambda instances: mismatch.one_offset(cells, instances, path, offset(fins), bench.SHARED)

    tasks = [("nominal", "Detector and pump, no offset", bench.offset_body(corner, nominal))]
    tasks += [(f"device-{index:03d}", f"Detector and pump, {path} at +1 sigma", bench.offset_body(corner, single(path, fins)))
              for index, (path, fins) in enumerate(paths, 1)]
    tasks += [(f"seed-{seed:02d}", f"Detector and pump, mismatch seed {seed}", bench.seeded_body(corner, cells, seed))
              for seed in bench.SEEDS]

    numbers = {task[0]: number for number, task in enumerate(tasks, 1)}

    def work(task):
        name, title, body = task
        spice.progress(f"run {numbers[name]} of {len(tasks)}: {title}")
        local = dataclasses.replace(corner, folder=corner.folder / name)
        pfd.run_clean(local, "run", title, body)
        return bench.skews(local, "pfd_mid", icp)

    results = run_all(tasks, jobs, work)
    contributions = changes(paths, results[1:1 + len(paths)], results[0])
    seeds = np.array(results[1 + len(paths):])
    sigmas = np.std(seeds, axis=0, ddof=1)

    cpu_minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    try:
        folder = corner.folder.resolve().relative_to(spice.ROOT)
    except ValueError:
        folder = corner.folder
    (corner.folder / "contributions.csv").write_text(csv_text(contributions))
    (corner.folder / "seeds.csv").write_text("seed,rise_skew_ps,fall_skew_ps\n" + "".join(
        f"{seed},{rise * 1e12:.4f},{fall * 1e12:.4f}\n" for seed, (rise, fall) in zip(bench.SEEDS, seeds)))
    table = table_text(contributions, sigmas, folder, cpu_minutes)
    (corner.folder / "contributions.txt").write_text(table)
    print(table, file=sys.stderr)

    rise_rss = root_sum_square([item.rise for item in contributions])
    fall_rss = root_sum_square([item.fall for item in contributions])
    spice.figures({
        "devices": len(contributions),
        "nominal_rise_ps": results[0][0] * 1e12,
        "nominal_fall_ps": results[0][1] * 1e12,
        "rise_rss_ps": rise_rss * 1e12,
        "fall_rss_ps": fall_rss * 1e12,
        "rise_sigma_ps": sigmas[0] * 1e12,
        "fall_sigma_ps": sigmas[1] * 1e12,
        "rise_rss_ratio": rise_rss / sigmas[0],
        "fall_rss_ratio": fall_rss / sigmas[1],
        "cpu_minutes": cpu_minutes,
    })


if __name__ == "__main__":
    spice.bench(main, "contributions")
