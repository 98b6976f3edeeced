#!/usr/bin/env python3
# ============================================================================================
# rj_budget.py   integer-mode random-jitter budget from ISF and .noise
# ============================================================================================
"""Integer-mode random-jitter budget of the injection-locked ring: an estimate.

Usage: python3 model/rj_budget.py --dir RUN_DIR --header HEADER --netlist NETLIST --corner C
                                  [--band B --code N] [--beta X]

ngspice devices are silent in transient, so the ring's phase noise is built from its ISF
(charge kicks) and device noise (.noise at frozen bias points), then shaped by the injection
lock (thesis "Injection-locking techniques for multi-channel energy efficient transmitter",
eq. 2.17 and 4.8 to 4.10). Without --band and --code the 600 MHz code is searched; without
--beta, benches/blocks/ring_inject.sp is run for it.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as ms  # noqa: E402

# ============================================================================================
# Constants
# ============================================================================================
F_REF = 50e6
N_DIV = 12
F_OUT = N_DIV * F_REF
F_LOW = 10e3
F_HIGH = 25e6
F_FLICKER_REF = 1e6      # Hz: flicker amplitude read here, exponent from F_FLICKER_LOW
F_FLICKER_LOW = 1e5

# The crystal reference is assumed, not simulated: a -150 dBc/Hz floor and a 1/f^2 rise
# through -130 dBc/Hz at 10 kHz, typical of a 50 MHz crystal oscillator module.
XO_FLOOR_DBC = -150.0
XO_10K_DBC = -130.0

# Kick train
KICKS = 20
KICK_SPACING = 2         # whole ring periods between kicks, plus COVER/KICKS of a period
COVER = 1.2              # cycles the kick phases sweep: a 0.5% period error leaves no gap
KICK_CHARGE = 4e-15      # C: about 2% of a ph node's charge swing
KICK_WIDTH = 20e-12      # s: base of the trapezoid, 5 ps edges
T_SETTLE = 8e-9          # s: first kick 3 periods later; rails start at their mean
SETTLED_AFTER = 1.0      # periods after a kick before a crossing counts as settled
F_SETTLE = 8e-9          # s: frequency read after this in the search and gain runs
T_POINT = 24e-9          # s: length of a search run, whose rails start the next run
COLD_START = 24e-9       # s: more for the first run, whose rails start from the op
I_GAIN = 10e-6           # A: steady current into ph0 for the ISF's mean
BIAS_POINTS = 24         # .noise instants across one period
LEG_POINT_STEP = 8       # the current legs' noise at every 8th instant
DV_GAIN = 5e-3           # V: bias offset of the gain runs


class BudgetError(RuntimeError):
    pass


# ============================================================================================
# ISF from kicks
# ============================================================================================
def isf_from_kicks(crossings, kick_times, charge, mean, settled_after=SETTLED_AFTER):
    """ISF samples from the rising crossings of a kicked node.

    Each crossing time is modelled as t0 + n*T + a*n^2 + the sum of the time shifts of the
    kicks before it, fitted by least squares over the settled crossings alone (those at least
    settled_after periods after the latest kick). A kick train cannot tell the ISF's mean
    from a change of the period, so the mean (rad/C) is given, from a steady current, and
    the fit is held to it. Returns (phase, gamma, period): phase in [0, 1) of each kick after
    the last rising crossing before it, gamma = advance in radians per coulomb.
    """
    c = np.asarray(crossings, dtype=float)
    k = np.asarray(kick_times, dtype=float)
    if c.ndim != 1 or k.ndim != 1 or len(k) < 4 or len(c) < 2 * len(k) + 2:
        raise BudgetError("isf: too few crossings or kicks")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(k))) or not math.isfinite(mean):
        raise BudgetError("isf: non-finite crossing, kick time or mean")
    if np.any(np.diff(c) <= 0) or np.any(np.diff(k) <= 0):
        raise BudgetError("isf: crossing or kick times not increasing")
    if charge == 0 or not math.isfinite(charge):
        raise BudgetError("isf: bad kick charge")
    if k[0] <= c[0] or k[-1] >= c[-1]:
        raise BudgetError("isf: kicks outside the crossings")
    early = c[c < k[0]]
    period0 = float(np.median(np.diff(early))) if len(early) >= 3 else float(
        np.median(np.diff(c)))
    latest = np.searchsorted(k, c, side="right") - 1
    since = np.where(latest >= 0, c - k[np.clip(latest, 0, None)], np.inf)
    use = since >= settled_after * period0
    for j in range(len(k)):
        if not np.any(use & (latest == j)):
            raise BudgetError(f"isf: kick {j} has no settled crossing before the next")
    before = np.searchsorted(c, k, side="right") - 1
    phase0 = ((k - c[before]) / period0) % 1.0

    # least squares in periods, held to sum(w * shift) = -mean * charge / (2 pi) periods,
    # w the trapezoid weights of the phases around the cycle
    n = np.arange(len(c), dtype=float)
    cols = [np.ones_like(n), n, (n / len(n)) ** 2]
    cols += [(latest >= j).astype(float) for j in range(len(k))]
    a = np.column_stack(cols)[use]
    y = (c[use] - c[0]) / period0
    order = np.argsort(phase0)
    ps = phase0[order]
    gaps = np.diff(np.concatenate((ps, [ps[0] + 1])))
    w_sorted = (gaps + np.roll(gaps, 1)) / 2
    w = np.zeros(len(k))
    w[order] = w_sorted
    b = np.concatenate((np.zeros(3), w))[None, :]
    target = -mean * charge / (2 * math.pi)
    m = a.shape[1]
    kkt = np.block([[2 * a.T @ a, b.T], [b, np.zeros((1, 1))]])
    rhs = np.concatenate((2 * a.T @ y, [target]))
    sol = np.linalg.solve(kkt, rhs)[:m]
    period = period0 * sol[1]
    shifts = sol[3:] * period0
    phase = ((k - c[before]) / period) % 1.0
    gamma = -2 * math.pi * shifts / period / charge
    return phase, gamma, float(period)


def periodic_resample(phase, values, grid):
    """Linear interpolation of a periodic function of phase (0..1) onto grid."""
    p = np.asarray(phase, dtype=float) % 1.0
    v = np.asarray(values, dtype=float)
    if p.shape != v.shape or len(p) < 2:
        raise BudgetError("resample: phase and values differ in length")
    order = np.argsort(p)
    p, v = p[order], v[order]
    if np.any(np.diff(p) <= 0):
        raise BudgetError("resample: repeated phase")
    pp = np.concatenate((p - 1, p, p + 1))
    vv = np.concatenate((v, v, v))
    return np.interp(np.asarray(grid, dtype=float) % 1.0, pp, vv)


def isf_stats(phase, gamma, points=1024):
    """(dc, rms) of a periodic ISF sampled at phase, by linear interpolation."""
    g = periodic_resample(phase, gamma, np.arange(points) / points)
    return float(np.mean(g)), float(math.sqrt(np.mean(g * g)))


# ============================================================================================
# Phase noise of the free-running ring
# ============================================================================================
def ring_phase_psd(f, isf_grid, white, flicker_ref, flicker_exp, f_ref_flicker=F_FLICKER_REF,
                   rail_isf=None):
    """One-sided phase PSD (rad^2/Hz) of a free-running oscillator from cyclostationary sources.

    isf_grid: ISF (rad/C) at M evenly spaced instants of the period. For each source, white
    and flicker_ref give its current PSD (A^2/Hz, one-sided) at those instants: white noise,
    and flicker at f_ref_flicker, falling as 1/f^flicker_exp. White noise enters through
    the mean square of gamma*sqrt(S), flicker through the square of its mean (phase walks
    with the cycle average), so S_phi(f) = [<G^2 Sw> + <G sqrt(Sf)>^2 (f_ref/f)^ef] / (2 pi f)^2.
    Arrays white and flicker_ref are (sources, M); flicker_exp is (sources,). A source whose
    current leaves through a rail sees the ISF less that rail's (rail_isf, one a source).
    """
    f = np.asarray(f, dtype=float)
    g = np.asarray(isf_grid, dtype=float)
    w = np.atleast_2d(np.asarray(white, dtype=float))
    fl = np.atleast_2d(np.asarray(flicker_ref, dtype=float))
    ef = np.atleast_1d(np.asarray(flicker_exp, dtype=float))
    if w.shape != fl.shape or w.shape[1] != g.size or ef.size != w.shape[0]:
        raise BudgetError("phase psd: source arrays do not match the ISF grid")
    rail = np.zeros(w.shape[0]) if rail_isf is None else np.asarray(rail_isf, dtype=float)
    if rail.shape != (w.shape[0],) or not np.all(np.isfinite(rail)):
        raise BudgetError("phase psd: one rail ISF a source")
    g = g[None, :] - rail[:, None]
    if np.any(w < 0) or np.any(fl < 0) or not np.all(np.isfinite(w)) or \
            not np.all(np.isfinite(fl)) or not np.all(np.isfinite(g)):
        raise BudgetError("phase psd: negative or non-finite noise")
    if np.any(f <= 0):
        raise BudgetError("phase psd: frequencies must be positive")
    white_rate = np.sum(np.mean(g * g * w, axis=1))
    flicker_amp = np.mean(g * np.sqrt(fl), axis=1) ** 2
    flicker_rate = np.sum(flicker_amp[:, None] * (f_ref_flicker / f[None, :]) ** ef[:, None],
                          axis=0)
    return (white_rate + flicker_rate) / (2 * math.pi * f) ** 2


def flicker_corner(isf_grid, white, flicker_ref, flicker_exp, rail_isf=None):
    """Offset (Hz) where the ring's 1/f^3 region meets its 1/f^2 region."""
    f = np.logspace(2, 10, 801)
    zero = np.zeros_like(np.atleast_2d(white))
    s_white = ring_phase_psd(f, isf_grid, white, zero, flicker_exp, rail_isf=rail_isf)
    s_flicker = ring_phase_psd(f, isf_grid, zero, flicker_ref, flicker_exp, rail_isf=rail_isf)
    above = np.nonzero(s_flicker < s_white)[0]
    if len(above) == 0 or above[0] == 0:
        raise BudgetError("flicker corner outside 100 Hz to 10 GHz")
    return float(f[above[0]])


