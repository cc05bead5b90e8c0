import dataclasses
from pathlib import Path

import numpy as np
import pytest

from pudix import contributions, mismatch, spice
from pudix.bench import mismatch as bench, pfd
from pudix.measure import MeasurementError

PS = 1e-12
CORNER = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, None, Path("header.spice"), Path("cells.spice"))

CELLS = """
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=1
Np out in vdd vdd pmos_lvt l=20n nfin=4
.ends inv
"""


def offsets(line):
    return [float(word.split("=")[1]) for word in line.split() if word.startswith("delvtrand=")]


def bench_parts():
    texts = [path.read_text() for path in sorted((spice.ROOT / "ip").glob("*.sp"))]
    _, instances = bench.split(bench.timed_body(CORNER, pfd.SOLVER))
    return mismatch.library(*texts), instances


# Which device gets the offset

def test_one_device_takes_its_sigma_and_no_other_moves():
    cells = mismatch.library(CELLS)
    definitions, renamed = mismatch.one_offset(cells, ["Xa a b vdd 0 inv", "Xb b c vdd 0 inv"], "xb.np",
                                               contributions.offset(4))
    moved = [line for line in definitions.split("\n") if "delvtrand" in line]
    assert moved == ["Np out in vdd vdd pmos_lvt l=20n nfin=4 delvtrand=7.500000e-03"]
    assert definitions.index(moved[0]) > definitions.index(".subckt inv__xb ")
    assert renamed == ["Xa a b vdd 0 inv__xa", "Xb b c vdd 0 inv__xb"]


def test_one_sigma_falls_with_the_root_of_the_fins():
    assert contributions.offset(1) == pytest.approx(15e-3)
    assert contributions.offset(4) == pytest.approx(7.5e-3)
    assert contributions.offset(32) == pytest.approx(15e-3 / np.sqrt(32))
    with pytest.raises(mismatch.NetlistError):
        contributions.offset(0)


def test_every_device_of_the_bench_is_listed_once_with_its_fins():
    cells, instances = bench_parts()
    paths = mismatch.devices(cells, instances, bench.SHARED)
    names = [path for path, _ in paths]
    assert len(names) == len(set(names)) == 136 + 73 + 21
    fins = int(mismatch.FINS.findall(next(line for line in cells["cp_drive"].lines if line.startswith("Nla ")))[0])
    assert ("xdetector.xupdrive.nla", fins) in paths and ("xdetector.xdndrive.nla", fins) in paths
    assert ("xpump.nref", 4) in paths and ("xreplica.nib", 4) in paths
    assert not any(name.startswith(("xpump_", "xreplica_", "xbias")) for name in names)


def test_a_pump_device_moves_in_both_copies_alike():
    cells, instances = bench_parts()
    definitions, renamed = mismatch.one_offset(cells, instances, "xpump.nsuv", contributions.offset(32),
                                               bench.SHARED)
    moved = [line for line in definitions.split("\n") if "delvtrand" in line]
    assert len(moved) == 1 and moved[0].startswith("Nsuv ")
    assert offsets(moved[0]) == pytest.approx([15e-3 / np.sqrt(32)], rel=1e-6)
    pumps = {line.split()[0].lower(): line.split()[-1] for line in renamed if "pump" in line.lower()}
    assert pumps == {"xpump_up": "cp__xpump", "xpump_dn": "cp__xpump"}


def test_a_detector_device_moves_on_its_own_side():
    cells, instances = bench_parts()
    definitions, _ = mismatch.one_offset(cells, instances, "xdetector.xdndrive.nla", 1e-3, bench.SHARED)
    moved = [index for index, line in enumerate(definitions.split("\n")) if "delvtrand" in line]
    assert len(moved) == 1
    owner = [line for line in definitions.split("\n")[:moved[0]] if line.startswith(".subckt")][-1]
    assert owner.split()[1] == "cp_drive__xdetector_xdndrive"


def test_an_unknown_device_fails():
    with pytest.raises(mismatch.NetlistError, match="xa.nq"):
        mismatch.one_offset(mismatch.library(CELLS), ["Xa a b vdd 0 inv"], "xa.nq", 1e-3)


# Sums and ranking

def test_root_sum_square_known_answer():
    assert contributions.root_sum_square([3 * PS, -4 * PS]) == pytest.approx(5 * PS)
    assert contributions.root_sum_square([-1.0] * 16) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_root_sum_square_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        contributions.root_sum_square(values)


