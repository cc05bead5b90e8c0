import math
import json
import re
import shutil
from pathlib import Path

import pytest

from pudix import datasheet
from pudix.bench import pfd
from pudix.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
LIMITS = CASES / "limits.toml"
PENDING = CASES / "pending"


def runs(folder=CASES):
    return datasheet.load(folder / "nominal", "case A", "nominal"), datasheet.load(folder / "double", "case B", "double")


def specs():
    return datasheet.specs(LIMITS)


def line(lines, name, point):
    return next(line for line in lines if line["spec"].limit.name == name and line["point"] == point)


def copy(tmp_path):
    for run in ("nominal", "double"):
        shutil.copytree(CASES / run, tmp_path / run)
    return tmp_path


def generate(folder, output, pending=PENDING):
    return datasheet.main([str(folder / "nominal"), str(folder / "double"), "--nominal-name", "case A",
                           "--double-name", "case B", "--limits", str(LIMITS), "--pending", str(pending),
                           "--output", str(output)])


# Rows

def test_every_point_of_a_row_with_both_runs_side_by_side():
    lines = datasheet.row_lines(specs(), *runs())
    skew = line(lines, "skew", "ss")
    assert skew["values"] == [3.5, 4.5]
    assert skew["source"] == "schematic"
    limit = skew["spec"].limit
    assert datasheet.figure_cell(limit, 3.5) == "3.5, pass"
    assert datasheet.figure_cell(limit, 4.5) == "4.5, **missed**"
    assert line(lines, "overlap", "ss, -40 °C, 0.665 V")["values"] == [6.0, 6.0]
    assert len([line for line in lines if line["spec"].limit.name == "overlap"]) == 18


def test_model_points_are_named_by_reference_only_when_every_run_printed_three():
    lines = datasheet.row_lines(specs(), *runs())
    assert line(lines, "bandwidth", "tt, REF 262.5 MHz")["values"] == [11.0, 10.9]
    assert line(lines, "bandwidth", "ss, #2")["values"] == [9.0, 8.6]
    assert line(lines, "bandwidth", "ss, #3")["values"] == [None, 9.1]


def test_source_follows_the_netlist_column_and_the_bench():
    by_name = {spec.limit.name: spec for spec in specs()}
    assert datasheet.source(by_name["bandwidth"], {"schematic"}) == "model"
    assert datasheet.source(by_name["model_agreement"], {"schematic"}) == "schematic and model"
    assert datasheet.source(by_name["logic_bench"], {"configured"}) == "RTL against the model"
    assert datasheet.source(by_name["hold_slack_fast"], {"configured"}) == "RTL, placed and routed"
    for spec, netlist in ((by_name["skew"], {"configured"}), (by_name["logic_bench"], {"schematic"}),
                          (by_name["skew"], {"schematic", "configured"})):
        with pytest.raises(DatasheetError):
            datasheet.source(spec, netlist)


def test_missed_rows_carry_the_reason_of_the_open_items_list():
    found = {spec.limit.name: (which, reason) for spec, which, reason in
             datasheet.misses(specs(), *runs(), datasheet.pending_entries(PENDING))}
    assert found["misalignment"][0] == "both runs"
    assert found["misalignment"][1].startswith("4.1 ps with nominal wires")
    assert found["skew"] == ("the doubled-wire run", "4.5 ps at ss with doubled wires: the pump drivers see the added load")
    assert found["spur"][1] == "the spur measurement is not in these cases"
    assert "jitter_stretch" not in found and "overlap" not in found


def test_a_variant_key_covers_only_its_own_run():
    entries = datasheet.pending_entries(PENDING)
    assert datasheet.pending_reason(entries, "pudix-nominal", "skew") is None
    assert datasheet.pending_reason(entries, "pudix-double", "skew").startswith("4.5 ps")
    assert datasheet.pending_reason([("pudix-*:spec:sk*", "a reason here")], "pudix-double", "skew") == "a reason here"


def test_a_miss_without_an_open_item_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("\n".join(line for line in PENDING.read_text().split("\n") if "spec:skew" not in line))
    with pytest.raises(DatasheetError, match="skew"):
        datasheet.misses(specs(), *runs(), datasheet.pending_entries(pending))


def test_a_report_that_passes_a_missed_figure_fails(tmp_path):
    report = copy(tmp_path) / "double" / "report.json"
    text = json.loads(report.read_text())
    for item in text["checks"]["spec"]["items"]:
        if item["name"] == "skew":
            item["status"] = "pass"
    report.write_text(json.dumps(text))
    with pytest.raises(DatasheetError, match="skew"):
        datasheet.row_lines(specs(), *runs(tmp_path))


def test_stretch_rows_are_judged_but_need_no_open_item():
    lines = datasheet.row_lines(specs(), *runs())
    jitter = line(lines, "jitter_stretch", "ss")
    assert datasheet.figure_cell(jitter["spec"].limit, jitter["values"][0]) == "2.5, **missed (stretch)**"
    assert datasheet.figure_cell(jitter["spec"].limit, jitter["values"][1]) == "1.9, pass (stretch)"


