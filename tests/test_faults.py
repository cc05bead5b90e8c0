import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def planted(wires="nominal"):
    entries = tomllib.loads((ROOT / "signoff" / f"faults-{wires}.toml").read_text())["fault"]
    patches = [entry["patch"] for entry in entries]
    assert len(patches) == len(set(patches)), f"a patch is planted twice in the {wires} run"
    return {entry["patch"]: entry["fails"] for entry in entries}


def touched(patch):
    return {line.split()[1].split("/", 1)[1] for line in patch.read_text().splitlines() if line.startswith("+++ ")}


def test_the_configuration_takes_the_fault_list_of_its_variant():
    includes = tomllib.loads((ROOT / "signoff" / "pudix.toml").read_text())["include"]
    assert "signoff/faults-$wires.toml" in includes
    assert sorted(path.stem for path in (ROOT / "ip" / "wires").glob("*.sp")) == ["double", "nominal"]


def reaching():
    wired = {f"ip/{path.name}" for path in (ROOT / "ip").glob("*.sp") if "cwire_dp" in path.read_text()}
    return {str(path.relative_to(ROOT)) for path in PATCHES if touched(path) & wired}


def test_every_patch_is_planted_and_fails_the_same_row_in_either_run():
    nominal, double = planted(), planted("double")
    assert sorted(nominal.keys() | double.keys()) == [str(path.relative_to(ROOT)) for path in PATCHES]
    assert all(nominal[patch] == double[patch] for patch in nominal.keys() & double.keys())


def test_both_runs_plant_every_fault_that_the_wire_loads_reach():
    reached = reaching()
    assert reached, "no fault reaches the detector and pump"
    assert reached <= planted().keys() and reached <= planted("double").keys()


def test_a_fault_that_the_wire_loads_cannot_reach_is_planted_in_one_run():
    for patch in {str(path.relative_to(ROOT)) for path in PATCHES} - reaching():
        assert (patch in planted()) != (patch in planted("double")), patch


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_each_patch_says_what_it_is_and_applies_to_the_tree(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    for folder in ("ip", "rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
