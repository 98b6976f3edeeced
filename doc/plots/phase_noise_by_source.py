#!/usr/bin/env python3
# ============================================================================================
# phase_noise_by_source.py   plot of the random-jitter budget by source
# ============================================================================================
"""Usage: python3 doc/plots/phase_noise_by_source.py RUN_NAME RUN_DIR [RUN_DIR ...]

Reads phase_noise.txt and rj_budget.txt that model/rj_budget.py leaves in each run folder
(the model bench's rj/ folder at one corner), and model_params.txt in the folder above, whose
first line names the ring. Writes doc/plots/phase_noise_by_source.png (generated; this
script is its generator), one panel a folder, each titled with RUN_NAME and the corner, the
name of the folder above rj/.
"""
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def figures(path):
    out = {}
    with open(path) as f:
        for line in f:
            if "=" in line and not line.startswith("#"):
                key, value = (w.strip() for w in line.split("=", 1))
                out[key] = value
    return out


def ring_source(run):
    with open(os.path.join(run, os.pardir, "model_params.txt")) as f:
        head = f.readline()
    return "extracted ring" if "extracted ring" in head else "schematic ring"


def main(name, runs):
    fig, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.4), dpi=90,
                             squeeze=False)
    for ax, run in zip(axes[0], runs):
        data = np.loadtxt(os.path.join(run, "phase_noise.txt"))
        fig_values = figures(os.path.join(run, "rj_budget.txt"))
        f = data[:, 0]
        free_ring, locked = data[:, 1], data[:, 4:7]
        total = locked.sum(axis=1)

        def l_dbc(s):
            return 10 * np.log10(s / 2)

        ax.semilogx(f, l_dbc(free_ring), "k:", lw=1, label="ring, free-running")
        ax.semilogx(f, l_dbc(locked[:, 0]), lw=1.2,
                    label=f"ring, locked ({float(fig_values['rj_ring_ps']):.2f} ps)")
        ax.semilogx(f, l_dbc(locked[:, 1]), lw=1.2,
                    label=f"reference ({float(fig_values['rj_ref_ps']):.2f} ps)")
        ax.semilogx(f, l_dbc(locked[:, 2]), lw=1.2,
                    label=f"bias and DAC ({float(fig_values['rj_bias_ps']):.2f} ps)")
        ax.semilogx(f, l_dbc(total), "k", lw=1.6,
                    label=f"total ({float(fig_values['rj_integer_ps']):.2f} ps rms)")
        ax.set_xlim(1e4, 25e6)
        ax.set_ylim(-150, -60)
        ax.set_xlabel("offset from 600 MHz (Hz)")
        ax.set_ylabel("L(f) (dBc/Hz)")
        corner = os.path.basename(os.path.dirname(os.path.normpath(run)))
        ax.set_title(f"run {name}, {corner}, beta {float(fig_values['beta']):.3f}",
                     fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6.5, loc="upper right")
    fig.suptitle(f"Integer-mode phase noise by source: estimate from the ISF and .noise of "
                 f"the {ring_source(runs[0])} (model/rj_budget.py), not a transient",
                 fontsize=8.5)
    fig.tight_layout()
    out = os.path.join(HERE, "phase_noise_by_source.png")
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
