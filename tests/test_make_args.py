"""make checks CORNER and WIRES before signoff runs, so a wrong name leaves the last run's folder alone."""

import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile and configuration, a pfd run folder from before, and a signoff stand-in."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "ip" / "wires", tmp_path / "ip" / "wires")

    earlier = tmp_path / "build" / "signoff" / "pudix-nominal.sim.pfd"
    earlier.mkdir(parents=True)
    (earlier / ".signoff").write_text("")
    (earlier / "marker").write_text("the run before\n")

    # The stand-in records each call, so a test sees whether signoff was started at all
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("signoff", "pip"):
        tool = tools / name
        tool.write_text(f'#!/bin/sh\necho "$0 $*" >> "{tmp_path}/started"\n')
        tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return tmp_path


def make(project, *arguments):
    environment = os.environ | {"PATH": f"{project / 'tools'}{os.pathsep}{os.environ['PATH']}"}
    return subprocess.run(["make", "--no-print-directory", f"PYTHON={sys.executable}", *arguments], cwd=project,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("argument, names", [("CORNER=nokit", ["tt", "ss", "ff"]),
                                             ("WIRES=nokit", ["nominal", "double"])])
def test_a_wrong_name_stops_before_signoff(project, argument, names):
    run = make(project, "pfd", argument)
    assert run.returncode != 0
    assert "nokit" in run.stderr
    for name in names:
        assert name in run.stderr
    assert not (project / "started").exists()
    earlier = project / "build" / "signoff" / "pudix-nominal.sim.pfd"
    assert sorted(path.name for path in earlier.iterdir()) == [".signoff", "marker"]
    assert (earlier / "marker").read_text() == "the run before\n"


@pytest.mark.parametrize("target", ["ring", "mismatch", "model", "loop", "step", "blocks", "filter",
                                    "tuning-plot", "lock-plot", "phase-noise-plot", "contributions", "supply-tone"])
def test_every_bench_target_checks_first(project, target):
    run = make(project, target, "CORNER=nokit")
    assert run.returncode != 0
    assert "tt, ss, ff" in run.stderr
    assert not (project / "started").exists()


def test_supply_tone_runs_at_one_corner(project):
    (project / "requirements.txt").write_text("")
    run = make(project, "supply-tone", "CORNER=tt,ss")
    assert run.returncode != 0
    assert "one corner" in run.stderr
    assert not (project / "started").exists()
    run = make(project, "supply-tone", "CORNER=ss")
    started = (project / "started").read_text()
    assert "supply_tone --corner ss -D wires=nominal --out build/supply-tone-ss" in started
    assert run.returncode != 0 and "supply_tone_table.txt" in run.stderr


def test_one_wrong_name_in_a_list_stops_make(project):
    run = make(project, "check-args", "CORNER=tt,nokit,ss")
    assert run.returncode != 0
    assert "'nokit'" in run.stderr
    assert "'tt'" not in run.stderr and "'ss'" not in run.stderr


def test_an_empty_corner_stops_make(project):
    run = make(project, "check-args", "CORNER=")
    assert run.returncode != 0
    assert "tt, ss, ff" in run.stderr


@pytest.mark.parametrize("arguments", [[], ["CORNER=ss"], ["CORNER=ff", "WIRES=double"], ["CORNER=tt,ss,ff"]])
def test_right_names_pass(project, arguments):
    run = make(project, "check-args", *arguments)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert not (project / "started").exists()


def test_the_corners_come_from_the_configuration(project):
    limits = project / "signoff" / "pudix.limits.toml"
    text = limits.read_text()
    start = text.index('[[corner]]\nname = "ff"')
    limits.write_text(text[:start] + text[text.index("\n\n", start) + 2:])
    run = make(project, "check-args", "CORNER=ff")
    assert run.returncode != 0
    assert "Its corners are tt, ss." in run.stderr
    assert make(project, "check-args", "CORNER=ss").returncode == 0


def test_the_wire_variants_come_from_the_folder(project):
    (project / "ip" / "wires" / "triple.sp").write_text("* wire loads\n")
    run = make(project, "check-args", "WIRES=triple")
    assert run.returncode != 0
    assert "faults-triple.toml" in run.stderr
    shutil.copy(project / "signoff" / "faults-double.toml", project / "signoff" / "faults-triple.toml")
    assert make(project, "check-args", "WIRES=triple").returncode == 0
    (project / "ip" / "wires" / "double.sp").unlink()
    run = make(project, "check-args", "WIRES=double")
    assert run.returncode != 0
    assert "nominal, triple" in run.stderr


def test_an_unreadable_configuration_fails(project):
    (project / "signoff" / "pudix.limits.toml").write_text("[[corner]\nname = 'tt'\n")
    run = make(project, "check-args")
    assert run.returncode != 0
    assert "cannot be checked" in run.stderr


def test_a_configuration_without_corners_fails(project):
    limits = project / "signoff" / "pudix.limits.toml"
    limits.write_text(limits.read_text().replace("[[corner]]", "[[not_a_corner]]"))
    run = make(project, "check-args")
    assert run.returncode != 0
    assert "no corner" in run.stderr
