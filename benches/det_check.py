#!/usr/bin/env python3
# ===========================================================================
# det_check.py: detector alignment alone, against its limit
# ===========================================================================
"""det_align.sp through benches/blocks/run.sh at one corner, judged against the max of the
det_align row in signoff/tiavo.limits.toml.

The refbuf_lead_unit fault is judged by this check (make det-check). The fault patches
tiavo_refbuf only, and det_align.sp is the one model-bench deck that simulates it. The deck's
PRC zero and detector offset are its .param defaults, typical's figures on the extracted
ring, so at another corner the figure is not the row's figure.

A failed deck, a missing or doubled figure or an unreadable limit exits 1 with its reason,
which signoff does not take as the fault's catch.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECK = "benches/blocks/det_align.sp"
LIMITS = os.path.join(ROOT, "signoff", "tiavo.limits.toml")
FIGURE = re.compile(r"^det_align_ps\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


def limit(path=LIMITS, name="det_align"):
    """The max of the [[spec]] row NAME in the limits file."""
    with open(path, "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise CheckError(f"{path}: expected one [[spec]] row '{name}' with a max, "
                         f"found {len(rows)}")
    return float(rows[0]["max"])


def figure(lines):
    """det_align_ps from the deck's printed lines: exactly one, a finite number."""
    hits = [m.group(1) for m in (FIGURE.match(ln.strip()) for ln in lines) if m]
    if len(hits) != 1:
        raise CheckError(f"{DECK} printed det_align_ps {len(hits)} times, expected once")
    try:
        value = float(hits[0])
    except ValueError:
        raise CheckError(f"{DECK}: det_align_ps = {hits[0]} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CheckError(f"{DECK}: det_align_ps = {hits[0]} is not finite")
    return value


def judge(value, max_ps):
    """True when the figure (a lead or a lag) is within the limit."""
    return abs(value) <= max_ps


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_025C_1v80")
    args = ap.parse_args()
    max_ps = limit()
    proc = subprocess.run(["bash", os.path.join(HERE, "blocks", "run.sh"), DECK, args.corner],
                          cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(proc.stderr)
    if proc.returncode != 0:
        raise CheckError(f"{DECK} at {args.corner} failed (rc={proc.returncode})")
    value = figure(proc.stdout.splitlines())
    if not judge(value, max_ps):
        print(f"det_align over the limit: det_align_ps = {value:.2f} ps against {max_ps:g} "
              f"at {args.corner}")
        return 1
    print(f"det_align within the limit: det_align_ps = {value:.2f} ps against {max_ps:g} "
          f"at {args.corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"det_check failed: {e}", file=sys.stderr)
        sys.exit(1)