# Variant order

def test_runs_given_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(DatasheetError, match="not the nominal-wire run"):
        datasheet.load(CASES / "double", "case B", "nominal")
    assert datasheet.main([str(CASES / "double"), str(CASES / "nominal"), "--nominal-name", "a", "--double-name", "b",
                           "--limits", str(LIMITS), "--pending", str(PENDING), "--output", str(tmp_path / "x.rst")]) == 1
    assert not (tmp_path / "x.rst").exists()


# Power, output clock and controller

def test_block_power_at_tt_adds_up_to_the_power_row():
    nominal, double = runs()
    power = datasheet.block_power(double)
    assert power["power_pump_mw"] == pytest.approx(0.07)
    assert sum(power[f"power_{block}_mw"] for block in datasheet.BLOCKS) == pytest.approx(1.45)
    assert datasheet.block_power(nominal)["power_detector_mw"] == pytest.approx(0.30)


def test_output_clock_at_every_corner():
    nominal, double = runs()
    assert datasheet.loop_figures(nominal, "ss", list(datasheet.OUTPUT_CLOCK)) == \
        {"out_duty_pct": 48.1, "out_rise_ps": 18.6, "out_fall_ps": 16.2}
    assert datasheet.loop_figures(double, "ff", ["out_fall_ps"]) == {"out_fall_ps": 9.9}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("power_ring_mw = 0.4\n", ""),
    lambda text: text.replace("power_ring_mw = 0.4", "power_ring_mw = lots"),
    lambda text: text.replace("power_ring_mw = 0.4", "power_ring_mw = nan"),
    lambda text: text.replace("power_ring_mw = 0.4", "power_ring_mw ="),
    lambda text: text + "power_ring_mw = 0.4\n",
    lambda text: text.replace("power_mw = 1.4", "power_mw = 1.5"),
])
def test_a_missing_or_garbled_block_figure_fails(tmp_path, change):
    log = copy(tmp_path) / "nominal" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(DatasheetError):
        datasheet.block_power(runs(tmp_path)[0])


@pytest.mark.parametrize("missing", ["spec/loop/ss", "spec/flow/tt/command.log", "spec/ring/ss_temp_125_vdd_0.665/tuning.csv",
                                     "report.json", "spec/values.csv"])
def test_a_missing_file_fails(tmp_path, missing):
    path = copy(tmp_path) / "nominal" / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    assert generate(tmp_path, tmp_path / "out.rst") == 1
    assert not (tmp_path / "out.rst").exists()


# Temperature drift

def drifts(corner, vdd, folder=CASES):
    tables = datasheet.ring_tables(runs(folder)[0], specs())[corner, vdd]
    return [datasheet.band_drift(tables, band) for band in datasheet.bands_in_use(tables)]


def test_band_drift_against_the_half_fine_range():
    tt, ss = drifts("tt", 0.7), drifts("ss", 0.665)
    assert [drift["band"] for drift in tt] == [1, 2, 3]
    assert [drift["band"] for drift in ss] == [1, 2]
    assert tt[0]["moves"] == pytest.approx([2.0, 2.0])
    assert ss[0]["moves"] == pytest.approx([-5.0, -5.0])
    assert ss[1]["moves"] == pytest.approx([-6.0, -6.0])
    assert tt[0]["half"] == pytest.approx(0.4 / 8.8 * 100)
    assert ss[0]["held"] == pytest.approx((4.10e9 * 1.025, 4.45e9 * 0.975))


