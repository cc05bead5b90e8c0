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
