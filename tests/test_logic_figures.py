import math
import sys

import pytest

from pudix import cosim
from pudix.bench import logic

sys.path.insert(0, str(logic.SCENARIOS))
import temperature  # noqa: E402
from scenario import Case  # noqa: E402


def test_least_figures_takes_the_least_in_either_order():
    first, second = {"room_pct": 2.5, "other": 1.0}, {"room_pct": -0.5}
    assert logic.least_figures([first, second]) == {"room_pct": -0.5, "other": 1.0}
    assert logic.least_figures([second, first]) == {"room_pct": -0.5, "other": 1.0}
    assert logic.least_figures([]) == {}


@pytest.mark.parametrize("values", [None, {}, {"room_pct": math.nan}, {"room_pct": "2.5"}, {"room_pct": True},
                                    {"": 2.5}, {"failures": 0}, [("room_pct", 2.5)]])
def test_garbled_figures_raise(values):
    with pytest.raises(cosim.CosimError):
        logic.checked_figures("case", values)


class Passing:
    record = {"unknown": []}


def case(measure):
    return Case("case", [], lambda runs, expect: expect("held", True), measure=measure)


def test_judge_keeps_the_figures():
    results, values = logic.judge(case(lambda runs: {"room_pct": 1.25}), [Passing()], [])
    assert values == {"room_pct": 1.25}
    assert [passed for _, passed, _ in results] == [True, True]


@pytest.mark.parametrize("measure", [lambda runs: {"room_pct": math.inf}, lambda runs: 1 / 0])
def test_a_figure_that_cannot_be_measured_leaves_the_case_unjudged(measure):
    log = []
    assert logic.judge(case(measure), [Passing()], log) is None
    assert log[0].startswith("NOT RUN case: figures can't be measured")


def test_a_failed_case_without_figures_is_judged_as_failed():
    log = []
    failing = Case("case", [], lambda runs, expect: expect("lock held", False, "lock edges none"),
                   measure=lambda runs: 1 / 0)
    results, values = logic.judge(failing, [Passing()], log)
    assert values is None
    assert [passed for _, passed, _ in results] == [True, False]
    assert log[0].startswith("case: figures not measured, because the case failed")


def test_a_check_that_judges_nothing_leaves_the_case_unjudged():
    log = []
    assert logic.judge(Case("case", [], lambda runs, expect: None), [Passing()], log) is None
    assert log == ["NOT RUN case: its check judged nothing"]


def test_a_scenario_module_that_cannot_build_its_cases_is_not_run(monkeypatch):
    def broken(context):
        raise ValueError("garbled block figures")

    monkeypatch.setattr(logic, "MODULES", ("temperature",))
    monkeypatch.setattr(temperature, "cases", broken)
    log = []
    assert logic.scenarios(None, log) == ([], False)
    assert log == ["NOT RUN scenario module temperature: ValueError: garbled block figures"]


# Temperature scenario

def run_record(fired):
    cycles = 100
    times = [index * 4e-9 for index in range(cycles)]
    columns = {name: [0] * cycles for name in cosim.Run.COLUMNS}
    columns.update(t=times, band=[7] * 40 + [5] * 60)
    return cosim.Run({"name": "move", "fref_hz": 250e6, "stop_s": times[-1], "error": None, "cycles": columns,
                      "div_edges": times, "lock_edges": [], "apb": [], "status": [], "unknown": [],
                      "fired": fired})


def test_the_chosen_band_is_read_when_the_move_starts():
    assert temperature.chosen_band(run_record([["blend", 30 * 4e-9], ["supply", 60 * 4e-9]])) == 7
    assert temperature.chosen_band(run_record([["blend", 50 * 4e-9]])) == 5
    with pytest.raises(cosim.CosimError):
        temperature.chosen_band(run_record([["supply", 30 * 4e-9]]))


def test_a_falling_supply_lowers_the_control_range_and_a_rising_one_does_not_widen_it():
    assert temperature.drifted_vdd(0.665, -20) == pytest.approx(0.645)
    assert temperature.drifted_vdd(0.665, 20) == pytest.approx(0.665)


def test_the_drift_takes_the_target_pushing_without_a_measured_one():
    class Figures:
        pushing_hz_per_v = None

    assert temperature.pushing(Figures()) == 1e9
    Figures.pushing_hz_per_v = -4.02e9
    assert temperature.pushing(Figures()) == -4.02e9