@pytest.mark.parametrize("order", [1, -1])
def test_least_room_in_either_band_order(order):
    room, target, _ = datasheet.least_room(drifts("tt", 0.7)[::order])
    assert target == pytest.approx((4.35e9 * 0.99 + 4.20e9 * 1.01) / 2)
    assert room == pytest.approx((4.35e9 * 0.99 - target) / target * 100)
    room, target, _ = datasheet.least_room(drifts("ss", 0.665)[::order])
    assert room < 0
    assert target == pytest.approx((4.20e9 * 0.97 + 4.10e9 * 1.025) / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_move_is_picked_in_either_band_order(tmp_path, order):
    text = copy(tmp_path)
    for temp in (-40, 25, 125):
        table = text / "nominal" / "spec" / "ring" / f"ss_temp_{temp}_vdd_0.665" / "tuning.csv"
        lines = table.read_text().split("\n")
        if order < 0:
            lines[2], lines[3] = lines[3].replace("2,", "1,", 1), lines[2].replace("1,", "2,", 1)
        table.write_text("\n".join(lines))
    summary = "\n".join(datasheet.drift_text(runs(tmp_path)[0], specs(), ["tt", "ss", "ff"]))
    assert f"-6 (band {2 if order > 0 else 1})" in summary
    assert "**not held**" in summary


@pytest.mark.parametrize("row", ["1,4.1e9,nan,0.15,0.515", "1,4.1e9,4.0e9,0.15,0.515", "1,4.1e9,4.4e9",
                                 "3,4.1e9,4.4e9,0.15,0.515", "one,4.1e9,4.4e9,0.15,0.515"])
def test_a_garbled_tuning_table_fails(tmp_path, row):
    table = copy(tmp_path) / "nominal" / "spec" / "ring" / "tt_temp_25_vdd_0.7" / "tuning.csv"
    lines = table.read_text().split("\n")
    lines[2] = row
    table.write_text("\n".join(lines))
    with pytest.raises(DatasheetError):
        datasheet.ring_tables(runs(tmp_path)[0], specs())


# Supplies

def swap_bands(table, first=1, second=2):
    lines = table.read_text().split("\n")
    cells = {band: lines[band + 1].split(",") for band in (first, second)}
    lines[first + 1] = ",".join([str(first), *cells[second][1:]])
    lines[second + 1] = ",".join([str(second), *cells[first][1:]])
    table.write_text("\n".join(lines))


def summary_rows(text):
    """Cells of each row of the drift summary."""
    table = text.split("Temperature drift by corner and supply")[1].split(".. list-table::")[0]
    return [[cell.strip() for cell in row.split("     - ")] for row in table.split("   * - ")[2:]]


def test_a_ring_point_reads_its_temperature_and_supply():
    assert datasheet.point_label("ss temp=125 vdd=0.665", 1, [1], "ring") == "ss, 125 °C, 0.665 V"
    assert datasheet.ring_point("tt temp=-40 vdd=0.735") == ("tt", 0.735, -40.0)
    lines = datasheet.row_lines(specs(), *runs())
    assert line(lines, "overlap", "tt, -40 °C, 0.735 V")["values"] == [10.5, 10.2]
    assert line(lines, "overlap", "tt, -40 °C, 0.665 V")["values"] == [9.5, 9.5]


def test_band_drift_at_each_supply():
    low, high = drifts("tt", 0.665), drifts("tt", 0.735)
    assert [drift["band"] for drift in low] == [1, 2]
    assert [drift["band"] for drift in high] == [1, 2, 3]
    assert low[0]["moves"] == pytest.approx([4.0, 4.0])
    assert high[0]["moves"] == pytest.approx([1.0, 0.5])
    assert low[0]["held"] == pytest.approx((4.10e9 * 1.02, 4.50e9 * 0.98))
    assert high[0]["held"] == pytest.approx((4.30e9 * 1.005, 4.70e9 * 0.9975))


@pytest.mark.parametrize("order", [1, -1])
def test_drift_rows_by_corner_then_supply_with_each_supplys_own_worst(tmp_path, order):
    # Band 1 moves most at 0.665 V and band 2 at 0.735 V, until the two bands trade places
    folder = copy(tmp_path)
    if order < 0:
        for vdd in ("0.665", "0.735"):
            for temp in (-40, 25, 125):
                swap_bands(folder / "nominal" / "spec" / "ring" / f"tt_temp_{temp}_vdd_{vdd}" / "tuning.csv")
    rows = summary_rows("\n".join(datasheet.drift_text(runs(folder)[0], specs(), ["tt", "ss", "ff"])))
    assert [row[:2] for row in rows] == [["tt", "0.665"], ["tt", "0.7"], ["tt", "0.735"],
                                         ["ss", "0.665"], ["ss", "0.7"], ["ss", "0.735"]]
    first, second = (1, 2) if order > 0 else (2, 1)
    assert rows[0][3] == f"+4 (band {first})"
    assert rows[1][3] == "+2 (band 1)"
    assert rows[2][3] == f"+1.5 (band {second})"
    assert [row[3] for row in rows[3:]] == ["-6 (band 2)", "-4 (band 1)", "-3 (band 1)"]


def add_point(folder, where, like="tt temp=25 vdd=0.7"):
    """A ring point in values.csv with a tuning table of its own, copied from another point's."""
    ring = folder / "nominal" / "spec" / "ring"
    (ring / re.sub(r"[^\w.+-]", "_", where)).mkdir()
    shutil.copy(ring / re.sub(r"[^\w.+-]", "_", like) / "tuning.csv", ring / re.sub(r"[^\w.+-]", "_", where))
    values = folder / "nominal" / "spec" / "values.csv"
    values.write_text(values.read_text() + f"overlap,{where},11,%,schematic\n")


def remove_point(folder, where):
    values = folder / "nominal" / "spec" / "values.csv"
    lines = values.read_text().split("\n")
    values.write_text("\n".join(line for line in lines if not line.startswith(f"overlap,{where},")))
    shutil.rmtree(folder / "nominal" / "spec" / "ring" / re.sub(r"[^\w.+-]", "_", where))


@pytest.mark.parametrize("added, removed, message", [
    (["tt temp=25 vdd=0.7 cload=1p"], [], "not one corner"),
    (["tt temp=25 temp=125 vdd=0.7"], [], "not one corner"),
    (["tt vdd=0.7"], [], "no temperature"),
    (["tt temp=hot vdd=0.7"], [], "gives temp=hot"),
    (["tt temp=25 vdd=-0.7"], [], "gives vdd=-0.7"),
    (["temp=25 vdd=0.7"], [], "names no corner"),
    (["tt temp=25 vdd=0.70"], [], "are both tt at 0.7 V and 25 °C"),
    (["tt temp=25"], [], "are both tt at 0.7 V and 25 °C"),
    ([], ["tt temp=25 vdd=0.735"], "tt at 0.735 V at -40, 125 °C only"),
    ([], ["tt temp=-40 vdd=0.735", "tt temp=125 vdd=0.735"], "tt at 0.735 V at 25 °C only"),
    ([], ["ss temp=-40 vdd=0.7"], "different temperatures"),
])
def test_a_garbled_or_missing_ring_point_fails(tmp_path, added, removed, message):
    folder = copy(tmp_path)
    for where in added:
        add_point(folder, where)
    for where in removed:
        remove_point(folder, where)
    with pytest.raises(DatasheetError, match=message):
        datasheet.ring_tables(runs(folder)[0], specs(), datasheet.supplies(LIMITS))


@pytest.mark.parametrize("temps", [(125,), (-40, 25, 125)])
def test_tables_with_different_band_counts_fail(tmp_path, temps):
    folder = copy(tmp_path)
    for temp in temps:
        table = folder / "nominal" / "spec" / "ring" / f"tt_temp_{temp}_vdd_0.735" / "tuning.csv"
        table.write_text("\n".join(table.read_text().split("\n")[:-2]) + "\n")
    with pytest.raises(DatasheetError, match="numbers of bands"):
        datasheet.ring_tables(runs(folder)[0], specs())


def old_style(folder):
    """The cases as runs made before the supply sweep: ring points at their corner's own supply, with no vdd."""
    own = {"tt": "0.7", "ss": "0.665"}
    for run in ("nominal", "double"):
        spec = folder / run / "spec"
        lines = []
        for text in (spec / "values.csv").read_text().split("\n"):
            point = re.fullmatch(r"(overlap,(\w+) temp=\S+) vdd=([\d.]+)(,.*)", text)
            if point is None:
                lines.append(text)
            elif point[3] == own[point[2]]:
                lines.append(point[1] + point[4])
        (spec / "values.csv").write_text("\n".join(lines))
        for table in (spec / "ring").iterdir():
            name, _, vdd = table.name.rpartition("_vdd_")
            if vdd == own[name.split("_")[0]]:
                table.rename(table.with_name(name))
            else:
                shutil.rmtree(table)
    return folder


def test_an_old_style_run_is_read_at_each_corners_own_supply(tmp_path):
    folder = old_style(copy(tmp_path))
    own = datasheet.supplies(LIMITS)
    assert own == {"tt": 0.7, "ss": 0.665, "ff": 0.735}
    tables = datasheet.ring_tables(runs(folder)[0], specs(), own)
    new = datasheet.ring_tables(runs()[0], specs())
    assert tables == {("tt", 0.7): new["tt", 0.7], ("ss", 0.665): new["ss", 0.665]}
    with pytest.raises(DatasheetError, match="no vdd"):
        datasheet.ring_tables(runs(folder)[0], specs())
    with pytest.raises(DatasheetError, match="no supply for ss"):
        datasheet.ring_tables(runs(folder)[0], specs(), {"tt": 0.7})
    assert generate(folder, tmp_path / "old.rst") == 0
    rows = summary_rows((tmp_path / "old.rst").read_text())
    assert [row[:4] for row in rows] == [["tt", "0.7", "1 to 3", "+2 (band 1)"], ["ss", "0.665", "1 to 2", "-6 (band 2)"]]


def test_a_corner_with_a_garbled_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("vdd = 0.665\n", 'vdd = "low"\n'))
    with pytest.raises(DatasheetError, match="vdd"):
        datasheet.supplies(limits)


