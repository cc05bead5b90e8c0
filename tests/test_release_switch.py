"""make test runs the release bars exactly when the open-items list holds no item."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def planned(target, pending):
    return subprocess.run(["make", "-n", "--no-print-directory", target, f"PENDING={pending}"], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("target", ["signoff-nominal", "signoff-double"])
def test_an_empty_list_runs_the_release_bars(tmp_path, target):
    pending = tmp_path / "pending"
    pending.write_text("# Open items, a row each\n\n   \n  # an indented comment\n")
    run = planned(target, pending)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split().count("--release") == 1


@pytest.mark.parametrize("row", ["pudix:spec:misalignment   4.08 ps against 4 ps",
                                 "jitter-all-corners   a part not built yet"])
def test_an_open_item_runs_without_the_release_bars(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(f"# Open items, a row each\n{row}\n")
    run = planned("signoff-nominal", pending)
    assert run.returncode == 0, run.stderr
    assert "signoff run" in run.stdout
    assert "--release" not in run.stdout


def test_a_missing_list_stops_make(tmp_path):
    run = planned("signoff-nominal", tmp_path / "missing")
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_the_committed_list_decides():
    rows = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    run = planned("signoff-nominal", ROOT / "signoff" / "pending")
    assert run.returncode == 0, run.stderr
    assert ("--release" in run.stdout) == (not rows)
