"""Plot targets draw into build/plots, and into doc/plots only when PLOTS says so."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Each target's plot, the recovery study's table beside it, and the temperature and count sweeps' tables
OUTPUTS = {"tuning-plot": ["tuning_tt.png"], "lock-plot": ["lock_tt.png"], "phase-noise-plot": ["phase_noise_ss.png"],
           "recovery": ["recovery.png", "recovery.rst"], "ctrl-layout": ["ctrl_layout.png"],
           "temperature-sweep": ["temperature_room.rst"], "count-sweep": ["count_sweep.rst"]}


def planned(target, *arguments):
    run = subprocess.run(["make", "-n", "--no-print-directory", target, *arguments], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def written(plan):
    return re.findall(r"(\S+\.(?:png|rst))\b", plan)


@pytest.mark.parametrize("target", OUTPUTS)
def test_the_default_is_build(target):
    paths = written(planned(target))
    assert sorted(Path(path).name for path in paths) == sorted(OUTPUTS[target])
    assert all(path.startswith("build/plots/") for path in paths), paths


@pytest.mark.parametrize("target", OUTPUTS)
def test_plots_updates_the_documents(target):
    paths = written(planned(target, "PLOTS=doc/plots"))
    assert sorted(Path(path).name for path in paths) == sorted(OUTPUTS[target])
    for path in paths:
        assert path.startswith("doc/plots/" if path.endswith(".png") else "doc/"), path
        assert not path.startswith("build/"), path


def test_the_recovery_table_goes_with_the_plots():
    assert "--output-table build/plots/recovery.rst" in planned("recovery")
    assert "--output-table doc/recovery.rst" in planned("recovery", "PLOTS=doc/plots/")
    assert "--output-table /tmp/plots/recovery.rst" in planned("recovery", "PLOTS=/tmp/plots")


def test_the_folder_is_made():
    assert "mkdir -p build/plots" in planned("lock-plot")


def test_plots_runs_each_plot_target():
    paths = written(planned("plots"))
    assert sorted(Path(path).name for path in paths) == ["lock_tt.png", "phase_noise_ss.png", "tuning_tt.png"]
    assert all(path.startswith("build/plots/") for path in paths), paths


@pytest.mark.parametrize("target, bench", [("tuning-plot", "ring"), ("lock-plot", "step"),
                                           ("phase-noise-plot", "model")])
def test_the_plot_reads_the_run_of_its_wires(target, bench):
    plan = planned(target, "WIRES=double")
    assert f"signoff sim signoff/pudix.toml {bench} " in plan
    assert "-D wires=double" in plan
    assert f"build/signoff/pudix-double.sim.{bench}/" in plan


def test_the_lock_plot_refuses_a_folder_of_several_points(tmp_path):
    from pudix.plots import lock
    for corner in ("ff", "tt"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "step_errors.csv").write_text("cycle,time_s,transistor_s,model_s\n")
    with pytest.raises(SystemExit):
        lock.find_run(tmp_path)
    assert lock.find_run(tmp_path / "tt") == tmp_path / "tt"