# The generated file

def test_generated_file_names_its_command_and_runs(tmp_path):
    output = tmp_path / "figures.rst"
    assert generate(CASES, output) == 0
    text = output.read_text()
    first = text.split("\n")[0]
    assert first.startswith(".. Generated by ``python3 -m pudix.datasheet ")
    assert "--nominal-name 'case A'" in first and "pudix-nominal (case A)" in first and "pudix-double (case B)" in first
    for name in ("runs", "rows", "detector", "power", "output", "spur", "drift", "controller", "times"):
        assert text.count(f".. begin {name}\n") == 1 and text.count(f".. end {name}\n") == 1
    assert "the pump drivers see the added load" in text
    times = text.split(".. begin times")[1]
    loop = times.split("* - loop")[1].split("* -")[0]
    assert "- 18 to 20.5" in loop and "- 58" in loop


@pytest.mark.parametrize("spur, floor, cell", [(-94.1, -92.0, "below the floor (-92)"),
                                               (-92.0, -94.1, "-92 (floor -94.1)")])
def test_a_spur_under_its_floor_is_given_as_below_it(spur, floor, cell):
    assert datasheet.spur_cell(spur, floor) == cell


def test_spur_table_reads_both_figures_at_every_corner(tmp_path):
    output = tmp_path / "figures.rst"
    assert generate(CASES, output) == 0
    spur = output.read_text().split(".. begin spur")[1].split(".. end spur")[0]
    assert "* - tt\n     - below the floor (-92)\n     - below the floor (-92)" in spur
    assert "* - ss\n     - -85.4 (floor -96.5)\n     - -86 (floor -96.5)" in spur


