import os

import pytest

import flow
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


# TIMING

def test_corner_timing_known():
    assert flow.corner_timing(case("flow_timing_fast.log")) == (1.7364, 0.1088, 5.0)


def test_corner_timing_negative_slack():
    text = case("flow_timing_fast.log").replace("worst slack min 0.1088", "worst slack min -0.0420")
    assert flow.corner_timing(text)[1] == -0.042


def test_corner_timing_without_derate():
    text = case("flow_timing_fast.log").replace("derate_pct 5\n", "")
    with pytest.raises(MeasureError):
        flow.corner_timing(text)


def test_corner_timing_missing_hold():
    text = case("flow_timing_fast.log").replace("worst slack min 0.1088\n", "")
    with pytest.raises(MeasureError):
        flow.corner_timing(text)


def test_corner_timing_unconstrained():
    text = case("flow_timing_fast.log").replace("worst slack max 1.7364", "worst slack max INF")
    with pytest.raises(MeasureError):
        flow.corner_timing(text)


def test_corner_timing_garbled():
    text = case("flow_timing_fast.log").replace("worst slack max 1.7364", "worst slack max 1.73 ns")
    with pytest.raises(MeasureError):
        flow.corner_timing(text)


def test_corner_timing_unclocked_registers():
    text = case("flow_timing_fast.log") + "Warning: There are 64 unclocked register/latch pins.\n"
    with pytest.raises(MeasureError):
        flow.corner_timing(text)


def test_corner_timing_empty_log():
    with pytest.raises(MeasureError):
        flow.corner_timing("")


# FIGURES

@pytest.mark.parametrize("slow, fast", [((0.1, 0.3, 5.0), (1.7, 0.1, 5.0)), ((1.7, 0.1, 5.0), (0.1, 0.3, 5.0))])
def test_figures_take_worst_corner(slow, fast):
    result = flow.figures([slow, fast], 0, 0)
    assert result["setup_slack_ns"] == 0.1
    assert result["hold_slack_ns"] == 0.1
    assert result["corners"] == 2
    assert result["derate_pct"] == 5.0


def test_figures_smallest_derate():
    assert flow.figures([(1.0, 1.0, 5.0), (1.0, 1.0, 4.0)], 0, 0)["derate_pct"] == 4.0


def test_figures_add_violations():
    assert flow.figures([(1.0, 1.0, 5.0)], 2, 3)["violations"] == 5


def test_figures_no_corner():
    with pytest.raises(MeasureError):
        flow.figures([], 0, 0)


# ROUTING

def test_route_clean():
    assert flow.route_violations(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_route_two_violations():
    assert flow.route_violations(case("flow_route_drc_two.rpt"), case("flow_route_two.log")) == 2


def test_route_report_disagrees_with_log():
    with pytest.raises(MeasureError):
        flow.route_violations(case("flow_route_drc_clean.rpt"), case("flow_route_two.log"))


def test_route_log_without_count():
    with pytest.raises(MeasureError):
        flow.route_violations("", "[INFO DRT-0195] Start 3rd guides tiles iteration.\n")


def test_route_report_garbled():
    with pytest.raises(MeasureError):
        flow.route_violations("2 violations\n", case("flow_route_two.log"))


def test_route_report_missing():
    with pytest.raises(MeasureError):
        flow.read_text(os.path.join(CASES, "absent.rpt"))


# ANTENNAS

def test_antennas_clean():
    assert flow.antenna_violations(case("flow_antennas.log")) == 0


def test_antennas_counted():
    text = case("flow_antennas.log").replace("Found 0 net violations", "Found 3 net violations")
    text = text.replace("Found 0 pin violations", "Found 4 pin violations")
    assert flow.antenna_violations(text) == 3


def test_antennas_missing_count():
    with pytest.raises(MeasureError):
        flow.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def test_antennas_counts_disagree():
    text = case("flow_antennas.log").replace("Found 0 pin violations", "Found 2 pin violations")
    with pytest.raises(MeasureError):
        flow.antenna_violations(text)
