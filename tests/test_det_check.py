"""Tests of benches/det_check.py, the short own test that judges the refbuf_lead_unit fault.

Each function on an input with a known answer: the limit read from a limits file (the locked
one and small cases in tests/cases/), the figure read from printed lines, and the judgement
on both sides of the limit, with a lead and a lag; a missing, doubled or garbled input must
raise CheckError.
"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import det_check as dc  # noqa: E402
from det_check import CheckError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_limit_of_the_locked_file():
    assert dc.limit() == 25.0


def test_limit_of_a_case_file():
    assert dc.limit(os.path.join(CASES, "limits_det_12.toml")) == 12.5


@pytest.mark.parametrize("case", ["limits_no_det.toml", "limits_det_twice.toml"])
def test_limit_refuses_a_missing_or_doubled_row(case):
    with pytest.raises(CheckError):
        dc.limit(os.path.join(CASES, case))


def test_limit_of_a_missing_file():
    with pytest.raises(OSError):
        dc.limit(os.path.join(CASES, "no_such_limits.toml"))


def test_figure_among_other_lines():
    lines = ["det_align_w00_ps = -3.10", "det_to_centre_w00_ps = 12.0",
             "  det_align_ps = 6.28  ", "pg_width_w00_ps = 520.1"]
    assert dc.figure(lines) == pytest.approx(6.28)


@pytest.mark.parametrize("lines", [
    [],                                                   # no figure
    ["det_align_w00_ps = 6.28"],                          # only a per-trim figure
    ["det_align_ps = 6.28", "det_align_ps = 30.1"],       # printed twice
    ["det_align_ps = 6.2x8"],                             # garbled
    ["det_align_ps = nan"],                               # not finite
])
def test_figure_refuses_a_missing_doubled_or_garbled_line(lines):
    with pytest.raises(CheckError):
        dc.figure(lines)


@pytest.mark.parametrize("value, ok", [
    (6.28, True), (-6.28, True),        # typical's figure, as a lag and as a lead
    (24.9, True), (-24.9, True),
    (25.37, False), (-25.37, False),    # just over, either sign
    (12.6 * 2, False),                  # a factor of 2 on a figure half the limit
    (103.0, False),                     # the fault's figure at typical on the schematic ring
])
def test_judge_on_both_sides_and_both_signs(value, ok):
    assert dc.judge(value, 25.0) is ok