def test_a_loop_log_without_the_floor_fails(tmp_path):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    log = cases / "nominal" / "spec" / "loop" / "ff" / "command.log"
    log.write_text(log.read_text().replace("spur_floor_dbc = -99\n", ""))
    assert generate(cases, tmp_path / "x.rst") == 1


def test_every_part_that_the_datasheet_includes_is_generated(tmp_path):
    output = tmp_path / "figures.rst"
    assert generate(CASES, output) == 0
    text = output.read_text()
    # The datasheet and the verification document between them include every part once or more
    doc = Path(__file__).parents[1] / "doc"
    hand = (doc / "datasheet.rst").read_text() + (doc / "verification.rst").read_text()
    markers = sorted({line.split(":", 2)[2].strip() for line in hand.split("\n")
                      if line.strip().startswith((":start-after:", ":end-before:"))})
    assert len(markers) == 20
    assert all(f"\n{marker}\n" in text for marker in markers)


def test_generated_text_cites_no_document_outside_the_repository(tmp_path):
    output = tmp_path / "figures.rst"
    assert generate(CASES, output) == 0
    text = output.read_text().lower()
    for outside in (r"\barchitecture\b", r"\bthe plan\b", r"design-review", r"specification\.md"):
        assert not re.search(outside, text), outside
    assert "the ip's own design targets" in text.split(".. begin output")[1]


# Jitter by source
def test_jitter_table_gives_each_source_at_each_corner():
    nominal, double = runs()
    table = datasheet.model_jitter(nominal, "ff")
    assert table.total_ps == pytest.approx(2.007)
    assert table.carrier_hz == pytest.approx(3.9909e9)
    assert table.sources["mirror gate filter resistor (v2i Rflt) into iring"] == pytest.approx(1.3)
    assert table.sources["reference"] is None
    assert datasheet.model_jitter(double, "ss").sources["R1 thermal noise"] == pytest.approx(0.5)


def test_figure_of_merit_follows_its_definition():
    # 1 ps at 1 mW is -240 dB, and ten times the power adds 10 dB
    assert datasheet.figure_of_merit(1e-12, 1.0) == pytest.approx(-240.0)
    assert datasheet.figure_of_merit(1e-12, 10.0) == pytest.approx(-230.0)
    assert datasheet.figure_of_merit(2e-12, 1.0) == pytest.approx(-240 + 20 * 0.30103, abs=1e-4)
    with pytest.raises(DatasheetError):
        datasheet.figure_of_merit(1e-12, 0.0)


def test_jitter_part_names_both_totals_and_the_figure_of_merit():
    nominal, double = runs()
    text = "\n".join(datasheet.jitter_text(nominal, double))
    assert "     - 1.552\n     - 1.396\n     - 2.007" in text
    assert "     - 1.560\n     - 1.407\n     - 2.012" in text
    # tt in the nominal case: 1.552 ps with 1.4 mW, and with the controller's 86.2 uW
    assert f"is {10 * math.log10(1.552e-12 ** 2 * 1.4):.1f} dB" in text
    assert f"and {10 * math.log10(1.552e-12 ** 2 * 1.4862):.1f} dB" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace("| 1.300 |", "| 2.600 |"),
    lambda text: text.replace("| 1.300 |", "| lots |"),
    lambda text: text.replace("Random jitter", "Jitter"),
    lambda text: text.replace("| R1 thermal noise | filter, Kvco / f, 1 - H | 0.300 | 2.2% |\n", ""),
    lambda text: text + "| R1 thermal noise | filter, Kvco / f, 1 - H | 0.300 | 2.2% |\n",
    lambda text: text + "a line that is no row\n",
    lambda text: "",
])
def test_a_missing_or_garbled_jitter_table_fails(tmp_path, change):
    path = copy(tmp_path) / "nominal" / "spec" / "model" / "ff" / "jitter_sources.md"
    path.write_text(change(path.read_text()))
    with pytest.raises(DatasheetError):
        datasheet.model_jitter(runs(tmp_path)[0], "ff")


