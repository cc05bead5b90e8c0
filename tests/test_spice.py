import ast
import shutil

import pytest

from pudix import spice

CLEAN = "No. of Data Rows : 10\n" + spice.DONE + "\n"


# Log checks

def test_clean_log_passes():
    spice.check(CLEAN)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 6.2e-08",
    "Error: no such vector v(div)",
    "tran simulation(s) aborted",
    "Undefined parameter [cwire_dp]",
])
def test_fatal_lines_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.check(line + "\n" + CLEAN)


GMIN = ("Note: Starting dynamic gmin stepping\n"
        "Warning: singular matrix:  check node n.xdut.xpump.nsud#t\n\n"
        "Warning: singular matrix:  check nodes n.xdut.xpump.nsud#t and xdut.xpump.sp\n\n")


def test_singular_step_inside_completed_stepping_passes():
    spice.check(GMIN + "Note: Dynamic gmin stepping completed\n" + CLEAN)
    spice.check("Note: Starting source stepping\nWarning: singular matrix:  check node a\n"
                "Note: Source stepping completed\n" + CLEAN)


@pytest.mark.parametrize("log", [
    GMIN + "Warning: Dynamic gmin stepping failed\n" + CLEAN,
    GMIN + CLEAN,
    "Warning: singular matrix:  check node a\n" + CLEAN,
    "Note: Starting source stepping\nNote: Source stepping completed\nWarning: singular matrix:  check node a\n" + CLEAN,
])
def test_singular_matrix_outside_a_completed_stepping_fails(log):
    with pytest.raises(spice.SimulationError, match="singular"):
        spice.check(log)


CHUNK_STOPS = ("1 : condition met: stop  when time > 1.5e-06\ndoAnalyses: pause requested\n\n"
               "tran simulation interrupted\n"
               "3 : condition met: stop  when time > 1.57619e-06\ndoAnalyses: pause requested\n"
               "simulation interrupted\n")


def test_a_decks_own_chunk_stops_pass():
    spice.check(CHUNK_STOPS + CLEAN)


@pytest.mark.parametrize("log", [
    CHUNK_STOPS.replace("stop  when time", "stop  after 100"),
    "doAnalyses: pause requested\ntran simulation interrupted\n",
    CHUNK_STOPS + "doAnalyses: TRAN:  Timestep too small; time = 2e-06\n",
])
def test_a_pause_of_another_kind_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.check(log + CLEAN)


def test_log_without_end_fails():
    with pytest.raises(spice.SimulationError):
        spice.check("No. of Data Rows : 10\n")


def test_exit_code_fails():
    with pytest.raises(spice.SimulationError):
        spice.check(CLEAN, returncode=1)


# Measures

def test_measures_take_the_last_value():
    found = spice.measures("tdelay = 1.5e-11\nother = 2\ntdelay               =  2.5e-11 targ= 1e-9\n", ["tdelay"])
    assert found == {"tdelay": 2.5e-11}


def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError):
        spice.measures("tdelay = failed\n", ["tdelay"])


# Tables

def test_table_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.7\n 1e-12 0.2 0.6\n 2e-12 0.3 0.5\n")
    table = spice.read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [0.7, 0.6, 0.5]
    assert table["time"][-1] == 2e-12


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0.1\n 1e-12 nonsense\n",
    " time v(a)\n 0 0.1 0.2\n 1e-12 0.2 0.3\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["time", "v(a)"])


def test_missing_column_or_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["time", "v(b)"])
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", ["time"])


# Corner

def test_corner_needs_signoff():
    with pytest.raises(spice.SimulationError):
        spice.corner_from_environment({"SIGNOFF_CORNER": "tt"})


# Loop bench stimulus


# Runs bounded by count

def test_every_tran_gets_its_own_point_bound():
    deck = ("* t\nV1 a 0 1\n.control\nset num_threads=1\ntran 1p 10n 0 1p\nreset\n  tran 5p 2n\n"
            "echo done\n.endc\n.end\n")
    lines = spice.bounded(deck).split("\n")
    first = lines.index("tran 1p 10n 0 1p")
    second = lines.index("  tran 5p 2n")
    assert lines[first - 1] == f"stop after {3 * 10000 + spice.POINTS_SLACK}"
    assert lines[second - 1] == f"  stop after {3 * 400 + spice.POINTS_SLACK}"
    assert lines.count("reset") == 1


