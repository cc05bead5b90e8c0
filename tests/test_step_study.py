import json

import pytest

from pudix import step_study
from pudix.step_study import StudyError


def result(limit, static=0.5, spur=-85.0, lock=8.0, agreement=3.0, swings=(0.3, 0.12, 0.08, 0.06), drifts=None):
    drifts = drifts or (0.2,) * len(step_study.LEAD_INS)
    lead_in = {str(cycles): {"static_phase_error_ps": static, "phase_pp_detrended_ps": swing, "drift_ps": drift,
                             "spur_dbc": spur, "spur_floor_dbc": -110.0, "power_mw": 2.75}
               for cycles, swing, drift in zip(step_study.LEAD_INS, swings, drifts)}
    return {"step_ps": limit, "held": {"held_runs": 2, "preset_error_ppm": 12.0, "held_points": 9000,
                                       "held_cpu_minutes": 3.0},
            "loop": {"points": 60000, "cpu_minutes": 10.0, "lead_in": lead_in},
            "step": {"points": 90000, "cpu_minutes": 15.0, "lock_error_ps": lock, "step_deviation_pct": agreement},
            "cpu_minutes": 28.0}


def write(folder, corner, results):
    path = folder / "spec" / "step_study" / corner / step_study.RESULT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "steps": results}))
    return folder


def test_figures_are_read_by_corner_and_step(tmp_path):
    write(tmp_path, "tt", [result(2.2, static=0.4), result(1.1, static=0.5)])
    write(tmp_path, "ss", [result(2.2, spur=-80.0)])
    corners = step_study.read(tmp_path)
    assert sorted(corners) == ["ss", "tt"]
    assert step_study.figure(corners["tt"][2.2], "static_phase_error_ps") == 0.4
    assert step_study.figure(corners["tt"][1.1], "static_phase_error_ps") == 0.5
    assert step_study.figure(corners["ss"][2.2], "spur_dbc") == -80.0
    assert step_study.figure(corners["tt"][2.2], "phase_pp_detrended_ps", 10) == 0.12
    assert step_study.figure(corners["tt"][2.2], "lock_error_ps") == 8.0


def test_a_missing_or_garbled_study_fails(tmp_path):
    with pytest.raises(StudyError):
        step_study.read(tmp_path)
    path = write(tmp_path, "tt", []) / "spec" / "step_study" / "tt" / step_study.RESULT
    path.write_text("{not json")
    with pytest.raises(StudyError):
        step_study.read(tmp_path)


def test_a_failed_run_reads_none_and_a_missing_one_fails():
    failed = {"step_ps": 4.4, "failed": "held runs: no convergence", "cpu_minutes": 5.0}
    assert step_study.figure(failed, "spur_dbc") is None
    loop_failed = result(4.4) | {"loop": {"failed": "drift"}}
    assert step_study.figure(loop_failed, "spur_dbc") is None
    assert step_study.figure(loop_failed, "lock_error_ps") == 8.0
    with pytest.raises(StudyError):
        step_study.figure({k: v for k, v in result(4.4).items() if k != "step"}, "lock_error_ps")
    with pytest.raises(StudyError):
        step_study.figure(result(4.4), "spur_dbc", lead_in=7)


def test_moves_are_the_coarse_step_less_half_of_it():
    results = {3.3: result(3.3, static=0.9, spur=-84.0), 1.65: result(1.65, static=0.5, spur=-86.5)}
    change = step_study.moves(results, 3.3, step_study.LOOP_FIGURES)
    assert change["static_phase_error_ps"] == pytest.approx(0.4)
    assert change["spur_dbc"] == pytest.approx(2.5)
    assert not step_study.passes(change)
    with pytest.raises(StudyError):
        step_study.moves(results, 1.65, step_study.LOOP_FIGURES)


def test_each_bound_alone_fails_a_step():
    fine = result(1.1)
    for name, bound in step_study.BOUNDS.items():
        names = step_study.STEP_FIGURES if name in step_study.STEP_FIGURES else step_study.LOOP_FIGURES
        inside = {name: step_study.figure(fine, name) + 0.9 * bound}
        outside = {name: step_study.figure(fine, name) - 1.1 * bound}
        for change, expected in ((inside, True), (outside, False)):
            coarse = result(2.2, **{
                {"static_phase_error_ps": "static", "spur_dbc": "spur", "lock_error_ps": "lock",
                 "step_deviation_pct": "agreement"}[name]: change[name]})
            assert step_study.passes(step_study.moves({2.2: coarse, 1.1: fine}, 2.2, names)) is expected


def test_a_failed_coarse_run_does_not_pass():
    results = {4.4: {"step_ps": 4.4, "failed": "held runs", "cpu_minutes": 1.0}, 2.2: result(2.2)}
    assert not step_study.passes(step_study.moves(results, 4.4, step_study.LOOP_FIGURES))


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_the_coarsest_step_must_pass_at_every_corner(order):
    good = {4.4: result(4.4), 3.3: result(3.3), 2.2: result(2.2), 1.65: result(1.65), 1.1: result(1.1)}
    bad = dict(good) | {4.4: result(4.4, static=0.9)}
    corners = {order[0]: good, order[1]: bad}
    assert step_study.coarsest(corners, step_study.LOOP_FIGURES) == 3.3
    worse = dict(bad) | {4.4: result(4.4, static=1.5), 3.3: result(3.3, spur=-84.0), 2.2: result(2.2, static=1.0)}
    assert step_study.coarsest({order[0]: good, order[1]: worse}, step_study.LOOP_FIGURES) is None
    with pytest.raises(StudyError):
        step_study.coarsest({"tt": {2.2: result(2.2)}}, step_study.LOOP_FIGURES)


def test_the_swing_keeps_half_its_margin():
    assert step_study.swing_bound(0.05) == pytest.approx(0.125)
    assert step_study.swing_bound(0.2) == pytest.approx(0.2)


@pytest.mark.parametrize("order", [("nominal", "double"), ("double", "nominal")])
def test_the_shortest_lead_in_holds_in_both_variants(order):
    easy = {"tt": {2.2: result(2.2, swings=(0.09, 0.07, 0.06, 0.06))}}
    hard = {"tt": {2.2: result(2.2, swings=(0.3, 0.13, 0.09, 0.06))}}
    assert step_study.shortest_lead_in({order[0]: easy}, 2.2) == 5
    assert step_study.shortest_lead_in({order[0]: easy, order[1]: hard}, 2.2) == 10
    drifting = {"tt": {2.2: result(2.2, swings=(0.09, 0.07, 0.06, 0.06), drifts=(1.2, 1.1, 0.3, 0.2))}}
    assert step_study.shortest_lead_in({order[0]: easy, order[1]: drifting}, 2.2) == 15
    with pytest.raises(StudyError):
        step_study.shortest_lead_in({order[0]: easy}, 3.3)


def test_the_table_names_its_run_and_every_step(tmp_path):
    write(tmp_path, "tt", [result(2.2, static=0.61), result(1.1), {"step_ps": 4.4, "failed": "held runs: x",
                                                                   "cpu_minutes": 2.0}])
    text = step_study.table({"nominal": step_study.read(tmp_path)}, "scratch run at 1234abc")
    assert "scratch run at 1234abc" in text
    assert "0.610 ps" in text and "held runs: x" in text and "not run" not in text
    assert "2.2 ps" in text and "1.1 ps" in text and "4.4 ps" in text


@pytest.mark.parametrize("text", ["", "2.2,x", "-1", "0"])
def test_bad_step_lists_are_refused(text):
    with pytest.raises(Exception):
        step_study.picoseconds(text)
