import math
import sys

import pytest

from pudix import cosim
from pudix.bench import logic

sys.path.insert(0, str(logic.SCENARIOS))
from scenario import Case  # noqa: E402


def test_least_figures_takes_the_least_in_either_order():
    first, second = {"room_pct": 2.5, "other": 1.0}, {"room_pct": -0.5}
    assert logic.least_figures([first, second]) == {"room_pct": -0.5, "other": 1.0}
    assert logic.least_figures([second, first]) == {"room_pct": -0.5, "other": 1.0}
    assert logic.least_figures([]) == {}


@pytest.mark.parametrize("values", [None, {}, {"room_pct": math.nan}, {"room_pct": "2.5"}, {"room_pct": True},
                                    {"": 2.5}, [("room_pct", 2.5)]])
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
