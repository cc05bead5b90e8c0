import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def planted():
    return {entry["patch"]: entry["fails"] for entry in tomllib.loads((ROOT / "signoff" / "pudix.toml").read_text())["fault"]}


def test_every_patch_is_planted_once():
    assert sorted(planted()) == [str(path.relative_to(ROOT)) for path in PATCHES]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_each_patch_says_what_it_is_and_applies_to_the_tree(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    for folder in ("ip", "rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