def fm_phase_psd(f, gain_hz_per_unit, psd_units):
    """One-sided phase PSD of a frequency modulated by a noise of PSD psd_units (unit^2/Hz)."""
    f = np.asarray(f, dtype=float)
    return gain_hz_per_unit ** 2 * np.asarray(psd_units, dtype=float) / f ** 2


def dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


# ============================================================================================
# Injection-lock shaping
# ============================================================================================
def injection_filter(f, beta, f_ref=F_REF):
    """I(f) of the pulsed injection lock (thesis eq. 2.17), complex."""
    if not (0 < beta <= 1):
        raise BudgetError(f"injection: beta {beta} outside (0, 1]")
    f = np.asarray(f, dtype=float)
    t = 1.0 / f_ref
    z = np.exp(-2j * math.pi * f * t)
    x = math.pi * f * t
    return beta / (1 + (beta - 1) * z) * np.exp(-1j * x) * np.sinc(x / math.pi)


def locked_psds(f, beta, s_ring, s_ref, s_bias, n_div=N_DIV, f_ref=F_REF):
    """(ring, ref, bias) one-sided output phase PSDs in lock (thesis eq. 4.8 to 4.10).

    The ring's own noise and the bias noise are free-running frequency noise of the ring,
    so both pass H_INJ = 1 - I(f); the reference's phase noise passes H_UP = N I(f).
    """
    i = injection_filter(f, beta, f_ref)
    h_inj = np.abs(1 - i) ** 2
    h_up = np.abs(n_div * i) ** 2
    return h_inj * s_ring, h_up * s_ref, h_inj * s_bias


def injection_bandwidth(beta, f_ref=F_REF):
    """-3 dB frequency of |I(f)| (Hz), found on a fine grid."""
    f = np.logspace(3, math.log10(f_ref / 2), 4000)
    mag = np.abs(injection_filter(f, beta, f_ref))
    below = np.nonzero(mag < mag[0] / math.sqrt(2))[0]
    if len(below) == 0:
        return f_ref / 2
    return float(f[below[0]])


# ============================================================================================
# Reference path
# ============================================================================================
def xo_phase_psd(f, floor_dbc=XO_FLOOR_DBC, at_10k_dbc=XO_10K_DBC):
    """One-sided phase PSD of the assumed crystal reference."""
    f = np.asarray(f, dtype=float)
    l_lin = 10 ** (floor_dbc / 10) + 10 ** (at_10k_dbc / 10) * (1e4 / f) ** 2
    return 2 * l_lin


def edge_jitter_psd(sigma_t, f_sample=F_REF, f_carrier=F_REF):
    """One-sided phase PSD (rad^2/Hz, white) of independent edge jitter sigma_t per cycle."""
    if sigma_t < 0 or not math.isfinite(sigma_t):
        raise BudgetError("edge jitter: bad sigma")
    return 2 * (2 * math.pi * f_carrier * sigma_t) ** 2 / f_sample


def stage_jitter(s_white, transition, current):
    """Edge jitter of one switching stage: white current noise integrated over the transition."""
    if transition <= 0 or current <= 0 or s_white < 0:
        raise BudgetError("stage jitter: bad transition, current or noise")
    return math.sqrt(s_white * transition / 2) / current


