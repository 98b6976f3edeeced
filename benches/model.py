#!/usr/bin/env python3
# ===========================================================================
# model.py: block decks at the corner, then the real-number model
# ===========================================================================
"""Tiavo model bench.

Under `signoff` (bench `model`) it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_CORNER/_VDD/_TEMP/_SEED. By hand, `python3 benches/model.py --corner tt_025C_1v80`
writes the header and netlist itself into build/model/CORNER/. benches/loop.py calls
run(run_dir, header_path, netlist_path, corner, vdd, temp, seed).

Every figure printed comes from this run: the block decks are simulated at the corner, their
figures become the model's parameter file (model_params.txt), and the model
(build/model/tiavo_model_run, `make -C model`) runs the real logic from reset. Nothing is
kept between runs. A figure that a deck should print and did not print stops the bench.
"""
import argparse
import fcntl
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# one core a bench: numpy's BLAS would take every core for the profile fit
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spectrum as sp  # noqa: E402

BLOCKS = ["ring", "pg", "refbuf", "ppi", "bbpd", "div8", "outbuf", "bias"]
MODEL_BIN = os.path.join(ROOT, "build", "model", "tiavo_model_run")
T_EDGE_PS = sp.T_EDGE_PS
TRIMS = ["00", "01", "10", "11"]

# register map (auto mode)
CTRL_AUTO = 0x0581
SPREAD_ON = 1 << 9
PERIOD = 1600
LOCK_LIMIT_CYCLES = 22500         # 450 us, three times the limit: a slow lock still prints
INTEGER_CYCLES = 4096
SPREAD_CYCLES = 10 * PERIOD
DRIFT_LSB = 8                     # size of the drift step for the tracking bandwidth
RJ_STAND_IN_PS = 10.0             # the integer-mode random-jitter limit, when no budget ran


class BenchError(RuntimeError):
    pass


def log(msg):
    print(f"# {msg}", flush=True)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
BAD = re.compile(r"^(error|.*fatal)|simulation interrupted|no such vector|measure.*failed",
                 re.IGNORECASE)
MEASURE_MISS = re.compile(r"^Error: measure\s+\S+\s+.*out of interval")


def hd_spice():
    p = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(p):
        raise BenchError(f"missing kit cell SPICE {p}")
    return p


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


REUSE = False      # --params-only --reuse: take a deck's earlier log in the run folder


def run_deck(run_dir, deck, hdr, net, params=None, name=None):
    """Run one deck with the corner header and blocks in run_dir/blocks/NAME (the deck's
    file name unless name is given); returns (figures, CPU seconds)."""
    src = os.path.join(ROOT, deck)
    if not os.path.isfile(src):
        raise BenchError(f"missing deck {deck}")
    name = name or os.path.splitext(os.path.basename(deck))[0]
    d = os.path.join(run_dir, "blocks", name)
    if REUSE and os.path.isfile(os.path.join(d, "run.log")):
        figures = read_deck_log(deck, d, 0)
        log(f"{deck}: {len(figures)} figures from the earlier log in {d}")
        return figures, 0.0
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)

    # header.spice: kit models, kit cells, the blocks, and the ring's bench load
    lines = [f".include {hdr}", f".include {hd_spice()}", f".include {net}"]
    with open(net) as f:
        has_load = re.search(r"^\.subckt\s+tiavo_ring_load\b", f.read(), re.M | re.I)
    load = os.path.join(ROOT, "spice", "tiavo_ring_load.sp")
    # a deck that signoff runs with its own header includes the load itself
    with open(src) as f:
        has_load = has_load or re.search(r"^\.include\s+\S*tiavo_ring_load\.sp", f.read(),
                                         re.M | re.I)
    if not has_load and os.path.isfile(load):
        lines.append(f".include {load}")
    with open(os.path.join(d, "header.spice"), "w") as f:
        f.write("\n".join(lines) + "\n")

    with open(src) as f:
        text = f.read().splitlines()
    body = text[1:]
    for key, value in (params or {}).items():
        pat = re.compile(rf"^\.param\s+{key}\s*=", re.I)
        hits = [i for i, ln in enumerate(body) if pat.match(ln)]
        if len(hits) != 1:
            raise BenchError(f"{deck}: expected one '.param {key} =' line, found {len(hits)}")
        body[hits[0]] = f".param {key} = {value}"
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write("\n".join([text[0], ".include header.spice"] + body) + "\n")

    # the process's own rusage, so that decks run side by side each get their CPU time
    sys.path.insert(0, HERE)
    import corner_header as ch
    ch.spiceinit(d)
    env = dict(os.environ, ROOT=ROOT)
    with open(os.path.join(d, "run.log"), "w") as lf:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=lf,
                                stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    rc = proc.returncode
    cpu = usage.ru_utime + usage.ru_stime
    figures = read_deck_log(deck, d, rc)
    log(f"{deck}: {len(figures)} figures, {cpu:.0f} s CPU")
    return figures, cpu


