# ============================================================================
# figures.py: the flow's figures, read from its reports
# ============================================================================
"""The flow's figures from its route log, timing report and power report.

A missing file or a report that does not parse raises FigureError, and the command line then
exits 1 without printing any figure.
"""
import argparse
import re
import sys
from pathlib import Path

FIGURE_ORDER = ["route_violations", "antenna_violations",
                "setup_slack_slow_ns", "hold_slack_slow_ns",
                "setup_slack_fast_ns", "hold_slack_fast_ns", "power_mw"]

DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group \S.*$")
PATH_START = re.compile(r"^Startpoint: ")
ENDPOINT = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
POWER_TOTAL = re.compile(r"^Total(\s+[-+0-9.eE]+){4}\s+[0-9.]+%\s*$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def last_count(text, pattern, what):
    counts = [int(m.group(1)) for line in text.splitlines() if (m := pattern.search(line))]
    if not counts:
        raise FigureError(f"no {what} line")
    return counts[-1]


def route_violations(text):
    """Detailed-route violations after the last iteration (DRT-0199 lines)."""
    return last_count(text, DRT_VIOLATIONS, "detailed-route violation count")


def antenna_violations(text):
    """Nets violating the antenna rule in the last check_antennas (ANT-0002 lines)."""
    return last_count(text, ANTENNA_NETS, "check_antennas net count")


def worst_slacks(text):
    """Worst setup and hold slack of each corner, over every path group.

    The report holds one 'corner NAME' line per corner, each followed by OpenSTA's
    report_checks -format end tables for max and min delay, and then full paths, which are
    not read. Recovery and removal count with setup and hold.
    """
    slacks = {}
    corner = check = None
    for line in text.splitlines():
        if m := CORNER.match(line):
            corner, check = m.group(1), None
            if corner in slacks:
                raise FigureError(f"corner {corner} reported twice")
            slacks[corner] = {"setup": [], "hold": []}
        elif m := GROUP.match(line):
            if corner is None:
                raise FigureError("a path group before any corner line")
            check = m.group(2)
        elif PATH_START.match(line):
            check = None
        elif check and (m := ENDPOINT.match(line)):
            slack = float(m.group(1))
            if (slack < 0) != (m.group(2) == "VIOLATED"):
                raise FigureError(f"slack {slack} marked {m.group(2)}")
            slacks[corner][check].append(slack)
    if not slacks:
        raise FigureError("no corner in the timing report")
    worst = {}
    for corner, checks in slacks.items():
        for check, values in checks.items():
            if not values:
                raise FigureError(f"no {check} path at corner {corner}")
            worst[corner, check] = min(values)
    return worst


def power_mw(text):
    """Total power of OpenSTA's report_power, in mW (the report is in W)."""
    totals = [line for line in text.splitlines() if POWER_TOTAL.match(line)]
    if len(totals) != 1:
        raise FigureError(f"{len(totals)} Total lines in the power report, one expected")
    return float(totals[0].split()[4]) * 1e3


def figures(route_log, timing_report, power_report):
    route = read_text(route_log)
    slacks = worst_slacks(read_text(timing_report))
    result = {"route_violations": route_violations(route),
              "antenna_violations": antenna_violations(route)}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FigureError(f"no {corner} corner in {timing_report}")
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    result["power_mw"] = power_mw(read_text(power_report))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("route_log")
    parser.add_argument("timing_report")
    parser.add_argument("power_report")
    args = parser.parse_args(argv)
    try:
        result = figures(args.route_log, args.timing_report, args.power_report)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name in FIGURE_ORDER:
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