def test_the_step_limit_sets_the_bound_when_it_is_finer():
    assert spice.point_bound("tran 10p 10n 0 1p") == 3 * 10000 + spice.POINTS_SLACK
    assert spice.point_bound("tran 1p 10n 0 10p") == 3 * 10000 + spice.POINTS_SLACK
    assert spice.point_bound("tran 1p 10n 5n 10p uic") == 3 * 10000 + spice.POINTS_SLACK


def test_lines_outside_the_control_block_are_left():
    deck = "* t\n* tran 1p 1n is a comment here\n.control\ntran 1p 1n\n.endc\n"
    assert spice.bounded(deck).count("stop after") == 1


@pytest.mark.parametrize("line", ["tran 1p", "tran abc 1n", "tran 1p 0", "tran -1p 1n"])
def test_a_tran_without_step_and_stop_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.bounded(f".control\n{line}\n.endc\n")


def test_a_run_that_reaches_its_bound_fails():
    log = "1 : condition met: stop  after 50000\ndoAnalyses: pause requested\ntran simulation interrupted\n"
    with pytest.raises(spice.SimulationError, match="bound of 50000"):
        spice.check(log + CLEAN)


def test_ngspice_stops_a_tran_at_its_bound(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    corner = spice.Corner("tt", "tt", 0.7, 25, 1, 1, tmp_path, tmp_path / "h", tmp_path / "n")
    deck = ("* bound\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\nset num_threads=1\n"
            "tran 1p 10n 0 1p\necho " + spice.DONE + "\n.endc\n.end\n")
    spice.run(corner, "free", deck)
    small = deck.replace("tran 1p 10n 0 1p", "tran 1p 10n 0 0.1p")
    original = spice.POINTS_FACTOR
    try:
        spice.POINTS_FACTOR = 0.1
        with pytest.raises(spice.SimulationError, match="time points"):
            spice.run(corner, "bounded", small)
    finally:
        spice.POINTS_FACTOR = original


# No wall-clock limit on any simulation or tool

PROCESS_CALLS = {"run", "Popen", "call", "check_call", "check_output", "communicate", "wait", "join"}


def _calls_with_timeouts(path):
    tree = ast.parse(path.read_text())
    name = lambda function: function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", "")
    return [f"{path.name}:{node.lineno}" for node in ast.walk(tree)
            if isinstance(node, ast.Call) and name(node.func) in PROCESS_CALLS
            and any(keyword.arg == "timeout" for keyword in node.keywords)]


def test_no_bench_gives_a_tool_a_wall_clock_limit():
    found = [place for path in sorted((spice.ROOT / "pudix").rglob("*.py")) for place in _calls_with_timeouts(path)]
    assert found == []


def test_the_scan_sees_a_timeout(tmp_path):
    path = tmp_path / "planted.py"
    path.write_text("import subprocess\nsubprocess.run(['ngspice'], timeout=60)\n")
    assert _calls_with_timeouts(path) == ["planted.py:2"]


# Corner points

@pytest.mark.parametrize("name, point", [("tt", (0.7, 25.0)), ("ss", (0.665, 125.0)), ("ff", (0.735, -40.0))])
def test_each_corner_signs_off_at_its_own_supply_and_temperature(name, point):
    assert spice.own_point(name) == pytest.approx(point)


@pytest.mark.parametrize("text", ['[[corner]]\nname = "tt"\nvdd = 0.7\n', '[[corner]]\nname = "tt"\nvdd = "high"\ntemp = 25\n',
                                  '[[corner]]\nname = "ss"\nvdd = 0.665\ntemp = 125\n', "[[corner]\n",
                                  '[[corner]]\nname = "tt"\nvdd = 0.7\ntemp = 25\n[[corner]]\nname = "tt"\nvdd = 0.7\ntemp = 25\n'])
def test_a_missing_or_garbled_corner_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.own_point("tt", path)
    with pytest.raises(spice.SimulationError):
        spice.own_point("tt", tmp_path / "missing.toml")
