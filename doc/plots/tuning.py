#!/usr/bin/env python3
# ============================================================================
# tuning.py : ring tuning plot, every band at each corner (doc/plots/tuning.png)
# ============================================================================
"""Usage: python3 doc/plots/tuning.py RUN_NAME RUN_TT RUN_SS RUN_FF

Each RUN is a model-bench run folder (benches/loop.py --bench model --tag ...) whose
blocks/ring_model/run.log holds f_b<band>_c<code>_mhz: the ring's frequency at codes 256,
512 and 768 of every band, each reading corrected for the slow part that a code step leaves
(benches/blocks/ring_model.sp, run 1), and model_params.txt, whose first line names the ring.
Writes doc/plots/tuning.png (generated; this script is its generator).
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]


def read_map(run):
    path = os.path.join(run, "blocks", "ring_model", "run.log")
    pts = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"f_b(\d)_c(\d+)_mhz = ([-0-9.eE+]+)", line)
            if m:
                pts.setdefault(int(m.group(1)), []).append((int(m.group(2)), float(m.group(3))))
    if sorted(pts) != list(range(8)) or any(len(v) != 3 for v in pts.values()):
        raise SystemExit(f"tuning.py: {path} does not hold three codes of eight bands")
    return pts


def ring_source(run):
    with open(os.path.join(run, "model_params.txt")) as f:
        head = f.readline()
    return "extracted ring" if "extracted ring" in head else "schematic ring"


def main(name, runs):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.5), dpi=100, sharey=True)
    for ax, corner, run in zip(axes, CORNERS, runs):
        for band, p in sorted(read_map(run).items()):
            p.sort()
            ax.plot([c for c, _ in p], [f for _, f in p], "o-", ms=3, label=f"band {band}")
        ax.axhline(600, color="k", lw=0.6, ls=":")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("DAC code")
    axes[0].set_ylabel("settled ring frequency (MHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=8, fontsize=7, frameon=False)
    fig.suptitle(f"Run {name}: settled ring tuning with the core's load, "
                 f"{ring_source(runs[0])} (model bench, ring_model.sp)", fontsize=9)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(os.path.join(HERE, "tuning.png"))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
