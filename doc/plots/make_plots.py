#!/usr/bin/env python3
"""Draw the README's plots from one loop bench run folder (generator of doc/plots/*.png).

Usage: python3 doc/plots/make_plots.py build/loop/tt_025C_1v80 [tag]

Reads tune_coarse.json and tune_fine.json (the ring's frequency at each band and code, from
the loop bench's tuning step) and phase_errors.csv (per-cycle edges and pre-injection phase
errors of the transistor loop), and writes doc/plots/tuning_TAG.png and lock_TAG.png.
The figures are schematic simulations of that run; the PNGs say which run in their titles.
"""
import csv
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def main(run, tag):
    name = os.path.basename(os.path.normpath(run))
    pts = []
    for t in ("coarse", "fine"):
        with open(os.path.join(run, f"tune_{t}.json")) as f:
            pts += json.load(f)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for b in range(4):
        p = sorted((q["code"], q["f_hz"] / 1e6) for q in pts if q["band"] == b and q["f_hz"] > 0)
        if p:
            ax.plot([c for c, _ in p], [f for _, f in p], "o-", label=f"band {b}")
    ax.axhline(600, color="k", lw=0.6, ls=":")
    ax.set_xlabel("DAC code")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Ring tuning in the core, schematic ({name}, {tag})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, f"tuning_{tag}.png"))

    rows = list(csv.DictReader(open(os.path.join(run, "phase_errors.csv"))))
    n = [int(r["cycle"]) for r in rows]
    e = [float(r["pre_injection_error_edges"]) for r in rows]
    d = [float(r["edges"]) - 96 - int(r["step"]) for r in rows]
    fig, ax = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    ax[0].plot(n, e, ".-")
    ax[0].set_ylabel("pre-injection\nerror (edges)")
    ax[0].set_title(f"Transistor loop, schematic ({name}, {tag})", fontsize=9)
    ax[1].plot(n, d, ".-")
    ax[1].set_ylabel("edges - (96 + i)")
    ax[1].set_xlabel("reference cycle")
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, f"lock_{tag}.png"))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tt")