# ============================================================================================
# Integration
# ============================================================================================
def integrated_jitter(f, s_phi, f_low=F_LOW, f_high=F_HIGH, f_carrier=F_OUT):
    """rms jitter (s) of a one-sided phase PSD integrated from f_low to f_high."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 2:
        raise BudgetError("integrate: f and S differ in shape")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(f))) or np.any(s < 0):
        raise BudgetError("integrate: negative or non-finite PSD")
    if np.any(np.diff(f) <= 0):
        raise BudgetError("integrate: frequencies not increasing")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise BudgetError("integrate: the grid does not cover the band")
    # log-log interpolation onto a fine grid, then the trapezoid rule
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4001)
    floor = 1e-300
    sg = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, floor))))
    var = float(np.sum((sg[1:] + sg[:-1]) / 2 * np.diff(grid)))
    return math.sqrt(var) / (2 * math.pi * f_carrier)


def offset_grid(points_per_decade=40):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH),
                       int(points_per_decade * math.log10(F_HIGH / F_LOW)) + 1)


# ============================================================================================
# Run folder, netlist and ring wiring
# ============================================================================================
def run_ngspice(folder, deck):
    """Run one deck in folder; returns CPU seconds of ngspice. Raises on any failure."""
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    import corner_header as ch
    ch.spiceinit(folder)
    start = os.times()
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=lf,
                             stderr=subprocess.STDOUT)
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system -
                                                        start.children_system)
    with open(log) as lf:
        text = lf.read()
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith("error") or "fatal" in ln.lower()
           or "timestep too small" in ln.lower() or "aborted" in ln.lower()
           or "no such vector" in ln.lower() or "singular matrix" in ln.lower()]
    if rc != 0 or bad:
        raise BudgetError(f"ngspice failed on {deck} (rc={rc}): {bad[:4]}; see {log}")
    return cpu


def subckt_ports(text, name):
    """Port list of .subckt name in a SPICE text (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        words = ln.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [w.lower() for w in words[2:] if "=" not in w]
    return None


def ring_instance(ports, band, code, subckt="tiavo_ring", name="Xring", extra=(), nets=None):
    """Ring instance and bit drivers for the ports that tiavo_ring declares."""
    band_bits = sorted(int(p[1:]) for p in ports if re.fullmatch(r"b\d+", p))
    code_bits = sorted(int(p[1:]) for p in ports if re.fullmatch(r"d\d+", p))
    if not code_bits or band >= 2 ** len(band_bits) or code >= 2 ** len(code_bits) \
            or band < 0 or code < 0:
        raise BudgetError(f"ring: band {band} or code {code} out of range for its ports")
    fixed = {"vdd": "vdd_r", "vss": "0", "en": "en", "vbn": "vbn", "vbp": "vbp"}
    fixed.update(nets or {})
    conn = []
    for p in ports:
        if p in fixed:
            conn.append(fixed[p])
        elif re.fullmatch(r"[bd]\d+", p) or re.fullmatch(r"ph\d", p):
            conn.append(p)
        elif re.fullmatch(r"injn\d", p):
            conn.append("0")
        elif re.fullmatch(r"injp\d", p):
            conn.append("vdd_r")
        else:
            raise BudgetError(f"ring: unknown port {p}")
    if "ph0" not in ports or "ph4" not in ports:
        raise BudgetError("ring: no ph0/ph4 ports")
    out = ["* band and code bits through kit buffers (the logic's drive)"]
    for bit, value, idx in [("b", band, band_bits), ("d", code, code_bits)]:
        for i in idx:
            lvl = "{vdd}" if (value >> i) & 1 else "0"
            out.append(f"V{bit}{i}_i {bit}{i}_i 0 {lvl}")
            out.append(f"X{bit}{i}_buf {bit}{i}_i 0 0 vdd_l vdd_l {bit}{i} "
                       "sky130_fd_sc_hd__buf_1")
    out.append(f"{name} " + " ".join(conn + list(extra)) + f" {subckt}")
    return "\n".join(out)


def expose_subckt(text, name, new_name, nodes):
    """A copy of .subckt name, renamed, with internal nodes added to its ports."""
    out, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and \
                words[1].lower() == name:
            inside = True
            out.append(f".subckt {new_name} " + " ".join(words[2:]))
            continue
        if inside:
            if raw.startswith("+") and len(out) == 1:
                out[0] += " " + raw[1:].strip()
                continue
            if len(out) == 1:
                out[0] += " " + " ".join(nodes)
            if words and words[0].lower() == ".ends":
                out.append(f".ends {new_name}")
                return "\n".join(out) + "\n"
            out.append(raw)
    raise BudgetError(f"no complete .subckt {name}")


# The core's per-node load (spice/tiavo_analog.sp): two PPI flop inputs, one div8 input, one
# outbuf input pair, one bbpd tracking switch into 1 fF, 3 fF of tap wire and 1 fF in the PPI.
FALLBACK_LOAD = """* load on each ph node, as the core puts it (tiavo_ring_load not found)
.subckt rj_phload n vdd
XF1 0 n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2 0 n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN 0 n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP vdd n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON 0 n 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XOP vdd n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XBN dh vdd n 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP dh 0 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cdh dh 0 1f
Cw n 0 4f
.ends rj_phload
"""


def load_lines(netlist_text):
    """ph-node loads: tiavo_ring_load when the blocks hold it, else the core's readers."""
    ports = subckt_ports(netlist_text, "tiavo_ring_load")
    extra = []
    if ports is None:
        path = os.path.join(ROOT, "spice", "tiavo_ring_load.sp")
        if os.path.isfile(path):
            with open(path) as f:
                ports = subckt_ports(f.read(), "tiavo_ring_load")
            extra.append(f".include {path}")
    if ports is not None:
        nets = {"vdd": "vdd_l", "vss": "0"}
        nets.update({f"ph{k}": f"ph{k}" for k in range(8)})
        if set(ports) != set(nets):
            raise BudgetError(f"tiavo_ring_load: unexpected ports {ports}")
        return "tiavo_ring_load", "\n".join(extra + ["Xload " + " ".join(nets[p] for p in ports)
                                                     + " tiavo_ring_load"])
    lines = [FALLBACK_LOAD] + [f"XL{k} ph{k} vdd_l rj_phload" for k in range(8)]
    return "core readers", "\n".join(lines)


def deck_text(template, includes):
    """The deck with the includes after its title line, as benches/blocks/run.sh places them."""
    with open(os.path.join(ROOT, "benches", "blocks", template)) as f:
        lines = f.read().splitlines()
    return "\n".join([lines[0]] + [f".include {p}" for p in includes] + lines[1:]) + "\n"


def hd_spice():
    p = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(p):
        raise BudgetError(f"missing kit cell SPICE {p}")
    return p


def setup(args):
    """Run folder, header and netlist paths, and vdd."""
    env = os.environ
    folder = args.dir or env.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rj",
                                                               args.corner)
    os.makedirs(folder, exist_ok=True)
    header = args.header or env.get("SIGNOFF_HEADER")
    netlist = args.netlist or env.get("SIGNOFF_NETLIST")
    if not header:
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import corner_header as ch
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as f:
            f.write(ch.header(args.corner))
    if not netlist:
        netlist = os.path.join(folder, "cells.spice")
        with open(netlist, "w") as f:
            for name in sorted(os.listdir(os.path.join(ROOT, "spice"))):
                if name.startswith("tiavo_") and name.endswith(".sp") and \
                        name not in ("tiavo_analog.sp", "tiavo_ring_load.sp"):
                    with open(os.path.join(ROOT, "spice", name)) as g:
                        f.write(g.read() + "\n")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise BudgetError(f"missing {p}")
    with open(header) as f:
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", f.read(), re.M | re.I)
    vdd = float(env["SIGNOFF_VDD"]) if env.get("SIGNOFF_VDD") else (float(m.group(1)) if m
                                                                    else None)
    if vdd is None:
        raise BudgetError("no vdd: neither SIGNOFF_VDD nor .param vdd in the header")
    return os.path.abspath(folder), os.path.abspath(header), os.path.abspath(netlist), vdd


