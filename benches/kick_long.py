#!/usr/bin/env python3
# ===========================================================================
# kick_long.py: the model's two-state bias kick against 40 us of ring
# ===========================================================================
"""make bias-kick-long: the kick deck's two steps and the bias deck at the corner, run here
as the model bench runs them, give the model's two-state share of a code step; then
benches/blocks/ring_kick_long.sp takes the kick deck's carry step (m+8 -> m-16) on the same
band, code and K, and its share of the step (df + 24 K) is printed beside the model's.
Outside CI: the long deck costs about three hours of CPU."""
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import corner_header as ch  # noqa: E402
import model as mb  # noqa: E402

DECK = "benches/blocks/ring_kick_long.sp"


def model_share(params, k_mhz, low, high, t_ns):
    """The model's f share in MHz t_ns after a step of low codes in the dumped bits and high
    codes in the high bits, as tiavo_ring_model.sv adds and decays it."""
    dump_n, carry_n, dump_p, carry_p, tau_n, tau_p = params
    return (k_mhz * (carry_n * high - dump_n * low) * math.exp(-t_ns / tau_n) +
            k_mhz * (carry_p * high - dump_p * low) * math.exp(-t_ns / tau_p))


def main(argv=None):
    ap = argparse.ArgumentParser(description="the bias kick over 40 us against the model")
    ap.add_argument("--corner", default="tt_025C_1v80")
    args = ap.parse_args(argv)

    d = os.path.join(ROOT, "build", "kick_long", args.corner)
    os.makedirs(d, exist_ok=True)
    hdr = os.path.join(d, "header.spice")
    with open(hdr, "w") as f:
        f.write(ch.header(args.corner))
    net = os.path.join(d, "cells.spice")
    with open(net, "w") as f:
        for b in mb.BLOCKS:
            with open(ch.block_file(b)) as g:
                f.write(g.read() + "\n")

    # the model's share, from the short decks of this run
    kick, cpu_kick = mb.run_kick(d, hdr, net)
    group = mb.read_deck_log(mb.KICK_DECK, os.path.join(d, "blocks", "ring_kick_group"), 0)
    band, m, k_mhz = mb.need(group, ["band600", "carry_code", "carry_k_mhz"], mb.KICK_DECK)
    params = mb.need(kick, ["dump_kick_n", "carry_kick_n", "dump_kick_p", "carry_kick_p",
                            "kick_tau_n_ns", "kick_tau_p_ns"], mb.KICK_DECK)
    dump_n, carry_n, dump_p, carry_p, tau_n, tau_p = params

    fig, cpu = mb.run_deck(d, DECK, hdr, net, {"band": str(int(band)),
                                               "cstart": str(int(m) + 8),
                                               "cend": str(int(m) - 16)})

    print(f"band = {int(band)}\ncarry_code = {int(m)}\ncarry_k_mhz = {k_mhz:.5f}")
    print(f"# model: vbn dump {dump_n:.4f} carry {carry_n:.4f} tau {tau_n:.0f} ns, "
          f"vbp dump {dump_p:.4f} carry {carry_p:.4f} tau {tau_p:.0f} ns")
    print("# t_ns  deck_lsb  model_lsb  diff_lsb  dvbn_uv  dvbp_uv")
    worst = 0.0
    times = sorted(int(n[3:-6]) for n in fig if n.startswith("df_") and n.endswith("ns_mhz"))
    if not times:
        raise mb.BenchError(f"{DECK} printed no read windows")
    for t in times:
        # the share against the settled step, in fine LSBs; the window centre is 32 periods in
        deck = (fig[f"df_{t}ns_mhz"] + 24 * k_mhz) / k_mhz
        model = model_share(params, k_mhz, 40, -64, t + 53.0) / k_mhz
        worst = max(worst, abs(deck - model))
        print(f"# {t:6d}  {deck:8.3f}  {model:9.3f}  {deck - model:8.3f}  "
              f"{fig[f'dvbn_{t}ns_uv']:7.1f}  {fig[f'dvbp_{t}ns_uv']:7.1f}")
        print(f"share_{t}ns_lsb = {deck:.4f}")
        print(f"model_{t}ns_lsb = {model:.4f}")
    print(f"kick_long_worst_lsb = {worst:.4f}")
    print(f"kick_long_cpu_s = {cpu + cpu_kick:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except mb.BenchError as e:
        print(f"kick_long failed: {e}", file=sys.stderr)
        sys.exit(1)