def item(path, rise, fall):
    return contributions.Contribution(path, 1, rise * PS, fall * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_takes_the_larger_edge_in_either_order(reverse):
    items = [item("a", 0.1, -0.5), item("b", -0.3, 0.2), item("c", 0.4, 0.0), item("d", 0.05, 0.05)]
    items = items[::-1] if reverse else items
    assert [entry.path for entry in contributions.ranked(items, 3)] == ["a", "c", "b"]


@pytest.mark.parametrize("swap", [False, True])
def test_a_large_falling_change_outranks_a_smaller_rising_one(swap):
    rising, falling = item("rising", 0.3, 0.0), item("falling", 0.0, -0.6)
    items = [falling, rising] if swap else [rising, falling]
    assert [entry.path for entry in contributions.ranked(items)] == ["falling", "rising"]


def test_ranking_keeps_twenty():
    items = [item(f"n{index}", index * 0.01, 0.0) for index in range(30)]
    top = contributions.ranked(items)
    assert len(top) == 20 and top[0].path == "n29" and top[-1].path == "n10"


def test_changes_are_taken_from_the_nominal():
    found = contributions.changes([("a", 1), ("b", 2)], [(1.5 * PS, -2.0 * PS), (0.5 * PS, -1.0 * PS)],
                                  (1.0 * PS, -1.5 * PS))
    assert [(entry.path, entry.fins) for entry in found] == [("a", 1), ("b", 2)]
    assert [entry.rise / PS for entry in found] == pytest.approx([0.5, -0.5])
    assert [entry.fall / PS for entry in found] == pytest.approx([-0.5, 0.5])
    with pytest.raises(MeasurementError):
        contributions.changes([("a", 1), ("b", 2)], [(0.0, 0.0)], (0.0, 0.0))


def test_table_and_csv():
    items = [item("xdetector.xupdrive.nla", 0.3, -0.1), item("xpump.nref", 0.0, 0.4)]
    text = contributions.table_text(items, (0.5 * PS, 0.8 * PS), "build/run", 2.5)
    assert "build/run, 2 devices, 2.5 CPU minutes" in text
    rows = [line.split() for line in text.split("\n") if line.strip()[:1].isdigit()]
    assert rows == [["1", "xpump.nref", "1", "+0.000", "+0.400"], ["2", "xdetector.xupdrive.nla", "1", "+0.300", "-0.100"]]
    lines = {line[:34].strip(): line[34:].split() for line in text.split("\n")[-7:] if line.strip()}
    assert lines["root sum of squares"] == ["rising", "ps", "falling", "ps"]
    assert lines["pump (1)"] == ["0.000", "0.400"] and lines["UP pump driver (1)"] == ["0.300", "0.100"]
    assert lines["all devices"] == ["0.300", "0.412"]
    assert lines["sigma over seeds 1 to 40"] == ["0.500", "0.800"]
    assert lines["ratio"] == ["0.60", "0.52"]
    assert contributions.csv_text(items).split("\n")[1] == "xdetector.xupdrive.nla,1,0.3000,-0.1000"


@pytest.mark.parametrize("path, name", [("xdetector.xupdrive.nla", "UP pump driver"), ("xdetector.xdns.nlp", "latches"),
                                        ("xdetector.xpon.nn", "converters"), ("xpump.nref", "pump"),
                                        ("xreplica.nib", "replica amplifier"), ("xdetector.xnew.n1", "xnew")])
def test_block_of_a_path(path, name):
    assert contributions.block(path) == name


@pytest.mark.parametrize("reverse", [False, True])
def test_sums_by_block_largest_first(reverse):
    items = [item("xdetector.xupm.nlp", 0.3, 0.0), item("xdetector.xdns.nlp", -0.4, 0.0),
             item("xpump.nref", 0.1, 0.2), item("xdetector.xamp.no1n", 0.0, -0.6)]
    found = contributions.by_block(items[::-1] if reverse else items)
    assert [(name, count) for name, count, _, _ in found] == [("reset amplifier", 1), ("latches", 2), ("pump", 1)]
    assert found[1][2] == pytest.approx(0.5 * PS) and found[1][3] == 0.0
    assert found[2][2:] == pytest.approx((0.1 * PS, 0.2 * PS))


# Runs

def test_a_failed_run_fails_the_study_after_every_run():
    seen = []

    def work(task):
        seen.append(task[0])
        if task[0] == "b":
            raise spice.SimulationError("timestep too small")
        return task[1]

    with pytest.raises(spice.SimulationError, match="b: timestep too small"):
        contributions.run_all([("a", 1), ("b", 2), ("c", 3)], 2, work)
    assert sorted(seen) == ["a", "b", "c"]
    assert contributions.run_all([("a", 1), ("c", 3)], 2, work) == [1, 3]


def table_file(folder, up, dn):
    time = np.arange(0, 4000) * 1e-12
    rows = ["time i(vctrl_up) i(vctrl_dn)"] + [f"{t:.6e} {u:.6e} {d:.6e}" for t, u, d in zip(time, up(time), dn(time))]
    (folder / "pfd_mid.txt").write_text("\n".join(rows) + "\n")


def pulses(time, rise_at, fall_at, sign):
    current = np.zeros_like(time)
    for start, stop in zip(rise_at, fall_at):
        current[(time > start) & (time < stop)] = sign * 50e-6
    return current


def test_skews_of_a_known_run(tmp_path):
    corner = dataclasses.replace(CORNER, folder=tmp_path)
    table_file(tmp_path, lambda t: pulses(t, [1000.5e-12, 3000.5e-12], [1100.5e-12, 3100.5e-12], 1),
               lambda t: pulses(t, [998.5e-12, 2998.5e-12], [1103.5e-12, 3103.5e-12], -1))
    rise, fall = bench.skews(corner, "pfd_mid", 50e-6)
    assert rise == pytest.approx(2 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(-3 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("garble", ["missing", "words", "column", "one pulse"])
def test_a_missing_or_garbled_run_output_fails(tmp_path, garble):
    corner = dataclasses.replace(CORNER, folder=tmp_path)
    table_file(tmp_path, lambda t: pulses(t, [1000.5e-12, 3000.5e-12], [1100.5e-12, 3100.5e-12], 1),
               lambda t: pulses(t, [998.5e-12, 2998.5e-12], [1103.5e-12, 3103.5e-12], -1))
    path = tmp_path / "pfd_mid.txt"
    text = path.read_text()
    if garble == "missing":
        path.unlink()
    elif garble == "words":
        path.write_text(text.replace("\n1.000000e-10", "\nnan-ish"))
    elif garble == "column":
        path.write_text(text.replace("i(vctrl_dn)", "i(vctrl)"))
    else:
        table_file(tmp_path, lambda t: pulses(t, [1000.5e-12], [1100.5e-12], 1),
                   lambda t: pulses(t, [998.5e-12], [1103.5e-12], -1))
    with pytest.raises((spice.SimulationError, MeasurementError)):
        bench.skews(corner, "pfd_mid", 50e-6)