# ============================================================================================
# Ring: ISF and bias gain
# ============================================================================================
def initial_conditions(rails, vdd):
    """Start the ring with ph0 low and its starved rails at their running mean: the rails
    otherwise take some 40 ns to settle, and the period drifts by 1% meanwhile."""
    text = f".ic v(ph0)=0 v(ph4)={vdd}"
    if rails:
        text += f" v(xring.vtop)={rails[0]:.5f} v(xring.vbot)={rails[1]:.5f}"
    return text


def kick_plan(period):
    """Kick centre times: KICKS kicks, each COVER/KICKS of a period later in phase."""
    first = T_SETTLE + 3 * period
    step = (KICK_SPACING + COVER / KICKS) * period
    return first + step * np.arange(KICKS)


def kick_pwl(times):
    amp_ua = KICK_CHARGE / (0.75 * KICK_WIDTH) * 1e6      # trapezoid: flat half, 1/4 edges
    edge = KICK_WIDTH / 4
    pts = ["0 0"]
    for tc in times:
        t0 = tc - KICK_WIDTH / 2
        pts.append(f"{t0:.6e} 0 {t0 + edge:.6e} {amp_ua:.6g} "
                   f"{t0 + 3 * edge:.6e} {amp_ua:.6g} {t0 + KICK_WIDTH:.6e} 0")
    return "Vkick kick_wave 0 PWL(" + "\n+ ".join(pts) + ")"


def write_ring_setup(folder, ring_ports, netlist_text, band, code, period, vdd, rails):
    kicks = kick_plan(period)
    tstop = kicks[-1] + 4 * period
    load_name, load = load_lines(netlist_text)
    text = "\n".join([
        "* rj_setup.spice: written by model/rj_budget.py for this run",
        ".param dvbn=0 dvbp=0 kick_gain=1e-6 idc=0",
        f".csparam tstop_kick={tstop:.6e}",
        ".csparam tmax_kick=10e-12",
        f".csparam tstop_gain={F_SETTLE + 8 * period:.6e}",
        ".csparam tmax_gain=25e-12",
        f".csparam dv_gain={DV_GAIN}",
        f".csparam i_gain={I_GAIN}",
        initial_conditions(rails, vdd),
        kick_pwl(kicks),
        ring_instance(ring_ports, band, code),
        load, ""])
    with open(os.path.join(folder, "rj_setup.spice"), "w") as f:
        f.write(text)
    return kicks, load_name


def frequency_of(path, t_from):
    d = ms.read_wrdata(path, ["ph0", "ph4"])
    tc = ms.diff_crossings(d["time"], d["ph0"], d["ph4"], "rise", 0.05, 6)
    tc = tc[tc > t_from]
    if len(tc) < 5:
        raise BudgetError(f"{path}: fewer than 5 settled crossings")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def ring_run(folder, header, netlist, vdd, band, code, f_guess, rails):
    """ISF of ph0 (rad/C by phase), bias points, ring gains to vbn and vbp (Hz/V) and to a
    current into ph0 (Hz/A)."""
    with open(netlist) as f:
        net_text = f.read()
    ports = subckt_ports(net_text, "tiavo_ring")
    if ports is None:
        raise BudgetError(f"{netlist}: no tiavo_ring subcircuit")
    period_guess = 1.0 / f_guess
    kicks, load_name = write_ring_setup(folder, ports, net_text, band, code, period_guess, vdd,
                                        rails)
    with open(os.path.join(folder, "ring_isf.sp"), "w") as f:
        f.write(deck_text("ring_isf.sp", [header, hd_spice(), netlist]))
    cpu = run_ngspice(folder, "ring_isf.sp")
    result = ring_read(folder, kicks, period_guess, f_guess)
    result.update(cpu=cpu, load=load_name)
    return result


def ring_read(folder, kicks, period_guess, f_guess):
    names = [f"ph{k}" for k in range(8)] + ["xring.vtop", "xring.vbot", "vbn", "vbp"]
    d = ms.read_wrdata(os.path.join(folder, "isf_kick.txt"), names)
    t = d["time"]
    cr = ms.diff_crossings(t, d["ph0"], d["ph4"], "rise", 0.05, 20)
    cr = cr[cr > T_SETTLE - 2 * period_guess]
    nominal = frequency_of(os.path.join(folder, "gain_nominal.txt"), F_SETTLE)
    gains = {}
    for name, step in (("vbn", DV_GAIN), ("vbp", DV_GAIN), ("idc", I_GAIN)):
        gains[name] = (frequency_of(os.path.join(folder, f"gain_{name}.txt"), F_SETTLE)
                       - nominal) / step
    phase, gamma, period = isf_from_kicks(cr, kicks, KICK_CHARGE, 2 * math.pi * gains["idc"])
    if abs(period / period_guess - 1) > 0.05:
        raise BudgetError(f"ring runs at {1e-6 / period:.1f} MHz, not near "
                          f"{f_guess / 1e6:.1f} MHz")

    # bias points: node voltages at BIAS_POINTS instants of the last settled period before
    # the first kick, timed from a rising crossing of ph0 - ph4
    start = cr[cr < kicks[0] - period][-1]
    inst = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = {n: np.interp(inst, t, d[n]) for n in names}
    return {"phase": phase, "gamma": gamma, "period": period, "points": points,
            "gains": gains}


def ring_frequency(folder, header, netlist, net_text, ports, band, code, vdd, rails):
    """Free-running frequency (Hz) at one band and code; returns (f, rails, cpu)."""
    _, load = load_lines(net_text)
    settle = F_SETTLE if rails else F_SETTLE + COLD_START
    with open(os.path.join(folder, "rj_point.spice"), "w") as f:
        f.write("\n".join(["* rj_point.spice: written by model/rj_budget.py",
                           f".csparam tstop_point={T_POINT + settle - F_SETTLE:.6e}",
                           initial_conditions(rails, vdd),
                           ring_instance(ports, band, code), load, ""]))
    with open(os.path.join(folder, "ring_f600.sp"), "w") as f:
        f.write(deck_text("ring_f600.sp", [header, hd_spice(), netlist]))
    cpu = run_ngspice(folder, "ring_f600.sp")
    path = os.path.join(folder, f"f600_b{band}_c{code}.txt")
    shutil.copy(os.path.join(folder, "f600_point.txt"), path)
    freq = frequency_of(path, settle)
    d = ms.read_wrdata(path, ["xring.vtop", "xring.vbot"])
    late = d["time"] > d["time"][-1] - 4 / freq
    rails = (float(np.mean(d["xring.vtop"][late])), float(np.mean(d["xring.vbot"][late])))
    return freq, rails, cpu


