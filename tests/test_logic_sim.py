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


def test_listed_failures():
    assert logic_sim.listed_failures("FAIL a\nchecks\nFAIL b: c\n  FAIL indented\n") == 2


def test_model_parameters_replace_the_table():
    text = logic_sim.model_parameters(case("gamil_lo_short.params"), [1e8 + code for code in range(64)])
    lines = text.splitlines()
    assert lines[:3] == ["lock_up 0.041", "lock_down 0.038", "bias_delay 22.5"]
    assert lines[3] == "f_free 0 100000000"
    assert lines[-1] == "f_free 63 100000063"
    assert len(lines) == 67


def test_model_parameters_reject_a_garbled_file():
    with pytest.raises(MeasureError):
        logic_sim.model_parameters(case("gamil_lo_garbled.params"), [1e8] * 64)


def test_model_parameters_reject_a_short_table():
    with pytest.raises(MeasureError):
        logic_sim.model_parameters(case("gamil_lo_short.params"), [1e8] * 63)


def test_model_parameters_reject_a_table_alone():
    with pytest.raises(MeasureError):
        logic_sim.model_parameters("f_free 0 1e8\n", [1e8] * 64)
