#!/usr/bin/env python3
# ============================================================================
# lock.py : transistor-loop lock transient at each corner (doc/plots/lock.png)
# ============================================================================
"""Usage: python3 doc/plots/lock.py RUN_NAME RUN_TT RUN_SS RUN_FF

Each RUN is a loop-bench run folder (benches/loop.py --tag ...) holding phase_errors.csv:
per reference cycle the pointer, its step, the ring edges in the period and the
pre-injection phase error; its command.log gives locked_transistors and cells.spice tells
an extracted ring from the schematic. Writes doc/plots/lock.png (generated; this script is
its generator), titled with RUN_NAME.
"""
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]


def read_run(run):
    path = os.path.join(run, "phase_errors.csv")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"lock.py: no cycles in {path}")
    n = [int(r["cycle"]) for r in rows]
    e = [float(r["pre_injection_error_edges"]) for r in rows]
    d = [float(r["edges"]) - 96 - int(r["step"]) for r in rows]
    p = [int(r["pointer"]) for r in rows]
    return n, e, d, p


def figure(run, key):
    with open(os.path.join(run, "command.log")) as f:
        for line in f:
            if line.startswith(key + " ="):
                return line.split("=")[1].strip()
    return "?"


def ring_source(run):
    with open(os.path.join(run, "cells.spice")) as f:
        text = f.read()
    body = re.search(r"^\.subckt\s+tiavo_ring\b.*?^\.ends", text, re.M | re.I | re.S)
    extracted = body and re.search(r"^C\d+\s", body.group(0), re.M)
    return "extracted ring" if extracted else "schematic ring"


def main(name, runs):
    fig, ax = plt.subplots(3, 1, figsize=(6, 5.5), dpi=90, sharex=True)
    for corner, run in zip(CORNERS, runs):
        n, e, d, p = read_run(run)
        label = f"{corner}, locked = {figure(run, 'locked_transistors')}"
        ax[0].plot(n, e, ".-", ms=3, label=label)
        ax[1].plot(n, d, ".-", ms=3)
        ax[2].step(n, p, where="post")
    ax[0].set_ylabel("pre-injection\nerror (edges)")
    ax[1].set_ylabel("edges - (96 + i)")
    ax[2].set_ylabel("pointer")
    ax[2].set_xlabel("reference cycle")
    ax[0].legend(fontsize=7)
    ax[0].set_title(f"Run {name}: transistor loop on the {ring_source(runs[0])}, "
                    "logic in d_cosim, started in lock", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "lock.png"))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