def find_code(folder, header, netlist, vdd, target=F_OUT, fixed=None):
    """The band and code nearest target: the band as the SAR takes it (DAC at quarter scale),
    then the code by one secant step. With fixed = (band, code) only that point is run.
    Returns (band, code, f, rails, cpu, log lines)."""
    with open(netlist) as f:
        net_text = f.read()
    ports = subckt_ports(net_text, "tiavo_ring")
    if ports is None:
        raise BudgetError(f"{netlist}: no tiavo_ring subcircuit")
    nband = sum(1 for p in ports if re.fullmatch(r"b\d+", p))
    ncode = sum(1 for p in ports if re.fullmatch(r"d\d+", p))
    quarter = 2 ** ncode // 4
    cpu = 0.0
    seen = {}
    notes = []
    rails = None

    def measure(b, c):
        nonlocal cpu, rails
        if (b, c) not in seen:
            fr, rails, dt = ring_frequency(folder, header, netlist, net_text, ports, b, c, vdd,
                                           rails)
            cpu += dt
            seen[(b, c)] = fr
            notes.append(f"band {b} code {c}: {fr / 1e6:.2f} MHz")
        return seen[(b, c)]

    if fixed:
        return fixed[0], fixed[1], measure(*fixed), rails, cpu, notes

    band = 0
    for bit in reversed(range(nband)):
        if measure(band | (1 << bit), quarter) <= target:
            band |= 1 << bit
    f_lo, f_hi = measure(band, quarter), measure(band, 3 * quarter - 1)
    if f_hi <= f_lo:
        raise BudgetError("code search: frequency does not rise with the code")
    if not f_lo <= target <= f_hi:
        raise BudgetError(f"code search: {target / 1e6:.0f} MHz is outside band {band}'s "
                          f"middle half ({f_lo / 1e6:.1f} to {f_hi / 1e6:.1f} MHz)")
    code = int(round(quarter + (target - f_lo) * (2 * quarter - 1) / (f_hi - f_lo)))
    return band, code, measure(band, code), rails, cpu, notes


def measured_beta(folder, header, netlist, net_text):
    """beta from benches/blocks/ring_inject.sp at the corner (it finds its own 600 MHz code).
    Returns (beta, cpu). That deck runs some forty transients: the model bench passes --beta."""
    includes = [header, hd_spice(), netlist]
    if subckt_ports(net_text, "tiavo_ring_load") is None:
        includes.append(os.path.join(ROOT, "spice", "tiavo_ring_load.sp"))
    with open(os.path.join(folder, "ring_inject.sp"), "w") as f:
        f.write(deck_text("ring_inject.sp", includes))
    cpu = run_ngspice(folder, "ring_inject.sp")
    with open(os.path.join(folder, "ring_inject.log")) as f:
        m = re.findall(r"^beta = ([-+0-9.eE]+)\s*$", f.read(), re.M)
    if not m:
        raise BudgetError("ring_inject.sp printed no beta")
    return float(m[-1]), cpu


# ============================================================================================
# Reference buffer edge
# ============================================================================================
def refbuf_nets(ports):
    nets = {"vdd": "vdd", "vss": "0", "ref_in": "ref_in", "ref_pg": "ref_pg",
            "ref_det": "ref_det", "w0": "w0", "w1": "w1"}
    for p in ports:
        if p not in nets:
            raise BudgetError(f"tiavo_refbuf: unknown port {p}")
    return [nets[p] for p in ports]


def refbuf_run(folder, header, netlist, net_text, vdd):
    """Bias points of the rising REF edge: (points per stage, transition times, cpu)."""
    ports = subckt_ports(net_text, "tiavo_refbuf")
    if ports is None:
        raise BudgetError(f"{netlist}: no tiavo_refbuf subcircuit")
    with open(os.path.join(folder, "rj_refbuf.spice"), "w") as f:
        f.write("* rj_refbuf.spice: written by model/rj_budget.py\n"
                "Xref " + " ".join(refbuf_nets(ports)) + " tiavo_refbuf\n")
    with open(os.path.join(folder, "refbuf_edge.sp"), "w") as f:
        f.write(deck_text("refbuf_edge.sp", [header, hd_spice(), netlist]))
    cpu = run_ngspice(folder, "refbuf_edge.sp")
    d = ms.read_wrdata(os.path.join(folder, "refbuf_edge.txt"), ["ref_in", "xref.ra", "ref_pg"])
    t = d["time"]
    stages = {}
    for node, edge in (("xref.ra", "fall"), ("ref_pg", "rise")):
        mid = ms.crossings(t, d[node], vdd / 2, edge, 0.05 * vdd, 1)[0]
        lo = ms.crossings(t, d[node], (0.2 if edge == "rise" else 0.8) * vdd, edge, 0, 1)[0]
        hi = ms.crossings(t, d[node], (0.8 if edge == "rise" else 0.2) * vdd, edge, 0, 1)[0]
        transition = (hi - lo) / 0.6
        volts = {n: float(np.interp(mid, t, d[n])) for n in ("ref_in", "xref.ra", "ref_pg")}
        stages[node] = (volts, transition)
    return stages, cpu


# ============================================================================================
# Noise deck
# ============================================================================================
RING_FROZEN = [f"ph{k}" for k in range(8)] + ["vtop", "vbot"]
ROBS = 1.0


def read_ascii_raw(path):
    """{name: array} from an ngspice ascii raw file of one real plot."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        v0 = lines.index("Variables:") + 1
        names = [lines[v0 + i].split()[1] for i in range(nvar)]
        d0 = lines.index("Values:") + 1
        words = " ".join(lines[d0:]).split()
        values = np.array(words, dtype=float).reshape(npts, nvar + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as e:
        raise BudgetError(f"{path}: unreadable raw file ({e})") from None
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{path}: non-finite values")
    return {n.lower(): values[:, i] for i, n in enumerate(names)}


def device_noise(raw):
    """{device: (white, flicker)} PSDs (A^2/Hz through 1 ohm) at each frequency of raw."""
    out = {}
    for name, dens in raw.items():
        m = re.fullmatch(r"onoise\.(m\..+?\.msky130_fd_pr__[a-z0-9_]+)(?:\.([a-z0-9]+))?", name)
        if not m or m.group(2) is None:
            continue
        dev, part = m.group(1), m.group(2)
        white, flick = out.get(dev, (0.0, 0.0))
        psd = (dens / ROBS) ** 2
        if part == "1overf":
            flick = flick + psd
        else:
            white = white + psd
        out[dev] = (white, flick)
    return out


def silent_resistors(net_text, subckt):
    """Kit xhigh_po resistors of a subcircuit: (name, node1, node2, w, l). Their body is a
    voltage-dependent behavioural resistor, which ngspice's .noise leaves silent."""
    out, inside = [], False
    for raw in net_text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 4 and \
                words[4].lower() == "sky130_fd_pr__res_xhigh_po":
            par = dict(w.lower().split("=", 1) for w in words[5:] if "=" in w)
            out.append((words[0].lower(), words[1].lower(), words[2].lower(), par["w"],
                        par["l"]))
    return out