def test_a_table_that_differs_from_the_printed_figure_fails(tmp_path):
    log = copy(tmp_path) / "double" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("jitter_ps = 1.56", "jitter_ps = 1.66"))
    with pytest.raises(DatasheetError):
        datasheet.model_jitter(runs(tmp_path)[1], "tt")


def test_runs_that_list_other_sources_fail(tmp_path):
    path = copy(tmp_path) / "double" / "spec" / "model" / "ss" / "jitter_sources.md"
    path.write_text(path.read_text().replace("R1 thermal noise", "R2 thermal noise"))
    with pytest.raises(DatasheetError):
        datasheet.jitter_text(*runs(tmp_path))


def test_the_pump_row_is_one_source_whatever_its_on_time():
    nominal, double = runs()
    assert datasheet.model_jitter(nominal, "ss").pump_on_pct == pytest.approx(1.95)
    assert datasheet.model_jitter(double, "ff").pump_on_pct == pytest.approx(0.95)
    assert datasheet.model_jitter(nominal, "tt").sources[datasheet.PUMP_LABEL] == pytest.approx(0.1)
    text = "\n".join(datasheet.jitter_text(nominal, double))
    assert "1.25%, 1.95% and 0.92% of the reference cycle at tt, ss and ff" in text


def test_a_pump_row_without_its_on_time_fails(tmp_path):
    path = copy(tmp_path) / "nominal" / "spec" / "model" / "ss" / "jitter_sources.md"
    path.write_text(path.read_text().replace("pump, gated by 1.95% on-time", "pump, gated by its on-time"))
    with pytest.raises(DatasheetError):
        datasheet.jitter_text(*runs(tmp_path))


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_sources_in_another_order_are_the_same_sources(tmp_path, corner):
    path = copy(tmp_path) / "nominal" / "spec" / "model" / corner / "jitter_sources.md"
    lines = path.read_text().split("\n")
    rows = [index for index, line in enumerate(lines) if line.startswith("| ") and "Source" not in line]
    lines[rows[0]], lines[rows[1]] = lines[rows[1]], lines[rows[0]]
    path.write_text("\n".join(lines))
    nominal, double = runs(tmp_path)
    text = "\n".join(datasheet.jitter_text(nominal, double))
    first = text.index("ring devices, white")
    assert (text.index("mirror gate filter resistor") > first) == (corner == "ff")


# Detector by trim code and control voltage

def table_cells(lines, title):
    """Cells of each row of the list table with the given title, without its header row."""
    block = "\n".join(lines).split(f".. list-table:: {title}\n")[1].split("\n\n")[1]
    return [[cell.strip() for cell in row.split("     - ")] for row in block.split("   * - ")[2:]]


def every_mismatch_corner(folder):
    """The cases with the misalignment row judged at ss and ff too, whose mismatch logs the cases hold."""
    for run, values in (("nominal", {"ss": 7.12, "ff": 2.45}), ("double", {"ss": 7.4, "ff": 2.6})):
        path = folder / run / "spec" / "values.csv"
        path.write_text(path.read_text() + "".join(f"misalignment,{corner},{value},ps,schematic\n"
                                                   for corner, value in values.items()))
    return folder


def edit(path, change):
    """Change a case file, which the change must alter."""
    text = path.read_text()
    assert change(text) != text
    path.write_text(change(text))


def test_misalignment_by_trim_code_at_each_corner(tmp_path):
    lines = datasheet.misalignment_text(*runs(every_mismatch_corner(copy(tmp_path))), specs())
    nominal = table_cells(lines, "Misalignment by trim code in the nominal-wire run pudix-nominal")
    assert nominal == [["tt", "3", "46.25", "4.10", "+0.25 ± 1.02", "+1.28 ± 0.94", "+1.57"],
                       ["ss", "5", "70.28", "3.79", "+0.40 ± 0.90", "+1.30 ± 0.83", "+1.45"],
                       ["ss", "6", "84.61", "**7.12**", "+0.62 ± 1.10", "+2.20 ± 1.64", "+2.31"],
                       ["ff", "1", "31.73", "2.45", "-0.12 ± 0.71", "+0.86 ± 0.53", "+0.92"]]
    double = table_cells(lines, "Misalignment by trim code in the doubled-wire run pudix-double")
    assert double[2] == ["ss", "6", "84.6", "**7.40**", "+0.66 ± 1.13", "+2.30 ± 1.70", "+2.42"]
    assert double[3][3] == "2.60"


def test_misalignment_text_gives_the_benchs_own_setup():
    text = " ".join(datasheet.misalignment_text(*runs(), specs()))
    assert "each of 40 fixed seeds" in text
    assert "with 20 ps edges through 200 Ω" in text
    assert "for a 250 to 275 MHz reference, which is 3 at tt, 5 and 6 at ss and 1 at ff." in text
    assert "The ``misalignment`` row takes the worst code" in text


