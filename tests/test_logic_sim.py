import os

import pytest

import logic_sim
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ["cases", "checks", "unknowns"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_summary_known_answer():
    assert logic_sim.summary(case("logic_summary_known.txt"), NAMES) == {"cases": 8, "checks": 38314,
                                                                         "unknowns": 3}


@pytest.mark.parametrize("name", ["logic_summary_missing.txt", "logic_summary_garbled.txt",
                                  "logic_summary_twice.txt"])
def test_summary_rejects_bad_output(name):
    with pytest.raises(MeasureError):
        logic_sim.summary(case(name), NAMES)


def test_summary_rejects_other_names():
    with pytest.raises(MeasureError):
        logic_sim.summary(case("logic_summary_known.txt"), ["failures", "checks"])


def test_summary_rejects_empty_output():
    with pytest.raises(MeasureError):
        logic_sim.summary("", NAMES)
