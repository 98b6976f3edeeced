#!/usr/bin/env python3
# ============================================================================
# lock_model.py : model lock transient from reset (doc/plots/lock_model.png)
# ============================================================================
"""Usage: python3 doc/plots/lock_model.py RUN_NAME RUN_DIR

RUN_DIR is a model-bench run folder at one corner (benches/loop.py --bench model) holding
model_log.txt, model_script.txt and model_params.txt. Writes doc/plots/lock_model.png
(generated; this script is its generator), titled with RUN_NAME and the corner.

The log has no sequencer state, so the spans are read from what it does record: BIAS ends
at the first band or code move (the SAR's first window), CAL at the first injection pulse,
and ACQ with TRACK at the lock flag.
"""
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
REF_NS = 20.0
EDGES_PER_PERIOD = 8
SHADES = ["C7", "C1", "C2", "C0", "C4", "C0"]


def read_log(run):
    rows, marks = [], {}
    with open(os.path.join(run, "model_log.txt")) as f:
        for line in f:
            w = line.split()
            if w and w[0] == "c":
                rows.append([float(x) for x in w[1:]])
            elif w and w[0] == "mark":
                marks[int(w[2])] = int(w[1])
    a = np.array(rows)
    names = ["cycle", "t_ns", "phase", "offset", "pulse", "pointer", "dac", "band", "locked"]
    return {k: a[:, i] for i, k in enumerate(names)}, marks


def read_params(run):
    prc, source = [], "schematic ring"
    with open(os.path.join(run, "model_params.txt")) as f:
        for line in f:
            w = line.split()
            if "extracted ring" in line:
                source = "extracted ring"
            if w and w[0] == "prc":
                prc.append((float(w[1]), float(w[2])))
    return prc, source


def prc_zero(prc):
    # falling zero of the phase response, as the model takes it
    for (x0, s0), (x1, s1) in zip(prc, prc[1:]):
        if s0 > 0.0 >= s1:
            return x0 - s0 * (x1 - x0) / (s1 - s0)
    return None


def main(name, run):
    rec, marks = read_log(run)
    prc, source = read_params(run)
    cycle, t_us = rec["cycle"], rec["t_ns"] * 1e-3

    # spans from reset
    at = {int(c): t for c, t in zip(cycle, t_us)}
    start = marks[0] + 1
    moved = (rec["dac"] != rec["dac"][1]) | (rec["band"] != rec["band"][1])
    cal = cycle[np.flatnonzero(moved & (cycle > start))[0]]
    acq = cycle[np.flatnonzero(rec["pulse"] > 0)[0]]
    lock = cycle[np.flatnonzero(rec["locked"] > 0)[0]]
    spans = [("BIAS", start, cal), ("CAL", cal, acq), ("ACQ, TRACK", acq, lock),
             ("LOCKED", lock, marks[3]), ("spread", marks[3], marks[4]),
             ("LOCKED", marks[4], marks[6])]

    # ring frequency from the phase at each REF edge, and its 16-cycle mean
    f_mhz = np.diff(rec["phase"]) / EDGES_PER_PERIOD / REF_NS * 1e3
    f_mean = np.convolve(f_mhz, np.ones(16) / 16, mode="valid")
    zero = prc_zero(prc)
    pulsed = rec["pulse"] > 0

    # left column reset to lock, right column the whole run
    fig, ax = plt.subplots(3, 2, figsize=(10, 6), dpi=80, sharex="col",
                           gridspec_kw={"width_ratios": [1, 2]})
    for col, right in enumerate((at[lock] + 20.0, t_us[-1])):
        a = ax[:, col]
        a[0].plot(t_us[1:], f_mhz, lw=0.3, color="0.75")
        a[0].plot(t_us[16:], f_mean, lw=0.9, color="C0")
        a[0].set_ylim(560, 640)
        a[1].step(t_us, rec["dac"], where="post", lw=0.8)
        band = a[1].twinx()
        band.step(t_us, rec["band"], where="post", lw=0.8, color="C1")
        band.set_ylim(-0.5, 7.5)
        a[2].plot(t_us[pulsed], rec["offset"][pulsed], ".", ms=1, color="C2")
        if zero is not None:
            a[2].axhline(zero, color="k", lw=0.6, ls=":")
        a[2].set_ylim(-4, 4)
        a[2].set_xlim(t_us[0], right)
        a[2].set_xlabel("time from reset release (us)")
        for (label, x0, x1), colour in zip(spans, SHADES):
            for axis in a:
                axis.axvspan(at[x0], at[x1], color=colour, alpha=0.25, lw=0,
                             label=label if axis is ax[0, 0] else None)
        a[2].axvline(at[marks[5]], color="C3", lw=0.8)
        if col == 1:
            band.set_ylabel("band", color="C1")
            a[2].text(at[marks[5]], 3.6, " drift step", color="C3", fontsize=7, va="top")
    ax[0, 0].set_ylabel("ring f (MHz)")
    ax[1, 0].set_ylabel("DAC code")
    ax[2, 0].set_ylabel("pulse from its\nedge (edges)")

    handles, labels = ax[0, 0].get_legend_handles_labels()
    keep = dict(zip(labels, handles))
    if zero is not None:
        keep[f"PRC zero, {zero:.2f} edges"] = plt.Line2D([], [], color="k", lw=0.6, ls=":")
    fig.legend(keep.values(), keep.keys(), loc="lower center", ncol=6, fontsize=7,
               frameon=False)
    corner = os.path.basename(os.path.normpath(run))
    fig.suptitle(f"Run {name}, {corner}: lock from reset and spread in the model of the "
                 f"{source}, lock {at[lock] - at[start]:.1f} us after reset release", fontsize=9)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(os.path.join(HERE, "lock_model.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