def swap_codes(text):
    for old, new in (("_trim5 =", "_trimX ="), ("_trim6 =", "_trim5 ="), ("_trimX =", "_trim6 =")):
        text = text.replace(old, new)
    return text.replace("trim_worst = 6", "trim_worst = 5")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_code_is_the_larger_in_either_order(tmp_path, order):
    folder = every_mismatch_corner(copy(tmp_path))
    if order < 0:
        edit(folder / "nominal" / "spec" / "mismatch" / "ss" / "command.log", swap_codes)
    by_code, worst = datasheet.trim_figures(runs(folder)[0], "ss")
    assert worst == (6 if order > 0 else 5)
    assert by_code[worst]["misalign_3sigma_ps"] == 7.12
    rows = table_cells(datasheet.misalignment_text(*runs(folder), specs()),
                       "Misalignment by trim code in the nominal-wire run pudix-nominal")
    assert [row[1:4] for row in rows if row[0] == "ss"] == \
        ([["5", "70.28", "3.79"], ["6", "84.61", "**7.12**"]] if order > 0 else
         [["5", "84.61", "**7.12**"], ["6", "70.28", "3.79"]])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trim_worst = 6", "trim_worst = 5"),
    lambda text: text.replace("trim_worst = 6", "trim_worst = 4"),
    lambda text: text.replace("trim_worst = 6", "trim_worst = 5.5"),
    lambda text: text.replace("misalign_3sigma_ps = 7.12", "misalign_3sigma_ps = 3.79"),
    lambda text: text.replace("misalign_3sigma_ps_trim5 = 3.79", "misalign_3sigma_ps_trim5 = 7.5"),
    lambda text: text + "misalign_3sigma_ps_trim4 = 1\n",
    lambda text: text.replace("seeds_trim5 = 40", "seeds_trim5 = 20"),
    lambda text: text.replace("ref_edge_ps = 20", "ref_edge_ps = 100"),
    lambda text: text.replace("icp_ua_trim6 = 84.61", "icp_ua_trim6 = -84.61"),
    lambda text: text.replace("fall_sigma_ps_trim6 = 1.64", "fall_sigma_ps_trim6 = -1.64"),
])
def test_a_mismatch_log_that_does_not_add_up_fails(tmp_path, change):
    folder = copy(tmp_path)
    edit(folder / "nominal" / "spec" / "mismatch" / "ss" / "command.log", change)
    with pytest.raises(DatasheetError):
        datasheet.trim_figures(runs(folder)[0], "ss")


@pytest.mark.parametrize("change", [
    None,
    lambda text: text.replace("fall_sigma_ps_trim3 = 0.94\n", ""),
    lambda text: text.replace("trim_worst = 3\n", ""),
    lambda text: text.replace("icp_ua_trim3 = 46.25", "icp_ua_trim3 = lots"),
    lambda text: text.replace("icp_ua_trim3 = 46.25", "icp_ua_trim3 = nan"),
    lambda text: text.replace("rise_mean_ps_trim3 = 0.25", "rise_mean_ps_trim3 ="),
    lambda text: text + "nominal_fall_ps_trim3 = 1.57\n",
    lambda text: text.replace("= 4.1\n", "= 4.2\n"),
])
def test_a_missing_or_garbled_mismatch_log_fails(tmp_path, change):
    log = copy(tmp_path) / "nominal" / "spec" / "mismatch" / "tt" / "command.log"
    log.unlink() if change is None else edit(log, change)
    with pytest.raises(DatasheetError):
        datasheet.detector_text(*runs(tmp_path), specs())
    assert generate(tmp_path, tmp_path / "out.rst") == 1


@pytest.mark.parametrize("rows", [{"nominal": "misalignment,ss,7.12,ps,schematic\n"},
                                  {"nominal": "misalignment,sf,3,ps,schematic\n",
                                   "double": "misalignment,sf,3,ps,schematic\n"}])
def test_a_mismatch_point_of_one_run_only_or_without_codes_fails(tmp_path, rows):
    folder = copy(tmp_path)
    for run, row in rows.items():
        edit(folder / run / "spec" / "values.csv", lambda text: text + row)
    with pytest.raises(DatasheetError):
        datasheet.misalignment_text(*runs(folder), specs())