def thermal_stand_ins(resistors, internal):
    """Circuit and control lines that give each silent resistor its 4kT/R: a linear resistor
    of the same value, measured on a copy of the kit resistor, noise-only into a held 0 V
    source whose current is copied across the kit resistor."""
    lines, ctl = [], []
    for k, (name, n1, n2, w, l) in enumerate(resistors):
        a, b = (f"{n}_b" if n in internal else n for n in (n1, n2))
        lines += [f"Vrt{k} rt{k} 0 0.1", f"Xrt{k} rt{k} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}",
                  f"Vsn{k} sn{k} 0 0", f"Raux{k} sn{k} 0 1e5", f"Fsn{k} {a} {b} Vsn{k} 1"]
        ctl += ["op", f"let raux = 0.1 / abs(i(vrt{k}))", f"echo silent_r_{name} = $&raux",
                f"alter raux{k} = $&raux", "destroy all"]
    return lines, ctl


def frozen_ring(net_text, band, code, pts, index, bias):
    """The ring copy with ph nodes and rails held at bias point index, and its vbn/vbp
    from ideal sources (bias=False) or from tiavo_bias with its filters in (bias=True)."""
    ports = subckt_ports(net_text, "tiavo_ring")
    _, load = load_lines(net_text)
    rails = {"vtop": "xring.vtop", "vbot": "xring.vbot"}
    vbn, vbp = float(np.mean(pts["vbn"])), float(np.mean(pts["vbp"]))
    lines = [expose_subckt(net_text, "tiavo_ring", "tiavo_ring_rj", ["vtop", "vbot"]),
             "Vring vdd_r 0 {vdd}", "Vlog vdd_l 0 {vdd}", "Ven_i en_i 0 {vdd}",
             "Xuen en_i 0 0 vdd_l vdd_l en sky130_fd_sc_hd__buf_1"]
    if bias:
        bias_ports = subckt_ports(net_text, "tiavo_bias")
        if bias_ports != ["vdd", "vss", "en", "fast", "vbn", "vbp"]:
            raise BudgetError(f"tiavo_bias: unexpected ports {bias_ports}")
        silent = silent_resistors(net_text, "tiavo_bias")
        internal = sorted({n for r in silent for n in r[1:3]} - set(bias_ports))
        extra_lines, _ = thermal_stand_ins(silent, internal)
        lines += [expose_subckt(net_text, "tiavo_bias", "tiavo_bias_rj", internal),
                  "Vbias vdd_b 0 {vdd} ac 1", "Vfast fast 0 0",
                  "Xbias vdd_b 0 en fast vbn vbp " + " ".join(f"{n}_b" for n in internal)
                  + " tiavo_bias_rj",
                  f".nodeset v(vbn)={vbn:.5f} v(vbp)={vbp:.5f}"] + extra_lines
    else:
        lines += [f"Vvbn vbn 0 {vbn:.6f} ac 1", f"Vvbp vbp 0 {vbp:.6f} ac 1"]
    lines += [ring_instance(ports, band, code, subckt="tiavo_ring_rj", extra=("vtop", "vbot")),
              load]
    for n in RING_FROZEN:
        v0 = float(pts[rails.get(n, n)][index])
        lines += [f"Vfz_{n} fz_{n} 0 {v0:.6f}", f"Robs_{n} {n} fz_{n} {ROBS}"]
    return lines


def run_noise(folder, header, netlist, name, circuit, control):
    with open(os.path.join(folder, f"rj_noise_{name}.spice"), "w") as f:
        f.write("\n".join([f"* rj_noise_{name}.spice: written by model/rj_budget.py"] +
                          circuit + control + [""]))
    text = deck_text("ring_noise.sp", [header, hd_spice(), netlist]).replace(
        ".include rj_noise.spice", f".include rj_noise_{name}.spice")
    deck = f"ring_noise_{name}.sp"
    with open(os.path.join(folder, deck), "w") as f:
        f.write(text)
    return run_ngspice(folder, deck)


def noise_decks(folder, header, netlist, net_text, vdd, band, code, ring, refbuf):
    """The three .noise runs: ring at its bias points, bias, reference buffer. CPU seconds."""
    pts = ring["points"]
    rails = {"vtop": "xring.vtop", "vbot": "xring.vbot"}
    sweep = f"lin 2 {F_FLICKER_LOW:g} {F_FLICKER_REF:g} 1"
    cpu = 0.0

    # ring: every device's drain noise at ph0, and the legs' at the rails
    ctl = [".control", "set num_threads=1", "set filetype=ascii"]
    for i in range(BIAS_POINTS):
        for n in RING_FROZEN:
            ctl.append(f"alter vfz_{n} dc = {float(pts[rails.get(n, n)][i]):.6f}")
        ctl += [f"noise v(ph0,fz_ph0) vvbn {sweep}", "setplot noise1",
                f"write ring_ph0_{i}.raw", "destroy all"]
        if i % LEG_POINT_STEP == 0:
            for n, src in (("vbot", "vvbn"), ("vtop", "vvbp")):
                ctl += [f"noise v({n},fz_{n}) {src} {sweep}", "setplot noise1",
                        f"write ring_{n}_{i}.raw", "destroy all"]
    ctl += [".endc"]
    cpu += run_noise(folder, header, netlist, "ring",
                     frozen_ring(net_text, band, code, pts, 0, False), ctl)

    # bias: frequency noise through the ring's gains, filters in (lock) and bypassed
    kvbn, kvbp = ring["gains"]["vbn"], ring["gains"]["vbp"]
    circuit = frozen_ring(net_text, band, code, pts, 0, True)
    circuit.append(f"Efm fm 0 poly(2) vbn 0 vbp 0 0 {kvbn * 1e-6:.6g} {kvbp * 1e-6:.6g}")
    _, stand_in_ctl = thermal_stand_ins(silent_resistors(net_text, "tiavo_bias"), [])
    ctl = [".control", "set num_threads=1", "set filetype=ascii"] + stand_in_ctl + [
           "noise v(fm) vbias dec 10 1e3 1e8 1", "setplot noise1", "write bias_fm.raw",
           "destroy all", "alter vfast dc = {vdd}".replace("{vdd}", f"{vdd}"),
           "noise v(fm) vbias dec 10 1e3 1e8 1", "setplot noise1", "write bias_fm_fast.raw",
           ".endc"]
    cpu += run_noise(folder, header, netlist, "bias", circuit, ctl)

    # reference buffer: each stage held at its mid-rail crossing
    ref_ports = subckt_ports(net_text, "tiavo_refbuf")
    ref_nets = [{"ref_in": "rin_f", "ref_pg": "rpg_f", "ref_det": "rdet_f"}.get(n, n)
                for n in refbuf_nets(ref_ports)]
    circuit = [expose_subckt(net_text, "tiavo_refbuf", "tiavo_refbuf_rj", ["ra"]),
               "Vw0 w0 0 0", "Vw1 w1 0 {vdd}", "Vdd vdd 0 {vdd}",
               "Xref " + " ".join(ref_nets) + " ra_f tiavo_refbuf_rj",
               "Vrin rin_f 0 0 ac 1", "Vfz_ra fz_ra 0 0", f"Robs_ra ra_f fz_ra {ROBS}",
               "Vfz_rpg fz_rpg 0 0", f"Robs_rpg rpg_f fz_rpg {ROBS}", "Cdet rdet_f 0 27f"]
    ctl = [".control", "set num_threads=1", "set filetype=ascii"]
    for node, obs in (("xref.ra", "ra"), ("ref_pg", "rpg")):
        volts, _ = refbuf[node]
        ctl += [f"alter vrin dc = {volts['ref_in']:.6f}",
                f"alter vfz_ra dc = {volts['xref.ra']:.6f}",
                f"alter vfz_rpg dc = {volts['ref_pg']:.6f}", "op",
                f"print v({obs}_f) v(fz_{obs})", "destroy all",
                f"noise v({obs}_f,fz_{obs}) vrin {sweep}", "setplot noise1",
                f"write refbuf_{obs}.raw", "destroy all"]
    ctl += [".endc"]
    cpu += run_noise(folder, header, netlist, "refbuf", circuit, ctl)
    return cpu