def read_deck_log(deck, d, rc):
    with open(os.path.join(d, "run.log")) as lf:
        out = lf.read().splitlines()
    # a deck that checks its own measures still gets ngspice's "Error: measure ..." line for
    # each one that failed; the figures it needs are checked by name below instead
    bad = [ln for ln in out if BAD.search(ln) and not MEASURE_MISS.match(ln)]
    # a deck that stops with `quit 1` prints no note that its control section ran through
    ran = any("Simulation executed from .control section" in ln for ln in out)
    if rc != 0 or bad or not ran:
        raise BenchError(f"{deck} failed (rc={rc}): {bad[:3]}; see {d}/run.log")
    figures = {}
    for ln in out:
        m = FIGURE.match(ln.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def need(figures, names, deck):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{deck} did not print {', '.join(missing)}")
    return [figures[n] for n in names]


# ---------------------------------------------------------------------------
# Block figures at the corner
# ---------------------------------------------------------------------------
RING_DECK = "benches/blocks/ring_model.sp"
STEP_FIGURES = ["step_up_tau_ns", "step_dn_tau_ns", "step_up_kick_edges", "step_dn_kick_edges",
                "step1_up_kick_edges", "step1_dn_kick_edges"]
STEP_KEYS = ["tau_up_ns", "tau_dn_ns", "kick_up_edges", "kick_dn_edges", "kick1_up_edges",
             "kick1_dn_edges"]
STEP_CODES = 24                 # the larger step of the ring deck


def ring_figures(fig, deck):
    """The model's ring parameters from the ring deck's figures."""
    p = {}
    p["edge_err_ps"], p["dfdv_mhz_per_v"] = need(fig, ["edge_err_ps", "df_dvdd_mhz_per_v"], deck)
    p["band600"], p["code600"], p["lsb_mhz"] = need(fig, ["band600", "code600", "lsb_mhz"], deck)
    table = {}
    for name, value in fig.items():
        m = re.match(r"f_b(\d)_c(\d+)_mhz$", name)
        if m:
            table.setdefault(int(m.group(1)), []).append((int(m.group(2)), value))
    short = [b for b in range(8) if len(table.get(b, [])) < 2]
    if short:
        raise BenchError(f"{deck}: bands {short} have fewer than two measured codes")
    p["f_tab"] = {b: sorted(v) for b, v in table.items()}

    # the deck's own one-transient PRC is not taken: it samples the offsets unevenly and
    # reads beta low, and the model's PRC comes from ring_inject.sp (measure_blocks)

    for key, value in zip(STEP_KEYS, need(fig, STEP_FIGURES, deck)):
        p[key] = value

    # the fall's tail fitted where the deck resolved it, else the step read 300 ns after it
    if "fast_settled_mhz" in fig and "fast_tau_ns" in fig:
        p["fast_step_mhz"], p["fast_tau_ns"] = fig["fast_settled_mhz"], fig["fast_tau_ns"]
    else:
        p["fast_step_mhz"], = need(fig, ["fast_step_mhz"], deck)
        p["fast_tau_ns"] = None
    return p


def prc_figures(fig, deck, min_points=17):
    """The injection's PRC, its zero, beta and peak from a PRC deck's figures."""
    p = {}
    p["prc_zero_edges"], p["prc_zero_ps"], p["beta"], p["prc_peak_edges"] = need(
        fig, ["prc_zero_edges", "prc_zero_ps", "beta", "prc_peak_edges"], deck)
    pts = []
    i = 0
    while f"prc_x{i}" in fig:
        pts.append(tuple(need(fig, [f"prc_x{i}", f"prc_s{i}"], deck)))
        i += 1
    if len(pts) < min_points or min(x for x, _ in pts) > -3.5 or max(x for x, _ in pts) < 3.5:
        raise BenchError(f"{deck}: the PRC does not cover +/-4 edges ({len(pts)} points)")
    p["prc"] = sorted(pts)
    # beta at codes 256 and 767 of the band, where the deck ran them
    for name in ("beta_c256", "beta_c767"):
        if name in fig:
            p[name] = fig[name]
    return p


KICK_DECK = "benches/blocks/ring_kick.sp"
KICK_CODES = 24                 # each step of the kick deck, downwards
KICK_WINDOW_NS = 80             # the tail is read from the windows centred after this


def kick_shares(fig, step, deck, tau_n_ns, tau_p_ns):
    """(vbn part, vbp part, both in MHz at the step, K in MHz a code) of one step of the kick
    deck. With the filter settled the step is worth exactly its codes times the fast = 1 K,
    so what the windows read beyond that is the two filtered nodes decaying, each with its
    own time constant from the bias deck: a least-squares fit of
    y = a_n exp(-t/tau_n) + a_p exp(-t/tau_p) to the windows from 80 ns on, past the ring's
    own few-ns step response. The 21 us vbn part is nearly flat over the windows, the vbp
    part falls by about half."""
    k_mhz, = need(fig, ["group_k_mhz" if step == "group_down" else "carry_k_mhz"], deck)
    pts = []
    for name, value in fig.items():
        m = re.match(rf"{step}_df_(\d+)ns_mhz$", name)
        if m and int(m.group(1)) >= KICK_WINDOW_NS:
            pts.append((float(m.group(1)), value + KICK_CODES * k_mhz))
    pts.sort()
    if len(pts) < 4 or k_mhz <= 0:
        raise BenchError(f"{deck}: {len(pts)} windows of {step} after {KICK_WINDOW_NS} ns, "
                         f"K {k_mhz} MHz")
    if not 0 < tau_p_ns < tau_n_ns:
        raise BenchError(f"{deck}: time constants {tau_n_ns} ns (vbn) and {tau_p_ns} ns (vbp) "
                         "are not in order")
    t = np.array([x for x, _ in pts])
    y = np.array([v for _, v in pts])
    basis = np.column_stack([np.exp(-t / tau_n_ns), np.exp(-t / tau_p_ns)])
    (a_n, a_p), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(a_n), float(a_p), k_mhz


def kick_figures(fig, deck, carry, taus):
    """The filtered bias's share of a code step, as fractions of K a code for each of the
    two RC states (vbn, vbp), from the kick deck's two steps of -24 codes (m+32 -> m+8 inside
    a group, m+8 -> m-16 across the carry m): the group step's figures from fig, the carry
    step's from carry, and the time constants from the bias deck (taus). The group step
    gives the low bits' share; the carry step adds 40 codes of low bits and takes 64 codes
    off the high bits, which gives theirs. The deck's steps are downwards, and the model takes
    an upward step's share with the opposite sign."""
    tau_n, tau_p = need(taus, ["kick_tau_n_ns", "kick_tau_p_ns"], BIAS_TAU_DECK)
    g_n, g_p, k_g = kick_shares(fig, "group_down", deck, tau_n, tau_p)
    c_n, c_p, k_c = kick_shares(carry, "carry_down", deck, tau_n, tau_p)
    p = {"kick_tau_n_ns": tau_n, "kick_tau_p_ns": tau_p}
    for node, share_g, share_c in (("n", g_n, c_n), ("p", g_p, c_p)):
        dump = share_g / (KICK_CODES * k_g)
        p[f"dump_kick_{node}"] = dump
        p[f"carry_kick_{node}"] = -(share_c / k_c + 40.0 * dump) / 64.0
    return p


BIAS_TAU_DECK = "benches/blocks/bias_tau.sp"


def bias_taus(run_dir, hdr, net, band, code):
    """The filtered vbn's and vbp's time constants in ns from the bias deck with the legs'
    replica at band and code; returns (figures, CPU seconds)."""
    fig, cpu = run_deck(run_dir, BIAS_TAU_DECK, hdr, net,
                        {"band": str(int(band)), "code": str(int(code))})
    tau_n, tau_p = need(fig, ["tau_vbn_us", "tau_vbp_us"], BIAS_TAU_DECK)
    return {"kick_tau_n_ns": 1e3 * tau_n, "kick_tau_p_ns": 1e3 * tau_p}, cpu


KICK_FIRST_PERIODS = 36         # periods in the kick deck's first window (df_30ns)
KICK_RING_MHZ = 600.0           # the kick deck's ring, at the 600 MHz code


def kick_phase(fig, deck, carry, tau_dn_ns, taus):
    """The ring's own phase share of a code step with the filter in use, in edges a code of
    each group (+ = ahead for a step up), from the first window of the kick deck's two steps:
    the phase lost there beyond the settled step, the two bias states of kick_shares (time
    constants taus) and a first-order response of tau_dn_ns, the time constant that the
    model gives the step.
    The group step gives the dumped bits' share and the carry step, with its 40 dumped codes
    up and 64 high codes down, the high bits'. The drawn ring dips 60 to 75 MHz for 2 to
    4 ns just after a carry step (0.9 edge at tt across the 256 carry, run f1), where the
    ring deck's kick, read on the schematic, was 0.14 edge."""
    window_ns = 1e3 * KICK_FIRST_PERIODS / KICK_RING_MHZ
    tau_n, tau_p = need(taus, ["kick_tau_n_ns", "kick_tau_p_ns"], BIAS_TAU_DECK)
    lost = {}
    for step, figures in (("group_down", fig), ("carry_down", carry)):
        a_n, a_p, k_mhz = kick_shares(figures, step, deck, tau_n, tau_p)
        df_first, = need(figures, [f"{step}_df_30ns_mhz"], deck)
        step_mhz = -KICK_CODES * k_mhz
        share_mean = sum(a * tau / window_ns * (1.0 - math.exp(-window_ns / tau))
                         for a, tau in ((a_n, tau_n), (a_p, tau_p)))
        # MHz x ns is a thousandth of a period
        periods = 1e-3 * (window_ns * (df_first - step_mhz - share_mean) + step_mhz * tau_dn_ns)
        lost[step] = 8.0 * periods
    dump = lost["group_down"] / -KICK_CODES
    return {"dump_phase_edges": dump,
            "carry_phase_edges": (40.0 * dump - lost["carry_down"]) / 64.0}


# the kick deck's two steps, each a deck in its own folder
KICK_STEPS = [("ring_kick_group", {"kick_step": "0"}), ("ring_kick_carry", {"kick_step": "1"})]


def run_kick(run_dir, hdr, net, params=None, workers=len(KICK_STEPS), tau_dn_ns=None):
    """The kick deck's two steps side by side (workers at once), with params added to each,
    then the bias deck at the same band and code; returns (kick_figures, CPU seconds of the
    three), with kick_phase's figures added when the model's down-step time constant
    tau_dn_ns is given."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_deck, run_dir, KICK_DECK, hdr, net, dict(params or {}, **step),
                            name) for name, step in KICK_STEPS]
        (group, cpu_g), (carry, cpu_c) = [job.result() for job in jobs]
    taus, cpu_t = kick_taus(run_dir, hdr, net, group, params)
    figures = kick_figures(group, KICK_DECK, carry, taus)
    if tau_dn_ns is not None:
        figures.update(kick_phase(group, KICK_DECK, carry, tau_dn_ns, taus))
    return figures, cpu_g + cpu_c + cpu_t


def kick_taus(run_dir, hdr, net, group, params=None):
    """bias_taus at the kick deck's band and code: the caller's, or the 600 MHz code that
    the deck found."""
    params = params or {}
    if int(params.get("code_in", -1)) >= 0:
        band, code = int(params["band_in"]), int(params["code_in"])
    else:
        band, code = need(group, ["band600", "code600"], KICK_DECK)
    return bias_taus(run_dir, hdr, net, band, code)


# Decks that need no other deck's figures: the kick pair, then the others longest first. They
# run DECK_WORKERS at a time, each a single-threaded ngspice of its own; det_align.sp and the
# random-jitter budget follow the others while the kick decks, needed by neither, still run.
FIRST_DECKS = [(name, KICK_DECK, step) for name, step in KICK_STEPS] + [
    ("ring_inject", "benches/blocks/ring_inject.sp", {"prc_pts": "17", "edge_map": "0"}),
    ("ring_model", RING_DECK, {"prc_run": "0"}),
    ("ring_start", "benches/ring_start.sp", None),
    ("ppi_decode", "benches/blocks/ppi_decode.sp", None),
    ("bbpd_sign", "benches/blocks/bbpd_sign.sp", {"rail_run": "0"}),
    ("div8_600", "benches/blocks/div8_600.sp", None),
    ("bias_settle", "benches/blocks/bias_settle.sp", None),
    ("pg_idle", "benches/blocks/pg_idle.sp", None),
]
# the kick pair takes two workers, and the other decks keep the two they had beside one deck
DECK_WORKERS = 4


def measure_blocks(run_dir, hdr, net, corner, with_rj=True):
    """Simulate the block decks and, with with_rj, the random-jitter budget; returns
    (parameters for the model, CPU seconds by deck, rj_integer_ps or None)."""
    kick = [name for name, _ in KICK_STEPS]
    with ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
        jobs = {name: pool.submit(run_deck, run_dir, deck, hdr, net, params, name)
                for name, deck, params in FIRST_DECKS}
        p, cpu, figs = {}, {}, {}
        for name, _, _ in FIRST_DECKS:
            if name not in kick:
                figs[name], cpu[name] = jobs[name].result()
        p.update(block_figures(run_dir, hdr, net, figs, cpu))
        rj = None
        if with_rj:
            rj, cpu["rj_budget"] = rj_budget(run_dir, hdr, net, corner, p)
        for name in kick:
            figs[name], cpu[name] = jobs[name].result()
    taus, cpu["bias_tau"] = kick_taus(run_dir, hdr, net, figs["ring_kick_group"])
    p.update(kick_figures(figs["ring_kick_group"], KICK_DECK, figs["ring_kick_carry"], taus))
    return p, cpu, rj


def block_figures(run_dir, hdr, net, figs, cpu):
    """The model's parameters from every first deck but the kick deck, and det_align.sp run
    on them; adds det_align's CPU seconds to cpu."""
    p = {}
    # the ring deck without its one-transient PRC (run 3), which the model does not take
    p.update(ring_figures(figs["ring_model"], RING_DECK))

    # The PRC of one transient reads beta near 0.23 against 0.44 to 0.47 from separate
    # settled runs (doc/notes/model-bench-cpu.md), so the PRC comes from ring_inject.sp, in
    # 0.5-edge steps and without its edge map.
    p.update(prc_figures(figs["ring_inject"], "benches/blocks/ring_inject.sp"))
    need(figs["ring_inject"], ["beta_c256", "beta_c767"], "benches/blocks/ring_inject.sp")

    # The ring must start from the latched state and under the supply ramp at the corner;
    # the model takes neither figure, but the bench stops here when the ring stays dead.
    for name, value in zip(["latch_start_mhz", "ramp_start_mhz"],
                           need(figs["ring_start"], ["latch_start_mhz", "ramp_start_mhz"],
                                "benches/ring_start.sp")):
        print(f"{name} = {value:.1f}")

    p["bias_settle_us"], = need(figs["bias_settle"], ["bias_settle_us"],
                                "benches/blocks/bias_settle.sp")

    # every PG started with both injectors on and REF low must fall back to its idle levels
    p["pg_idle_ok"], p["pg_idle_injn_max_v"], p["pg_idle_injp_min_v"] = need(
        figs["pg_idle"], ["pg_idle_ok", "pg_idle_injn_max_v", "pg_idle_injp_min_v"],
        "benches/blocks/pg_idle.sp")
    p["bbpd_flip_ps"], p["det_latency_ps"] = need(
        figs["bbpd_sign"], ["bbpd_flip_ps", "bbpd_trclk_early_ps"], "benches/blocks/bbpd_sign.sp")

    deck = "benches/blocks/det_align.sp"
    fig, cpu["det_align"] = run_deck(run_dir, deck, hdr, net,
                                     {"prc_zero_ps": f"{p['prc_zero_ps']:.3f}",
                                      "bbpd_flip_ps": f"{p['bbpd_flip_ps']:.3f}"})
    p["det_align_ps"], = need(fig, ["det_align_ps"], deck)
    p["det_align_w"] = need(fig, [f"det_align_w{t}_ps" for t in TRIMS], deck)
    p["det_to_centre_w"] = need(fig, [f"det_to_centre_w{t}_ps" for t in TRIMS], deck)

    deck = "benches/blocks/ppi_decode.sp"
    lag_min, lag_max, p["ppi_tcq_ps"], ok = need(
        figs["ppi_decode"], ["ppi_lag_min_edges", "ppi_lag_max_edges", "ppi_tcq_max_ps",
                             "ppi_ok"], deck)
    if ok != 1:
        raise BenchError(f"{deck}: ppi_ok = {ok}")
    p["ppi_lag_edges"] = 0.5 * (lag_min + lag_max)

    deck = "benches/blocks/div8_600.sp"
    p["div8_tco_ps"], ratio = need(figs["div8_600"], ["div8_tco_ps_600", "div8_ratio_600"],
                                   deck)
    if abs(ratio - 8.0) > 0.01:
        raise BenchError(f"{deck}: divides by {ratio} at 600 MHz")
    return p


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------
T_PULSE_PS = 500.0      # REF edge to the pulse centre: only the detector's lead on it matters


def write_params(path, p, vdd, source):
    """The model's parameter file. The pulse centre is put at T_PULSE_PS after the REF edge
    and the detector at the deck's det_to_centre for each trim, so the two keep their measured
    spacing."""
    lines = [f"# {source}", f"vdd_nom {vdd}"]
    for b in sorted(p["f_tab"]):
        for code, f in p["f_tab"][b]:
            lines.append(f"f_tab {b} {code} {f:.4f}")
    for x, s in p["prc"]:
        lines.append(f"prc {x:.4f} {s:.5f}")
    # the ring deck gives the largest spacing error only: it is put on the odd edges
    for k in range(8):
        lines.append(f"edge_err_ps {k} {p['edge_err_ps'] if k % 2 else 0.0:.3f}")
    for k, lead in enumerate(p["det_to_centre_w"]):
        lines.append(f"t_det_ps {k} {T_PULSE_PS + lead:.3f}")
    # the bench brackets the detector's flip to 1 ps: that is its aperture here, and the PPI's
    lines += [
        f"dfdv_mhz_per_v {p['dfdv_mhz_per_v']:.4f}",
        f"tau_up_ns {p['tau_up_ns']:.4f}",
        f"tau_dn_ns {p['tau_dn_ns']:.4f}",
        f"kick_up_edges {p['kick_up_edges']:.5f}",
        f"kick_dn_edges {p['kick_dn_edges']:.5f}",
        f"kick1_up_edges {p['kick1_up_edges']:.5f}",
        f"kick1_dn_edges {p['kick1_dn_edges']:.5f}",
        f"kick_codes {STEP_CODES}",
        f"bias_settle_us {p['bias_settle_us']:.4f}",
        f"fast_step_mhz {p['fast_step_mhz']:.5f}",
        f"t_pulse_ps {T_PULSE_PS:.1f}",
        f"det_offset_ps {p['bbpd_flip_ps']:.3f}",
        "det_aperture_ps 1.0",
        f"det_latency_ps {p['det_latency_ps']:.2f}",
        "det_pair 2",
        f"ppi_lag_edges {p['ppi_lag_edges']:.3f}",
        "ppi_aperture_ps 1.0",
        f"ppi_tcq_ps {p['ppi_tcq_ps']:.2f}",
        f"div8_tco_ps {p['div8_tco_ps']:.2f}",
        "ring_dead 0",
    ]
    # without a resolved tail the model takes the fall at the down step's time constant
    if p.get("fast_tau_ns") is not None:
        lines.append(f"fast_tau_ns {p['fast_tau_ns']:.1f}")
    for node in ("n", "p"):
        dump, carry, tau = need(p, [f"dump_kick_{node}", f"carry_kick_{node}",
                                    f"kick_tau_{node}_ns"], KICK_DECK)
        lines += [f"dump_kick_{node} {dump:.5f}", f"carry_kick_{node} {carry:.5f}",
                  f"kick_tau_{node}_ns {tau:.1f}"]
    if "dump_phase_edges" in p:
        lines += [f"dump_phase_edges {p['dump_phase_edges']:.5f}",
                  f"carry_phase_edges {p['carry_phase_edges']:.5f}"]
    lines.append("end")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def ppi_offset(p):
    """PTR's PPI offset: at lock the detector sees edge p + 2, and the PPI decodes that
    ppi_lag_edges later, so the pointer is the decoded edge - 2 - lag, taken half an edge in
    because the decoder reports the last edge crossed."""
    return int(math.floor(-1.5 - p["ppi_lag_edges"] + 0.5)) % 8


# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------
def script_auto(p, rj_ps, drift_mhz):
    ptr = ppi_offset(p)
    return [
        "2 rst 1", "0 mark 0", f"0 rj {rj_ps:.3f}", f"1 write 5 {ptr}",
        f"0 wait_locked {LOCK_LIMIT_CYCLES}", "0 mark 1",
        f"{INTEGER_CYCLES} mark 2",
        f"0 write 0 {CTRL_AUTO | SPREAD_ON}", "0 mark 3",
        f"{SPREAD_CYCLES + PERIOD // 2} mark 4",
        f"0 write 0 {CTRL_AUTO}",
        f"{PERIOD + 600} mark 5", f"0 drift {drift_mhz:.4f}",
        "3000 mark 6", "0 end"]


def read_log(path):
    rows, marks, asserts, end = [], {}, None, None
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if not w:
                continue
            if w[0] == "c" and len(w) == 12:
                rows.append([float(x) for x in w[1:]])
            elif w[0] == "mark" and len(w) >= 3:
                marks[int(w[2])] = int(w[1])
            elif w[0] == "assert_failures":
                asserts = int(w[1])
            elif w[0] == "end":
                end = int(w[1])
            elif w[0] not in ("read", "locked"):
                raise BenchError(f"{path}: garbled line {ln.strip()[:60]!r}")
    if end is None or asserts is None or not rows:
        raise BenchError(f"{path}: the model run did not finish")
    a = np.array(rows)
    cols = ["cycle", "t_ns", "phase", "offset", "pulse", "pointer", "dac", "band", "locked",
            "cal_fail", "ring_dead"]
    return {c: a[:, i] for i, c in enumerate(cols)}, marks, asserts


def ring_source(net):
    """'extracted ring' when the netlist's tiavo_ring is an extraction (its body carries
    the extracted capacitors, lines C<n>, which the hand-written subcircuit has none of),
    else 'schematic ring'; a missing netlist or ring fails."""
    if not os.path.isfile(net):
        raise BenchError(f"no netlist {net}")
    with open(net) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+tiavo_ring\b.*?^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise BenchError(f"{net}: no tiavo_ring subcircuit")
    return "extracted ring" if re.search(r"^C\d+\s", m.group(0), re.M) else "schematic ring"


def run_model(run_dir, params_path, script, seed, plusargs=()):
    run_dir, params_path = os.path.abspath(run_dir), os.path.abspath(params_path)
    # make is a no-op when the build is current; the lock keeps corners run side by side
    # from building the same binary at once
    os.makedirs(os.path.dirname(MODEL_BIN), exist_ok=True)
    with open(MODEL_BIN + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        subprocess.check_call(["make", "-s", "-C", os.path.join(ROOT, "model")],
                              stdout=subprocess.DEVNULL)
    spath = os.path.join(run_dir, "model_script.txt")
    with open(spath, "w") as f:
        f.write("\n".join(script) + "\n")
    lpath = os.path.join(run_dir, "model_log.txt")
    cpu0 = child_cpu()
    with open(os.path.join(run_dir, "model_run.log"), "w") as lf:
        rc = subprocess.call([MODEL_BIN, f"+params={params_path}", f"+script={spath}",
                              f"+log={lpath}", f"+seed={seed}", *plusargs], cwd=run_dir,
                             stdout=lf, stderr=subprocess.STDOUT)
    cpu = child_cpu() - cpu0
    with open(os.path.join(run_dir, "model_run.log")) as lf:
        out = lf.read()
    if rc != 0 or "MODEL ERROR" in out:
        raise BenchError(f"model run failed (rc={rc}); see {run_dir}/model_run.log")
    for ln in out.splitlines():
        if ln.startswith("ASSERT"):
            log(ln)
    return read_log(lpath), cpu


def window(rec, marks, a, b):
    if a not in marks or b not in marks:
        raise BenchError(f"the model run has no marks {a} and {b}")
    c = rec["cycle"]
    return (c > marks[a]) & (c <= marks[b])


def model_figures(rec, marks, drift_step_cycle):
    """Figures of one auto-mode run."""
    fig = {}
    c = rec["cycle"]
    t = rec["t_ns"]
    start = marks[0] + 1
    locked = np.flatnonzero((rec["locked"] > 0) & (c > start))
    if locked.size == 0 or c[locked[0]] > start + LOCK_LIMIT_CYCLES:
        raise BenchError("the model never locked within 450 us of reset")
    fig["lock_us"] = (t[locked[0]] - t[c == start][0]) * 1e-3

    w_int = window(rec, marks, 1, 2)
    w_spr = window(rec, marks, 3, 4)
    for name, w in (("integer", w_int), ("spread", w_spr)):
        if not np.all(rec["locked"][w] > 0):
            raise BenchError(f"the model lost lock in its {name} window")
    peak_int, _ = sp.peak_in_rbw_db(rec["phase"][w_int])
    phase = rec["phase"][w_spr]
    peak_spr, _ = sp.peak_in_rbw_db(phase)
    fig["peak_reduction_db"] = peak_int - peak_spr
    top, depth, _, res = sp.fit_profile(phase, PERIOD)
    fig["spread_pct"] = sp.spread_pct(top, depth)
    fig["jitter_spread_ps"] = sp.jitter_ps(res)

    w_trk = window(rec, marks, 5, 6)
    k = int(np.flatnonzero(w_trk)[0])
    code = rec["dac"][k - 400:k + int(w_trk.sum())]
    fig["track_bw_mhz"] = sp.track_bw_mhz(code, 400)
    return fig


# ---------------------------------------------------------------------------
# The bench
# ---------------------------------------------------------------------------
def rj_budget(run_dir, hdr, net, corner, p):
    """rj_integer_ps from model/rj_budget.py, or None when it is absent or fails."""
    script = os.path.join(ROOT, "model", "rj_budget.py")
    if not os.path.isfile(script):
        log("model/rj_budget.py is absent: rj_integer_ps is not printed")
        return None, 0.0
    d = os.path.join(run_dir, "rj")
    os.makedirs(d, exist_ok=True)
    band, code = int(p["band600"]), int(p["code600"])
    # the process's own rusage (its ngspice runs included), as the kick deck runs beside it
    logp = os.path.join(d, "rj_budget.log")
    with open(logp, "w") as lf:
        proc = subprocess.Popen([sys.executable, script, "--dir", d, "--header", hdr,
                                 "--netlist", net, "--corner", corner, "--band", str(band),
                                 "--code", str(code), "--beta", f"{p['beta']:.4f}"],
                                stdout=lf, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(logp) as f:
        out = f.read()
    m = re.search(r"^rj_integer_ps = ([-+0-9.eE]+)\s*$", out, re.M)
    if rc != 0 or not m:
        log(f"model/rj_budget.py exited {rc} without rj_integer_ps: "
            f"rj_integer_ps is not printed (see {d}/rj_budget.log)")
        return None, cpu
    return float(m.group(1)), cpu


def run(run_dir, header_path, netlist_path, corner, vdd, temp, seed):
    """Block decks, fit, model run; prints and returns the model bench's figures."""
    t0 = time.time()
    p, cpu, rj = measure_blocks(run_dir, header_path, netlist_path, corner)
    if rj is None:
        # jitter_spread_ps would then carry an assumed random jitter, not this run's budget
        raise BenchError("model/rj_budget.py gave no rj_integer_ps: the spread jitter "
                         "cannot include this run's random jitter")
    rj_model = rj
    if rj is None:
        log(f"the spread run carries {RJ_STAND_IN_PS} ps rms of random jitter, the "
            "integer-mode limit, in place of the budget")

    params = os.path.join(run_dir, "model_params.txt")
    write_params(params, p, vdd, f"written by benches/model.py, model bench run at {corner} "
                                 f"({temp} C, {vdd} V, seed {seed}, "
                                 f"{time.strftime('%Y-%m-%d %H:%M')}), {ring_source(netlist_path)}")
    (rec, marks, asserts), cpu["model"] = run_model(
        run_dir, params, script_auto(p, rj_model, DRIFT_LSB * p["lsb_mhz"]), seed)

    fig = {"det_align_ps": abs(p["det_align_ps"])}
    for t, v in zip(TRIMS, p["det_align_w"]):
        fig[f"det_align_w{t}_ps"] = v
    fig["pg_idle_ok"] = p["pg_idle_ok"]
    fig["beta"] = p["beta"]
    fig["beta_c256"] = p["beta_c256"]
    fig["beta_c767"] = p["beta_c767"]
    fig["prc_peak_edges"] = p["prc_peak_edges"]
    if rj is not None:
        fig["rj_integer_ps"] = rj
    fig["model_assert_failures"] = asserts
    for k, v in fig.items():
        print(f"{k} = {v:.4g}")
    fig.update(model_figures(rec, marks, marks.get(5)))
    for k in ("lock_us", "spread_pct", "peak_reduction_db", "jitter_spread_ps", "track_bw_mhz"):
        print(f"{k} = {fig[k]:.4g}")
    for k, v in cpu.items():
        log(f"CPU {k}: {v:.1f} s")
    total = sum(cpu.values())
    print(f"model_cpu_s = {total:.0f}")
    log(f"wall {time.time() - t0:.0f} s")
    if asserts:
        raise BenchError(f"{asserts} model assertions failed (see model_run.log)")
    return fig


def model_only(params, corner, seed, rj_ps):
    """Bring-up: the model on a parameter file that an earlier run wrote."""
    d = os.path.join(ROOT, "build", "model", f"{corner}_params")
    os.makedirs(d, exist_ok=True)
    lsb = lsb_from_params(params)
    (rec, marks, asserts), cpu = run_model(d, params, script_auto(
        {"ppi_lag_edges": ppi_lag_from_params(params)}, rj_ps, DRIFT_LSB * lsb), seed)
    fig = model_figures(rec, marks, marks.get(5))
    fig["model_assert_failures"] = asserts
    for k, v in fig.items():
        print(f"{k} = {v:.4g}")
    log(f"model on {params} with {rj_ps} ps rms of random jitter: {cpu:.1f} s CPU")
    return 1 if asserts else 0


def _param_lines(params):
    with open(params) as f:
        return [ln.split() for ln in f if ln.strip() and not ln.startswith("#")]


def ppi_lag_from_params(params):
    for w in _param_lines(params):
        if w[0] == "ppi_lag_edges":
            return float(w[1])
    raise BenchError(f"{params}: no ppi_lag_edges")


def lsb_from_params(params):
    """The fine LSB at the 600 MHz point of the f table, in MHz (bands half a DAC span
    apart, as the ring steps them)."""
    pts = sorted((int(w[1]) * 512 + float(w[2]), float(w[3]))
                 for w in _param_lines(params) if w[0] == "f_tab")
    for (xa, fa), (xb, fb) in zip(pts, pts[1:]):
        if fa <= 600.0 <= fb and xb > xa:
            return (fb - fa) / (xb - xa)
    raise BenchError(f"{params}: the f table does not hold 600 MHz")


def setup(corner, wipe=True):
    """Run folder, header and netlist for a hand run."""
    sys.path.insert(0, HERE)
    import corner_header as ch
    if corner not in ch.CORNERS:
        raise BenchError(f"unknown corner {corner}")
    d = os.path.join(ROOT, "build", "model", corner)
    if wipe:
        shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d, exist_ok=True)
    hdr = os.path.join(d, "header.spice")
    with open(hdr, "w") as f:
        f.write(ch.header(corner))
    net = os.path.join(d, "cells.spice")
    with open(net, "w") as f:
        for b in BLOCKS:
            with open(ch.block_file(b)) as g:
                f.write(g.read() + "\n")
    proc, _, temp, vdd = ch.CORNERS[corner]
    return d, hdr, net, vdd, temp


def main():
    global DECK_WORKERS
    ap = argparse.ArgumentParser(description="Tiavo model bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80"))
    ap.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    ap.add_argument("--params-only", metavar="FILE",
                    help="run the decks and write the model's parameter file only (the logic "
                         "bench's cases)")
    ap.add_argument("--reuse", action="store_true",
                    help="with --params-only: take each deck's log from an earlier run in the "
                         "same folder where there is one")
    ap.add_argument("--workers", type=int, default=DECK_WORKERS,
                    help="decks run side by side by hand (never under signoff)")
    ap.add_argument("--params", metavar="FILE",
                    help="bring-up: run the model on this parameter file, no decks (never "
                         "under signoff; rj_integer_ps and det_align_ps are then not printed)")
    ap.add_argument("--rj", type=float, default=RJ_STAND_IN_PS,
                    help="with --params: random jitter in ps rms added in the model")
    args = ap.parse_args()
    if args.workers != DECK_WORKERS:
        if os.environ.get("SIGNOFF_DIR") or args.workers < 1:
            raise BenchError("--workers is for hand runs only, and at least 1")
        DECK_WORKERS = args.workers
    if args.params:
        if os.environ.get("SIGNOFF_DIR") or args.params_only:
            raise BenchError("--params is for bring-up only, never under signoff")
        return model_only(args.params, args.corner, args.seed, args.rj)
    if args.params_only:
        if os.environ.get("SIGNOFF_DIR"):
            raise BenchError("--params-only is never run under signoff")
        global REUSE
        REUSE = args.reuse
        d, hdr, net, vdd, temp = setup(args.corner, wipe=not args.reuse)
        cpu0 = child_cpu()
        p, _, _ = measure_blocks(d, hdr, net, args.corner, with_rj=False)
        source = (f"written by benches/model.py --params-only{' --reuse' if args.reuse else ''}"
                  f" from its block decks at {args.corner} (run folder "
                  f"build/model/{args.corner}, {time.strftime('%Y-%m-%d %H:%M')}), "
                  f"{ring_source(net)}")
        write_params(args.params_only, p, vdd, source)
        log(f"{args.params_only}: {child_cpu() - cpu0:.0f} s CPU")
        return 0
    if os.environ.get("SIGNOFF_DIR"):
        d = os.environ["SIGNOFF_DIR"]
        hdr, net = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    else:
        d, hdr, net, vdd, temp = setup(args.corner)
    run(d, hdr, net, args.corner, vdd, temp, args.seed)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, sp.ModelFigureError, subprocess.CalledProcessError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
