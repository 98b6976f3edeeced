"""Tests of flow/figures.py on report excerpts with known answers in tests/cases/flow_*.txt."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import figures as fg  # noqa: E402
from figures import FigureError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as f:
        return f.read()


# route log
def test_route_violations_after_the_last_iteration():
    assert fg.route_violations(text("flow_route.txt")) == 2


def test_antenna_counts_nets_of_the_last_check():
    assert fg.antenna_violations(text("flow_route.txt")) == 1


def test_route_log_without_counts():
    with pytest.raises(FigureError):
        fg.route_violations(text("flow_power.txt"))
    with pytest.raises(FigureError):
        fg.antenna_violations(text("flow_power.txt"))


# timing
EXPECTED_SLACKS = {("slow", "setup"): -0.412, ("slow", "hold"): 0.131,
                   ("fast", "setup"): 5.876, ("fast", "hold"): 0.062}


@pytest.mark.parametrize("name", ["flow_timing_slow_fast.txt", "flow_timing_fast_slow.txt"])
def test_worst_slack_of_each_corner_in_either_order(name):
    assert fg.worst_slacks(text(name)) == EXPECTED_SLACKS


def test_garbled_timing_report():
    with pytest.raises(FigureError, match="no hold path at corner slow"):
        fg.worst_slacks(text("flow_timing_garbled.txt"))


def test_slack_against_its_verdict():
    report = text("flow_timing_slow_fast.txt").replace("-0.412 (VIOLATED)", "-0.412 (MET)")
    with pytest.raises(FigureError):
        fg.worst_slacks(report)


def test_timing_report_without_the_fast_corner(tmp_path):
    timing = tmp_path / "timing.rpt"
    timing.write_text(text("flow_timing_slow_fast.txt").split("corner fast")[0])
    with pytest.raises(FigureError, match="no fast corner"):
        fg.figures(case("flow_route.txt"), timing, case("flow_power.txt"))


def test_corner_reported_twice():
    with pytest.raises(FigureError):
        fg.worst_slacks(text("flow_timing_slow_fast.txt") * 2)


# power
def test_power_in_milliwatts():
    assert fg.power_mw(text("flow_power.txt")) == pytest.approx(1.234567, rel=1e-6)


def test_power_report_without_total():
    with pytest.raises(FigureError):
        fg.power_mw(text("flow_power_garbled.txt"))


# whole
def test_figures_printed_in_order(capsys):
    assert fg.main([case("flow_route.txt"), case("flow_timing_fast_slow.txt"),
                    case("flow_power.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "antenna_violations = 1",
        "setup_slack_slow_ns = -0.4120",
        "hold_slack_slow_ns = 0.1310",
        "setup_slack_fast_ns = 5.8760",
        "hold_slack_fast_ns = 0.0620",
        "power_mw = 1.2346",
    ]


@pytest.mark.parametrize("reports", [
    ["flow_route.txt", "flow_timing_garbled.txt", "flow_power.txt"],
    ["flow_route.txt", "flow_timing_slow_fast.txt", "flow_power_garbled.txt"],
    ["flow_route.txt", "flow_timing_slow_fast.txt", "no_such_power.txt"],
    ["no_such_route.log", "flow_timing_slow_fast.txt", "flow_power.txt"],
])
def test_no_figure_from_a_missing_or_garbled_report(reports, capsys):
    assert fg.main([case(name) for name in reports]) == 1
    assert capsys.readouterr().out == ""