def op_current(log_text, obs):
    """Current into the holding 1 ohm of node obs, from the printed op voltages."""
    vals = {}
    for name in (f"{obs}_f", f"fz_{obs}"):
        m = re.findall(rf"^v\({name}\)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
        if not m:
            raise BudgetError(f"ring_noise_refbuf.log: no op value of v({name})")
        vals[name] = float(m[-1])
    return (vals[f"{obs}_f"] - vals[f"fz_{obs}"]) / ROBS


# ============================================================================================
# Budget
# ============================================================================================
def flicker_exponent(low, ref):
    """Exponent of a 1/f^ef PSD from its values at F_FLICKER_LOW and F_FLICKER_REF."""
    if low <= 0 or ref <= 0:
        return 1.0
    return float(np.clip(math.log(low / ref) / math.log(F_FLICKER_REF / F_FLICKER_LOW), 0.5,
                         1.5))


def ring_sources(folder):
    """(white, flicker at F_FLICKER_REF, exponents, names) of every device at ph0."""
    per_point = []
    for i in range(BIAS_POINTS):
        per_point.append(device_noise(read_ascii_raw(os.path.join(folder,
                                                                   f"ring_ph0_{i}.raw"))))
    names = sorted(set().union(*per_point))
    if not names:
        raise BudgetError("ring noise: no device noise at ph0")
    white = np.zeros((len(names), BIAS_POINTS))
    flick = np.zeros((len(names), BIAS_POINTS))
    flick_low = np.zeros(len(names))
    for j, pp in enumerate(per_point):
        for i, n in enumerate(names):
            w, fl = pp.get(n, (np.zeros(2), np.zeros(2)))
            white[i, j] = w[1]
            flick[i, j] = fl[1]
            flick_low[i] += fl[0]
    ef = np.array([flicker_exponent(flick_low[i], flick[i].sum()) for i in range(len(names))])
    kinds = ["p" if "pfet" in n else "n" for n in names]
    return white, flick, ef, names, kinds


def extracted_legs(net_text):
    """Instance names (lower case) of the current legs in an extracted tiavo_ring, whose
    devices carry no schematic names: the switches between a rail (vbot, vtop) and a leg,
    gated by a code or band line, then every device gated by vbn or vbp whose channel
    reaches such a switch, directly or through a stack. The injection reference copies
    drain into vpi and vni, not a rail, and the dumps into vdd and vss, so neither is a leg."""
    fets, inside = [], False
    for raw in net_text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tiavo_ring"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX" and len(words) > 5 and "fet" in words[5]:
            fets.append([w.lower() for w in words[:5]])
    rails = {"vbot", "vtop"}
    legs, inner = set(), set()
    for name, d, g, src, _ in fets:
        if (d in rails or src in rails) and not g.startswith("ph"):
            legs.add(name)
            inner |= {d, src} - rails
    grown = True
    while grown:
        grown = False
        for name, d, g, src, _ in fets:
            if name not in legs and g in ("vbn", "vbp") and ({d, src} & inner):
                legs.add(name)
                inner |= {d, src} - {"vdd", "vss"}
                grown = True
    return legs


def leg_sources(folder, kvbn, kvbp, extracted=frozenset()):
    """The current legs: their frequency-noise PSD (Hz^2/Hz) at (F_FLICKER_LOW,
    F_FLICKER_REF), white and flicker, referred to vbn or vbp through the held rail's gain,
    and the legs' total transconductance (gm_n, gm_p) at the held rails."""
    white, flick_ref, flick_low, count = 0.0, 0.0, 0.0, 0
    gm = {}
    for rail, gain in (("vbot", kvbn), ("vtop", kvbp)):
        gms = []
        for i in range(0, BIAS_POINTS, LEG_POINT_STEP):
            raw = read_ascii_raw(os.path.join(folder, f"ring_{rail}_{i}.raw"))
            h2 = (raw["onoise_spectrum"] / raw["inoise_spectrum"]) ** 2
            gms.append(math.sqrt(h2[1]) / ROBS)
            legs = {d: v for d, v in device_noise(raw).items()
                    if re.search(r"\.xm[np][lw]_", d)
                    or re.search(r"\.xring\.([^.]+)\.", d) and
                    re.search(r"\.xring\.([^.]+)\.", d).group(1) in extracted}
            if not legs:
                raise BudgetError(f"ring_{rail}_{i}.raw: no current-leg devices (xm[np][lw]_*)")
            w = sum(v[0] for v in legs.values()) / h2
            fl = sum(v[1] for v in legs.values()) / h2
            white += gain ** 2 * w[1]
            flick_ref += gain ** 2 * fl[1]
            flick_low += gain ** 2 * fl[0]
            count += 1
        gm[rail] = float(np.mean(gms))
    n = count / 2
    return white / n, flick_ref / n, flick_low / n, gm["vbot"], gm["vtop"]


def rail_isfs(kvbn, kvbp, gm_n, gm_p):
    """ISF (rad/C) of charge into vbot and into vtop, both steady over the cycle: with the
    legs' current fixed, charge into vbot is taken from the ring's NMOS side (slower), charge
    into vtop adds to its PMOS side (faster)."""
    if gm_n <= 0 or gm_p <= 0:
        raise BudgetError("rail ISF: leg transconductance not positive")
    return -2 * math.pi * kvbn / gm_n, -2 * math.pi * kvbp / gm_p


def bias_fm_psd(f, bias_raw):
    """Frequency-noise PSD (Hz^2/Hz) of the bias on the grid f, from v(fm) in MHz."""
    bf = bias_raw["frequency"]
    if bf[0] > f[0] or bf[-1] < f[-1]:
        raise BudgetError("bias noise: its sweep does not cover the band")
    return np.exp(np.interp(np.log(f), np.log(bf),
                            np.log(np.maximum((bias_raw["onoise_spectrum"] * 1e6) ** 2,
                                              1e-300))))


def budget(f, ring, white, flick, ef, kinds, legs, bias_raw, sigma_ref, beta):
    """Free-running and locked phase PSDs by source."""
    grid = (np.arange(BIAS_POINTS) / BIAS_POINTS)
    isf = periodic_resample(ring["phase"], ring["gamma"], grid)

    # Every ph node sees ph0's ISF and sources, delayed by its own edge: eight equal shares.
    # A core NMOS's noise current leaves through vbot and a PMOS's comes from vtop.
    leg_white, leg_ref, leg_low, gm_n, gm_p = legs
    g_bot, g_top = rail_isfs(ring["gains"]["vbn"], ring["gains"]["vbp"], gm_n, gm_p)
    rail = [g_top if k == "p" else g_bot for k in kinds]
    s_ring = 8 * ring_phase_psd(f, isf, white, flick, ef, rail_isf=rail)

    leg_ef = flicker_exponent(leg_low, leg_ref)
    s_fm_legs = leg_white + leg_ref * (F_FLICKER_REF / f) ** leg_ef
    s_bias = fm_phase_psd(f, 1.0, bias_fm_psd(f, bias_raw) + s_fm_legs)
    s_ref = xo_phase_psd(f) + edge_jitter_psd(sigma_ref)
    locked = locked_psds(f, beta, s_ring, s_ref, s_bias)
    legs_locked = locked_psds(f, beta, s_ring, s_ref, fm_phase_psd(f, 1.0, s_fm_legs))[2]
    return {"free": (s_ring, s_ref, s_bias), "locked": locked, "legs": legs_locked,
            "isf_grid": isf,
            "corner": flicker_corner(isf, white, flick, ef, rail), "rails": (g_bot, g_top)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir")
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80"))
    ap.add_argument("--band", type=int)
    ap.add_argument("--code", type=int)
    ap.add_argument("--beta", type=float)
    args = ap.parse_args(argv)
    if (args.band is None) != (args.code is None):
        raise BudgetError("give --band and --code together, or neither")
    folder, header, netlist, vdd = setup(args)
    with open(netlist) as fh:
        net_text = fh.read()
    cpu = {}
    beta = args.beta
    if beta is None:
        beta, cpu["ring_inject"] = measured_beta(folder, header, netlist, net_text)

    fixed = (args.band, args.code) if args.band is not None else None
    band, code, f_code, rails, cpu["ring_f600"], notes = find_code(folder, header, netlist, vdd,
                                                                fixed=fixed)
    for n in notes:
        print(f"# {n}")
    ring = ring_run(folder, header, netlist, vdd, band, code, f_code, rails)
    cpu["ring_isf"] = ring["cpu"]
    refbuf, cpu["refbuf_edge"] = refbuf_run(folder, header, netlist, net_text, vdd)
    cpu["ring_noise"] = noise_decks(folder, header, netlist, net_text, vdd, band, code, ring,
                                    refbuf)

    white, flick, ef, _, kinds = ring_sources(folder)
    legs = leg_sources(folder, ring["gains"]["vbn"], ring["gains"]["vbp"],
                       extracted_legs(net_text))
    with open(os.path.join(folder, "ring_noise_refbuf.log")) as fh:
        log_text = fh.read()
    var_ref = 0.0
    for node, obs in (("xref.ra", "ra"), ("ref_pg", "rpg")):
        raw = read_ascii_raw(os.path.join(folder, f"refbuf_{obs}.raw"))
        s_white = sum(v[0][1] for v in device_noise(raw).values())
        var_ref += stage_jitter(s_white, refbuf[node][1], abs(op_current(log_text, obs))) ** 2
    sigma_ref = math.sqrt(var_ref)
    bias_raw = read_ascii_raw(os.path.join(folder, "bias_fm.raw"))

    f = offset_grid()
    res = budget(f, ring, white, flick, ef, kinds, legs, bias_raw, sigma_ref, beta)
    s_ring, s_ref, s_bias = res["locked"]
    rj = {k: integrated_jitter(f, s) * 1e12 for k, s in
          (("ring", s_ring), ("ref", s_ref), ("bias", s_bias))}
    total = integrated_jitter(f, s_ring + s_ref + s_bias) * 1e12
    fast = budget(f, ring, white, flick, ef, kinds, legs,
                  read_ascii_raw(os.path.join(folder, "bias_fm_fast.raw")), sigma_ref, beta)
    rj_bias_fast = integrated_jitter(f, fast["locked"][2]) * 1e12
    free = res["free"][0] + res["free"][2]
    l1 = float(np.interp(6.0, np.log10(f), dbc(res["free"][0])))
    dc, rms = isf_stats(ring["phase"], ring["gamma"])
    fig = {
        "band600": band, "code600": code, "f_ring_mhz": 1e-6 / ring["period"],
        "isf_dc_per_fc": dc * 1e-15, "isf_rms_per_fc": rms * 1e-15,
        "isf_vbot_per_fc": res["rails"][0] * 1e-15, "isf_vtop_per_fc": res["rails"][1] * 1e-15,
        "k_vbn_mhz_per_v": ring["gains"]["vbn"] * 1e-6,
        "k_vbp_mhz_per_v": ring["gains"]["vbp"] * 1e-6,
        "refbuf_edge_jitter_fs": sigma_ref * 1e15, "beta": beta,
        "f_inj_mhz": injection_bandwidth(beta) * 1e-6,
        "l_1mhz_dbc": l1,
        "flicker_corner_khz": res["corner"] * 1e-3,
        "l_1mhz_with_bias_dbc": float(np.interp(6.0, np.log10(f), dbc(free))),
        "rj_ring_ps": rj["ring"], "rj_ref_ps": rj["ref"], "rj_bias_ps": rj["bias"],
        "rj_legs_ps": integrated_jitter(f, res["legs"]) * 1e12,
        "rj_integer_ps": total,
        "rj_bias_fast_ps": rj_bias_fast,
    }
    np.savetxt(os.path.join(folder, "phase_noise.txt"),
               np.column_stack([f, *res["free"], *res["locked"]]),
               header="f_hz free_ring free_ref free_bias locked_ring locked_ref locked_bias "
                      "(one-sided phase PSD, rad^2/Hz)")
    for k, v in fig.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise BudgetError(f"{k} is not finite")
    fig["rj_cpu_s"] = sum(cpu.values())
    lines = [f"# cpu {k}: {v:.1f} s" for k, v in cpu.items()]
    lines.append(f"# {args.corner}, ring load {ring['load']}: an estimate from the simulated "
                 "ring's ISF and .noise at frozen bias points; the crystal reference is assumed")
    lines += [f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}"
              for k, v in fig.items()]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "rj_budget.txt"), "w") as fh:
        fh.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, ms.MeasureError, OSError, subprocess.SubprocessError) as e:
        print(f"rj_budget: {e}", file=sys.stderr)
        sys.exit(1)
