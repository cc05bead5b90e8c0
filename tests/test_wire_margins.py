import json
import shutil
from pathlib import Path

import pytest

from pudix import wire_margins
from pudix.wire_margins import MarginError

CASES = Path(__file__).parent / "cases" / "wire_margins"


def lines_of(nominal="nominal", double="double"):
    limits = wire_margins.limits(CASES / "limits.toml")
    return wire_margins.rows(limits, wire_margins.load(CASES / nominal), wire_margins.load(CASES / double))


def line(lines, name, where):
    return next(line for line in lines if line["limit"].name == name and line["where"] == where)


# Margins and moves with known answers

def test_margin_to_a_maximum_and_its_move():
    skew = line(lines_of(), "skew", "tt")
    assert skew["nominal_margin"] == pytest.approx(1.0)
    assert skew["double_margin"] == pytest.approx(0.5)
    assert skew["move"] == pytest.approx(0.5)
    assert skew["grows_to_ff"] == pytest.approx(0.45)


def test_margin_to_a_minimum():
    overlap = line(lines_of(), "overlap", "tt")
    assert overlap["nominal_margin"] == pytest.approx(2.0)
    assert overlap["double_margin"] == pytest.approx(1.5)
    assert overlap["move"] == pytest.approx(-0.5)
    assert overlap["grows_to_ff"] == pytest.approx(0.75)


def test_two_sided_margin_takes_the_nearer_bar():
    lines = lines_of()
    assert line(lines, "bandwidth", "tt")["nominal_margin"] == pytest.approx(1.0)
    assert line(lines, "bandwidth", "tt")["double_margin"] == pytest.approx(2.0)
    assert line(lines, "bandwidth", "tt")["grows_to_ff"] is None
    assert line(lines, "bandwidth", "ff")["double_margin"] == pytest.approx(0.6)


def test_swapped_runs_swap_the_sign_of_the_move():
    assert line(lines_of("double", "nominal"), "skew", "tt")["move"] == pytest.approx(-0.5)
    assert line(lines_of("double", "nominal"), "skew", "tt")["grows_to_ff"] is None


def test_a_row_without_figures_keeps_its_status():
    slack = next(line for line in lines_of() if line["limit"].name == "slack")
    assert slack["where"] is None
    text = "\n".join(wire_margins.table(lines_of(), *[wire_margins.load(CASES / run) for run in ("nominal", "double")]))
    assert "open: the flow bench is not built" in text


# The first row to fail

@pytest.mark.parametrize("order", [1, -1])
def test_first_to_fail_is_the_lowest_load_in_either_order(order):
    lines = lines_of()[::order]
    first = wire_margins.first_to_fail(lines)
    assert (first["limit"].name, first["where"]) == ("skew", "tt")


def test_stretch_and_failing_rows_are_not_the_first_to_fail():
    lines = lines_of()
    assert line(lines, "jitter_stretch", "ss")["grows_to_ff"] is not None
    first = wire_margins.first_to_fail([line for line in lines if line["limit"].name != "skew"])
    assert (first["limit"].name, first["where"]) == ("bandwidth", "ff")


# The document

def test_document_names_the_runs_and_keeps_the_hand_text(tmp_path):
    output = tmp_path / "wire_margins.rst"
    output.write_text("old table\n" + wire_margins.END + "\nHand-written notes.\n")
    assert wire_margins.main([str(CASES / "nominal"), str(CASES / "double"), "--nominal-name", "run A",
                              "--double-name", "run B", "--limits", str(CASES / "limits.toml"),
                              "--output", str(output)]) == 0
    text = output.read_text()
    assert "run A" in text and "run B" in text and "verdict OPEN" in text
    assert "old table" not in text
    assert text.endswith(wire_margins.END + "\nHand-written notes.\n")
    assert "first binding row to fail is skew at tt" in text


# Missing and garbled runs

def copy(tmp_path):
    for run in ("nominal", "double"):
        shutil.copytree(CASES / run, tmp_path / run)
    return tmp_path


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv"])
def test_a_missing_file_fails(tmp_path, missing):
    (copy(tmp_path) / "double" / missing).unlink()
    with pytest.raises(MarginError):
        wire_margins.load(tmp_path / "double")


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nskew,tt,three,ps,schematic\n",
                                  "row,where,value,unit,netlist\nskew,tt,3\n",
                                  "row,where,value,unit,netlist\nskew,tt,nan,ps,schematic\n",
                                  "skew,tt,3.0,ps,schematic\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    (copy(tmp_path) / "nominal" / "spec" / "values.csv").write_text(text)
    with pytest.raises(MarginError):
        wire_margins.load(tmp_path / "nominal")


def test_a_report_without_a_spec_check_fails(tmp_path):
    (copy(tmp_path) / "nominal" / "report.json").write_text(json.dumps({"verdict": "PASS", "name": "x", "checks": {}}))
    with pytest.raises(MarginError):
        wire_margins.load(tmp_path / "nominal")


def test_the_command_fails_on_a_missing_run(tmp_path):
    assert wire_margins.main([str(tmp_path / "none"), str(CASES / "double"), "--nominal-name", "a",
                              "--double-name", "b", "--output", str(tmp_path / "out.rst")]) == 1


def test_a_figure_printed_twice_at_a_point_pairs_in_order():
    lines = lines_of()
    first, second = line(lines, "overlap", "ss #1"), line(lines, "overlap", "ss #2")
    assert (first["nominal"], first["double"], first["move"]) == (6.0, 5.0, -1.0)
    assert (second["nominal"], second["double"]) == (8.0, 8.5)
    assert second["grows_to_ff"] is None
    assert line(lines, "overlap", "tt")["nominal"] == 5.0