def test_detector_offsets_by_edge_and_control_voltage():
    lines = datasheet.skew_text(*runs(), specs())
    title = "UP minus DN offsets by control voltage in the nominal-wire run pudix-nominal (ps)"
    head = "\n".join(lines).split(title)[1].split("   * - ")[1]
    assert [cell.strip() for cell in head.split("     - ")] == [
        "Point", "Rising at 0.15 V", "Rising at VDD/2", "Rising at VDD - 0.15 V", "Falling at 0.15 V",
        "Falling at VDD/2", "Falling at VDD - 0.15 V", "Largest magnitude"]
    assert table_cells(lines, title) == [["tt", "+0.41", "+0.52", "-0.63", "-1.24", "+1.85", "+3.00", "3.00"],
                                         ["ss", "+0.72", "+0.94", "+1.16", "-3.50", "+1.23", "+2.07", "3.50"],
                                         ["ff", "+0.33", "-2.50", "+0.18", "-0.61", "+0.87", "+1.49", "2.50"]]
    double = table_cells(lines, title.replace("nominal-wire run pudix-nominal", "doubled-wire run pudix-double"))
    assert double[1] == ["ss", "+0.79", "+1.02", "+1.27", "-4.50", "+1.34", "+2.21", "4.50"]
    text = " ".join(lines)
    assert "trim code 4 and vctrl at 0.15 V, VDD/2 and VDD - 0.15 V in turn" in text
    assert "The ``skew`` figure of a point" in text and "it holds at trim 4 at each" in text


def test_a_detector_point_with_a_temperature_is_read_from_its_own_folder(tmp_path):
    folder = copy(tmp_path)
    for run in ("nominal", "double"):
        edit(folder / run / "spec" / "values.csv", lambda text: text.replace("skew,tt,", "skew,tt temp=-40,"))
        (folder / run / "spec" / "pfd" / "tt").rename(folder / run / "spec" / "pfd" / "tt_temp_-40")
    rows = table_cells(datasheet.skew_text(*runs(folder), specs()),
                       "UP minus DN offsets by control voltage in the nominal-wire run pudix-nominal (ps)")
    assert rows[0][0] == "tt, -40 °C" and rows[0][-1] == "3.00"


@pytest.mark.parametrize("change", [
    None,
    lambda text: text.replace("rise_high_ps = -0.63\n", ""),
    lambda text: text.replace("fall_mid_ps = 1.85", "fall_mid_ps = nan"),
    lambda text: text.replace("fall_mid_ps = 1.85", "fall_mid_ps = fast"),
    lambda text: text + "rise_low_ps = 0.41\n",
    lambda text: text.replace("fall_high_ps = 3\n", "fall_high_ps = 3.1\n"),
    lambda text: re.sub(r"(?m)^skew_ps = 3$", "skew_ps = 6", text),
    lambda text: re.sub(r"(?m)^skew_ps = 3$", "skew_ps = 1.5", text),
    lambda text: re.sub(r"(?m)^skew_ps = 3$", "skew_ps = 3.3", text).replace("fall_high_ps = 3\n",
                                                                          "fall_high_ps = 3.3\n"),
])
def test_a_missing_or_garbled_detector_log_fails(tmp_path, change):
    log = copy(tmp_path) / "nominal" / "spec" / "pfd" / "tt" / "command.log"
    if change is None:
        log.unlink()
    else:
        edit(log, change)
    with pytest.raises(DatasheetError):
        datasheet.skew_text(*runs(tmp_path), specs())


def test_a_detector_point_of_one_run_only_fails(tmp_path):
    folder = copy(tmp_path)
    edit(folder / "double" / "spec" / "values.csv", lambda text: text.replace("skew,ff,2.7,ps,schematic\n", ""))
    with pytest.raises(DatasheetError, match="at tt, ss, ff and at tt, ss"):
        datasheet.skew_text(*runs(folder), specs())


def test_the_detector_text_follows_the_benchs_constants(monkeypatch):
    monkeypatch.setattr(pfd, "TRIM", 5)
    monkeypatch.setattr(pfd, "control_levels", lambda vdd: [("low", 0.1), ("mid", vdd / 2), ("high", vdd - 0.1)])
    lines = datasheet.skew_text(*runs(), specs())
    assert "trim code 5 and vctrl at 0.1 V, VDD/2 and VDD - 0.1 V in turn" in " ".join(lines)
    assert "     - Falling at VDD - 0.1 V" in lines
    monkeypatch.setattr(pfd, "control_levels", lambda vdd: [("low", 0.1), ("mid", vdd * vdd), ("high", vdd - 0.1)])
    with pytest.raises(DatasheetError, match="level mid"):
        datasheet.level_words()


@pytest.mark.parametrize("deck, ohms", [("Rref ref_source ref 150\nRdiv div_source div 150\n", 150.0),
                                        ("Rref ref_source ref 150\nRdiv div_source div 200\n", None),
                                        ("Rref ref_source ref 150\n", None),
                                        ("Rref ref_source ref 1k\nRdiv div_source div 1k\n", None)])
def test_the_clock_source_resistance_comes_from_the_bench_deck(tmp_path, deck, ohms):
    assert datasheet.clock_source_ohms() == 200.0
    path = tmp_path / "pfd.sp"
    path.write_text("* detector bench\n" + deck)
    if ohms is None:
        with pytest.raises(DatasheetError):
            datasheet.clock_source_ohms(path)
    else:
        assert datasheet.clock_source_ohms(path) == ohms
