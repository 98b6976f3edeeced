#!/usr/bin/env python3
"""Tiavo loop bench: the whole transistor loop at one corner, with the logic in d_cosim.

Under `signoff` (bench `loop`) it reads SIGNOFF_HEADER (kit models at the corner),
SIGNOFF_NETLIST (the eight blocks), SIGNOFF_DIR (its run folder) and SIGNOFF_CORNER/_VDD/_TEMP.
Run by hand (`python3 benches/loop.py --corner tt_025C_1v80`) it writes the same header and
netlist itself into build/loop/CORNER/.

It runs the specification's two-run form: the whole loop on transistors takes 25 to 40
seconds a reference cycle on one core (run l6), so the transistor run starts in lock and
keeps short windows, and the model, fitted in this run at this corner, settles from a phase
error and runs the plan's full ones on the same register writes. Each figure names its run.

Steps, all simulated in this run:
 1. tune: the analog core with injection off and the bias filter bypassed, the ring's band
    and code stepped in time through the logic-interface buffers, each run in a folder of
    its own and the three in sequence. A coarse pass reads every band at code 256 and keeps
    the one below the first over 600 MHz; two codes 96 apart (side by side, read 110 ns after the
    ring's start, when the bias has shed the start's kick) give the fine LSB K (MHz per
    code) and the code for 600 MHz; the third run, at that code (moved one band where it
    falls outside 256 to 767), has REF running and fast falling as calibration leaves the
    ring, is read again after the fall, and writes every node voltage at its end (REF low)
    as the transistor run's start. The loop keeps the third run's band and code.
    This stands in for the SAR calibration, which the transistor run cannot afford.
 2. model (run M): benches/blocks/ring_inject.sp gives the PRC at the loop's band and code,
    and benches/blocks/ring_kick.sp the filtered bias's share of a code step there and the
    ring's own phase share from its first window; the model
    (benches/model.py) takes them with the tune's frequencies and the fall of fast's step,
    and the model bench's other figures at fixed typical values (FIXED_PARAMS), and
    runs the real logic from reset through the loop's own register writes: 12 cycles to
    settle from a phase error, 20 in integer mode, the mean step held at -0.48 edge for 24
    cycles. Prints locked_model. The full block set is the model bench's. Run M needs
    nothing from run T, so the two run side by side, each a single-threaded process.
 3. loop (run T, 30 reference cycles): the core, REF through 50 ohm and a 1 pF pad with
    200 ps edges, the logic (rtl/tiavo_cosim.sv, Verilator through d_cosim) from reset in
    manual mode writing its registers from a stimulus file on edges 3 to 7: control, band
    and code, pointer, feed-forward gain 6.25 MHz per edge / K, and the arming write that
    presets the pointer. Every node of the core starts from the third tune run's end, and
    until the logic's writes land the bench holds the core's band, code, fast, sel and
    width inputs at that run's levels; at T_HOLD the logic's own lines take over, and the
    run ends there unless the logic drives the same levels. The run stops once after the
    arming write, times the ring and delays REF's phase so that the ring is a quarter edge
    early of its expected lock point at the first pulse (edge 8), then runs 10 cycles in
    integer mode with injection and drift tracking, 10 after the mean step and 2 spare.
 4. measure (benches/measure.py): per-cycle edges and pre-injection phase errors of run T
    (kept in phase_errors.csv). Run T's integer window is its 10 reference periods from the
    first pulse: the lock verdict (every period 96 edges, the error within 0.5 edge of the
    window's median), spur_dbc of CLK_OUT, the analog supply power and the CLK_OUT duty are
    all read over it, and the first pulse's correction of its quarter-edge offset is
    printed with its sign. The step window is the 10 periods from the mean step (each
    period 96 + the pointer's move within one edge). locked = 1 when run T and run M both
    hold lock; step_err_pct, model against transistors on the error against the commanded
    mean phase over run T's step window, on the same MASH sequence.

Prints `locked`, `spur_dbc`, `power_mw`, `duty_pct` and a few more figures as "name = value",
the reference cycles simulated on transistors (`loop_tr_cycles`), and the bench's wall time
and CPU time (`loop_run_s`, `loop_cpu_s`).
Exits non-zero when a simulation fails or a measurement can't be made.
"""
import argparse
import csv
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# one core a bench: numpy's BLAS would take every core
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure as ms  # noqa: E402

BLOCKS = ["ring", "pg", "refbuf", "ppi", "bbpd", "div8", "outbuf", "bias"]
F_REF = 50e6
T_REF = 1.0 / F_REF
REF_DUTY = 0.5               # REF's duty; --ref-duty moves it in hand runs only
N_DIV = 12
F_TARGET = N_DIV * F_REF
EDGES = 8 * N_DIV            # ring edges per reference period in integer mode
MSTEP = -0.48                # the mean step held after the integer window
MSTEP_CODE = int(round(MSTEP * 4096))
BANDS = 8
BAND_CODE = 256              # the band is chosen with the DAC here, as the SAR does
BAND_CODES = 512             # codes of leg current in one band step
CODE_LO, CODE_HI = 256, 767  # the DAC's middle half, where calibration leaves the code

# cycle plan (reference cycles from the first REF rising edge). The transistor run is the
# short one of the specification's two-run form, started in lock: 8 cycles before the first
# pulse, 10 in integer mode, 10 after the mean step and 2 spare, 30 in all. The model run on
# the same register writes settles from a phase error and takes the plan's full windows.
N_SETTLE = 0                 # transistors: the run starts in lock, a quarter edge off
N_INT = 10                   # transistors: integer window (spur, lock, power, duty)
N_STEP = 10                  # transistors: after the mean step
N_SPARE = 2                  # transistors: cycles after the step window
M_SETTLE = 12                # model: after the first pulse
M_INT = 20                   # model: integer window
M_STEP = 24                  # model: after the mean step
N_SUPPLY = 14                # make supply-step: cycles after the supply step
M_BIAS = 200                 # model: cycles in reset, bias on (over 10 of its time constants)
T_RST = 0.5                  # REF cycles: rst_n released, so the logic takes writes from edge 3
N_ARM = 7                    # REF edge of the CTRL write that starts injection
T_HOLD = 6.75                # REF cycles: the bench hands the core's inputs to the logic
T_ALIGN = 7.75               # REF cycles: the run stops here to place the first pulse
# tune: each fine code in a run of its own from the ring's start, fast high, read over the
# FINE_WIN_NS that end FINE_SETTLE_NS after the start; at the third code REF runs, fast
# then falls and the ring is read again over FINE_LOW_NS, as the loop's first pulse meets it. The ring's
# start kicks the bias, and with the bypass it settles within 110 ns (run s1 at tt and ss,
# doc/notes/loop-settled-start.md); a 24 ns run read it 27 codes fast at tt and 68 at ss.
FINE_SETTLE_NS = 110
FINE_WIN_NS = 14
FINE_LOW_NS = (130, 150)
# a fourth fine run where the third misses 600 MHz by more than this many of the pair's LSB
# (the tt run of CI run C15 started 10 LSB off and held lock, the ss run 64 LSB off did not)
TUNE_TOL_LSB = 24
# the transistor run starts this far above the third run's fast-low reading, from the preset
# and REF's first edges: 0.712, 0.688 MHz at tt and ff (C15), 0.748 and 0.726 at ss (runs q1,
# q2, doc/notes/loop-tune-fourth-run.md); the fourth run aims at 600 MHz less this
START_SHIFT_HZ = 0.72e6
# The third run's state is the transistor run's start: its node voltages are written at
# SNAP_GAP_NS after a fall of REF (REF low and the PGs idle), and the transistor run puts
# REF's first rise REF_LEAD_NS after its start, where the third run's next rise would be.
TUNE_T0 = 0.15e-9            # first REF rise in the third run
SNAP_GAP_NS = 5.0
REF_LEAD_NS = 5.0
PRESET_ERR = 0.25            # edges: the ring's phase error at the first pulse (52 ps)
# where the loop holds the ring on the detector's pair, ring early, in edges: the
# injection's own point LOCK_Z plus the ring's drift a cycle over beta, d / LOCK_BETA. The
# integer window's median less d / beta read 0.138, 0.043 and 0.253 edge at tt, ss and ff
# in CI run C12 (0.126 at tt in run s22), and beta lies within 0.44 to 0.47; the first pulse
# is aimed PRESET_ERR past the point so estimated
LOCK_Z = 0.14
LOCK_BETA = 0.46
BIAS_FAST_LOCK = 0           # bias filter in use (fast low) in the third run and the loop
C_OFF = 2                    # edge p + 2 is the detector's edge for pointer p
N_PER = 60                   # ring periods timed before the stop at T_ALIGN
# The ring's PRC zero (benches/blocks/ring_inject.sp) puts the pushed edge p 2.64 edges before
# the pulse centre; the PPI decides 1 to 2 edges after its clock (benches/blocks/ppi_decode.sp):
# its decoded edge is then about p + 4, so the pointer is the decoded edge - 4.
PPI_OFS = 4
P_DET = 0                    # the detector pair (ph2, ph6) is edge p + 2 for pointers 0 and 4
N_REF_ERR = 6                # cycles before the mean step that set each side's lock point

COSIM_LIB = os.path.join(ROOT, "build", "rtl", "tiavo_cosim.so")
CTRL_RUN, CTRL_INJ, CTRL_TRACK, CTRL_FF = 0x1, 0x2, 0x4, 0x8
CTRL_ACQ, CTRL_SPREAD, CTRL_FAST, CTRL_PRESET_PTR = 0x10, 0x20, 0x80, 0x800

# vectors of the tune decks: the ring's eight nodes
TUNE_VECS = [f"v(xcore.ph{k})" for k in range(8)]
# the core's inputs that the bench holds at the third run's levels until T_HOLD, when the
# logic's own lines take over; the logic must then drive the same levels
HELD = ([f"band{k}" for k in range(3)] + [f"dac{k}" for k in range(10)] +
        [f"sel{k}" for k in range(8)] + ["w0", "w1", "bias_fast"])
W_LEVELS = (0, 1)            # the width trim's reset value, as the logic drives it


class BenchError(RuntimeError):
    pass


def log(msg):
    print(f"# {msg}", flush=True)


# ----------------------------------------------------------------------------------------
# set-up


def setup(args):
    """Return (run folder, header path, netlist path, vdd)."""
    if os.environ.get("SIGNOFF_DIR"):
        if args.tag or args.stop_cycle or args.supply_step or args.ref_duty != 50:
            raise BenchError("--tag, --stop-cycle, --supply-step and --ref-duty are for "
                             "bring-up and make targets only, never under signoff")
        d = os.environ["SIGNOFF_DIR"]
        hdr = os.environ["SIGNOFF_HEADER"]
        net = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        return d, hdr, net, vdd
    sys.path.insert(0, HERE)
    import corner_header as ch
    corner = args.corner
    d = rundir(args)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    hdr = os.path.join(d, "header.spice")
    with open(hdr, "w") as f:
        f.write(ch.header(corner))
    net = os.path.join(d, "cells.spice")
    with open(net, "w") as f:
        for b in BLOCKS:
            src = ch.block_file(b)
            f.write(f"* {b}\n")
            with open(src) as g:
                f.write(g.read() + "\n")
    return d, hdr, net, ch.CORNERS[corner][3]


def ch_temp(corner):
    sys.path.insert(0, HERE)
    import corner_header as ch
    return ch.CORNERS[corner][2]


def rundir(args):
    tag = f"_{args.tag}" if args.tag else ""
    return os.path.join(ROOT, "build", "loop", args.corner + tag)


def hd_spice():
    p = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(p):
        raise BenchError(f"missing kit cell SPICE {p}")
    return p


def stale(path):
    """Remove an earlier run's output, so that a run that writes none is never read."""
    if os.path.exists(path):
        os.remove(path)


def ngspice_failures(txt):
    """Lines of an ngspice log that void the run.

    An "out of range for ^" error from a B source (the kit's poly resistors hold x^2 terms)
    is dropped when gmin stepping completed: with KLU a Newton iterate of the operating point
    can overflow it, and the point is then found by gmin stepping (the tune decks at
    tt_025C_1v80 gave the same frequencies to the last digit with and without KLU). Any later
    failure of the transient still shows as an abort or a time step too small."""
    lines = txt.splitlines()
    rescued = "gmin stepping completed" in txt.lower()
    bad = []
    for ln in lines:
        low = ln.lower()
        if low.startswith("error"):
            if rescued and re.fullmatch(r"error: \S+, \S+ out of range for \^", low.strip()):
                continue
            bad.append(ln)
        elif ("fatal" in low or "timestep too small" in low
              or "simulation(s) aborted" in low):
            bad.append(ln)
    return bad


def run_ngspice(d, deck_name, text, timeout_s=None):
    path = os.path.join(d, deck_name)
    with open(path, "w") as f:
        f.write(text)
    logf = path.replace(".sp", ".log")
    import corner_header as ch
    ch.spiceinit(d)
    t0 = time.time()
    with open(logf, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", deck_name], cwd=d, stdout=lf,
                             stderr=subprocess.STDOUT, timeout=timeout_s)
    dt = time.time() - t0
    with open(logf) as lf:
        txt = lf.read()
    bad = ngspice_failures(txt)
    if rc == 0 and not bad and "out of range for ^" in txt:
        log(f"{deck_name}: an operating-point iterate overflowed a model expression, and "
            "gmin stepping found the point")
    # any other failure under KLU: once more with the default solver
    if (rc != 0 or bad) and ".option klu" in text:
        log(f"{deck_name}: ngspice failed with KLU ({bad[:1]}), run again without it")
        return dt + run_ngspice(d, deck_name, text.replace(".option klu\n", ""), timeout_s)
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_name} (rc={rc}): {bad[:5]}; see {logf}")
    return dt


# ----------------------------------------------------------------------------------------
# common deck parts

CORE_PINS = ("vdda vddd 0 ref_in clk_out "
             "l_band0 l_band1 l_band2 " + " ".join(f"l_dac{k}" for k in range(10)) + " " +
             " ".join(f"l_sel{k}" for k in range(8)) + " l_w0 l_w1 "
             "l_ppi_en l_ring_en l_bias_en l_bias_fast "
             "l_ref l_div8 l_early " + " ".join(f"l_ppi{k}" for k in range(8)))


def deck_head(title, hdr, net, vdd):
    return f"""{title}
.include {hdr}
.include {hd_spice()}
.include {net}
.include {os.path.join(ROOT, 'spice', 'tiavo_analog.sp')}
.option method=trap
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
xcore {CORE_PINS} tiavo_core
* CLK_OUT's load
Cload clk_out 0 200f
"""


def ring_nodes():
    return " ".join(f"xcore.ph{k}" for k in range(8))


# ----------------------------------------------------------------------------------------
# 1. tune


def bits(v, n):
    return [(v >> k) & 1 for k in range(n)]


# the loop's time step: the simulated ring's frequency depends on it (at typical, 0.67 MHz
# lower at 25 ps than at 10 ps), so the tune runs at the step the loop runs at
MAX_STEP = "25p"


def seg_bounds(steps, seg_ns):
    """Start and end (ns) of each step; seg_ns is one length for all or a list, one a step."""
    lens = seg_ns if isinstance(seg_ns, (list, tuple)) else [seg_ns] * len(steps)
    if len(lens) != len(steps):
        raise BenchError("tune: one segment length a step")
    ends = [sum(lens[:i + 1]) for i in range(len(lens))]
    return [(e - ln, e) for e, ln in zip(ends, lens)]


def ref_width():
    """REF's high time in seconds, between the midpoints of its 200 ps edges."""
    return REF_DUTY * T_REF - 200e-12


def ref_source(vdd, t0):
    """REF: 50 MHz, 200 ps edges, through 50 ohm and a 1 pF pad."""
    return (f"Vrefsrc refsrc 0 PULSE(0 {vdd} {max(t0 - 0.1e-9, 0):.6e} 200p 200p "
            f"{ref_width():.6e} {T_REF:.6e})\nRref refsrc ref_in 50\nCpad ref_in 0 1p")


def tune_deck(hdr, net, vdd, steps, seg_ns, out, start=None, snap=None):
    """Core with injection off; band and code stepped at segment ends through the buffers,
    the ring's waveforms written to out.

    The bias filter is bypassed (fast high), so the ring's start does not leave charge on
    the filtered lines. With start = (t0, t_en, t_fast), REF runs from t0, the ring is held
    until t_en and fast falls at t_fast, and with snap every node voltage at the run's end
    is written to that file as .ic lines (ngspice's wrnodev)."""
    lines = [deck_head("Tiavo loop bench: ring tuning with injection off", hdr, net, vdd)]
    # static logic-side levels: no pulses, PPI idle, bias on, the width trim's reset value
    for name, lvl in ([("l_ppi_en", 0), ("l_bias_en", 1), ("l_w0", W_LEVELS[0]),
                       ("l_w1", W_LEVELS[1])] + [(f"l_sel{k}", 0) for k in range(8)]):
        lines.append(f"V{name} {name} 0 {vdd if lvl else 0}")
    if start:
        t0, t_en, t_fast = start
        lines.append(ref_source(vdd, t0))
        lines.append(f"Vl_ring_en l_ring_en 0 PWL(0 0 {t_en:.6e} 0 {t_en + 50e-12:.6e} {vdd})")
        lines.append(f"Vl_bias_fast l_bias_fast 0 PWL(0 {vdd} {t_fast:.6e} {vdd} "
                     f"{t_fast + 50e-12:.6e} {vdd if BIAS_FAST_LOCK else 0})")
    else:
        lines.append("Vref ref_in 0 0")
        lines.append(f"Vl_ring_en l_ring_en 0 {vdd}")
        lines.append(f"Vl_bias_fast l_bias_fast 0 {vdd}")
    # band and code bits as PWL with 100 ps edges at segment boundaries
    names = [f"l_band{k}" for k in range(3)] + [f"l_dac{k}" for k in range(10)]
    bounds = seg_bounds(steps, seg_ns)
    for i, nm in enumerate(names):
        pts = []
        prev = None
        for s, (b, c) in enumerate(steps):
            lv = (bits(b, 3) + bits(c, 10))[i] * vdd
            t = bounds[s][0]
            if prev is None:
                pts.append(f"0 {lv}")
            elif lv != prev:
                pts.append(f"{t}n {prev} {t + 0.1}n {lv}")
            prev = lv
        lines.append(f"V{nm} {nm} 0 PWL({' '.join(pts)})")
    tstop = bounds[-1][1]
    lines.append(".option klu")
    if not start:
        lines.append(f".ic v(xcore.ph0)=0 v(xcore.ph4)={vdd}")
    lines.append(f".tran 5p {tstop:.6f}n 0 {MAX_STEP}")
    extra = " v(xcore.ref_det)" if start else ""
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 "option numdgt=9\nrun\n"
                 f"wrdata {out} {' '.join(TUNE_VECS)}{extra}\n" +
                 (f"wrnodev {snap}\n" if snap else "") +
                 ".endc\n.end\n")
    return "\n".join(lines)


def tune_run(d, tag, deck, out, vecs):
    """Run one tune deck in its own folder d/tune_TAG; returns (waveforms, seconds)."""
    sub = os.path.join(d, f"tune_{tag}")
    os.makedirs(sub, exist_ok=True)
    stale(os.path.join(sub, out))
    dt = run_ngspice(sub, f"tune_{tag}.sp", deck)
    return ms.read_wrdata(os.path.join(sub, out), vecs), dt


def tune(d, hdr, net, vdd, corner_steps, seg_ns, tag, win_ns=None):
    """f of the ring in each step: over the last 70% of each segment, or its last win_ns."""
    deck = tune_deck(hdr, net, vdd, corner_steps, seg_ns, f"tune_{tag}.dat")
    bounds = seg_bounds(corner_steps, seg_ns)
    w, dt = tune_run(d, tag, deck, f"tune_{tag}.dat", TUNE_VECS)
    t = w["time"]
    out = []
    for s, (b, c) in enumerate(corner_steps):
        a, e = bounds[s]
        t0, t1 = (e - win_ns if win_ns else a + 0.3 * (e - a)) * 1e-9, e * 1e-9
        x = ms.diff_crossings(t, w["v(xcore.ph0)"], w["v(xcore.ph4)"], "rise")
        x = x[(x >= t0) & (x <= t1)]
        if len(x) < 2:
            # under one period in the window: slower than 1/(0.7 seg_ns), far from 600 MHz;
            # only the coarse pass may meet such a band (it reads 0 and is not chosen)
            if tag != "coarse":
                raise BenchError(f"tune: ring not oscillating at band {b} code {c} "
                                 f"({len(x)} crossings in {t0*1e9:.1f}-{t1*1e9:.1f} ns)")
            out.append((b, c, 0.0))
            continue
        f = (len(x) - 1) / (x[-1] - x[0])
        out.append((b, c, f))
    log(f"tune {tag}: " + ", ".join(f"b{b}/c{c}: {f/1e6:.2f} MHz" for b, c, f in out)
        + f" ({dt:.0f} s)")
    with open(os.path.join(d, f"tune_{tag}.json"), "w") as f:
        json.dump([{"band": b, "code": c, "f_hz": fr} for b, c, fr in out], f)
    return out


def window_freq(x, a_ns, b_ns, what):
    """Frequency from the rising crossings x (s) that fall within a_ns to b_ns: periods
    counted between the first and the last of them; at least three periods."""
    xx = x[(x >= a_ns * 1e-9) & (x <= b_ns * 1e-9)]
    if len(xx) < 4:
        raise BenchError(f"tune: ring not oscillating at {what} ({len(xx)} crossings in "
                         f"{a_ns}-{b_ns} ns)")
    return (len(xx) - 1) / (xx[-1] - xx[0])


def snap_time_ns(t_end_ns):
    """The first instant SNAP_GAP_NS after a fall of the third run's REF, at or after
    t_end_ns: REF falls half a period after each rise at TUNE_T0 + n T_REF."""
    t_ref_ns, t_fall = T_REF * 1e9, TUNE_T0 * 1e9 + REF_DUTY * T_REF * 1e9
    n = math.ceil((t_end_ns - t_fall - SNAP_GAP_NS) / t_ref_ns - 1e-9)
    return t_fall + max(n, 0) * t_ref_ns + SNAP_GAP_NS


def fine_read(d, hdr, net, vdd, band, code, tag, low):
    """The ring at one code, settled: f with fast high over the FINE_WIN_NS that end
    FINE_SETTLE_NS after its start and, with low, f after fast falls there, over
    FINE_LOW_NS. With low, REF runs as in the loop (its PGs idle), which moves the ring by
    about 1 MHz (run r2), and the run ends at snap_time_ns with its node voltages written
    to tune_TAG/settled.ic, the transistor run's start. Returns (f high, f low or None,
    the .ic file or None)."""
    if low:
        t_en = 1.0
        t_s = snap_time_ns(t_en + FINE_LOW_NS[1])
        deck = tune_deck(hdr, net, vdd, [(band, code)], [t_s], f"tune_{tag}.dat",
                         start=(TUNE_T0, t_en * 1e-9, (t_en + FINE_SETTLE_NS) * 1e-9),
                         snap="settled.ic")
        stale(os.path.join(d, f"tune_{tag}", "settled.ic"))
    else:
        t_en = 0.0
        deck = tune_deck(hdr, net, vdd, [(band, code)], [FINE_SETTLE_NS], f"tune_{tag}.dat")
    w, dt = tune_run(d, tag, deck, f"tune_{tag}.dat",
                     TUNE_VECS + (["v(xcore.ref_det)"] if low else []))
    x = ms.diff_crossings(w["time"], w["v(xcore.ph0)"], w["v(xcore.ph4)"], "rise")
    wins = [(FINE_SETTLE_NS - FINE_WIN_NS, FINE_SETTLE_NS)] + ([FINE_LOW_NS] if low else [])
    out = [window_freq(x, t_en + a, t_en + b, f"band {band} code {code}") for a, b in wins]
    log(f"tune {tag}: b{band}/c{code}: {out[0]/1e6:.3f} MHz settled" +
        (f", {out[1]/1e6:.3f} MHz after the fall of fast, REF running" if low else "") +
        f" ({dt:.0f} s)")
    if not low:
        return out[0], None, None
    return out[0], out[1], os.path.join(d, f"tune_{tag}", "settled.ic")


def choose_code(d, hdr, net, vdd):
    # band: the one below the first whose frequency at code 256 exceeds 600 MHz, so the code
    # lands in the DAC's middle half; one band is half the DAC's span. The first band above
    # is taken, not the last below: a read just after the 3 -> 4 carry can fall short (the
    # drawn ring at ff_n40C_1v89 read 591.7 MHz at band 4 where band 3 read 653.0).
    coarse = [(b, BAND_CODE) for b in range(BANDS)]
    res = tune(d, hdr, net, vdd, coarse, 12, "coarse")
    above = [b for b, _, f in res if f >= F_TARGET]
    if not above or above[0] == 0 or res[above[0] - 1][2] <= 0:
        raise BenchError("tune: no band brackets 600 MHz at code 256: " +
                         ", ".join(f"{f/1e6:.1f}" for _, _, f in res))
    if any(f1 <= f0 for (_, _, f0), (_, _, f1) in zip(res, res[1:])):
        log("tune coarse: the readings do not rise with the band; band "
            f"{above[0] - 1} is the one below the first over 600 MHz")
    b = above[0] - 1
    f_lo, f_hi = res[b][2], res[b + 1][2]
    c_est = BAND_CODE + (F_TARGET - f_lo) / ((f_hi - f_lo) / 512)
    # Two codes 96 apart about the coarse estimate, each in a run of its own and read
    # settled, give K (MHz a code) with fast high. The coarse pass reads each band 12 ns
    # after a step, so its estimate can be 250 codes off (ss_125C_1v71, run r1): a third
    # run, at the code the pair gives, reads the ring as the loop's first pulse meets it
    # (REF running, settled, then fast low), and its state is the transistor run's start at
    # that code. What is left of 600 MHz there goes to the tracking.
    code = int(round(min(max(c_est, 48), 1023 - 48)))
    ca, cb = code - 48, code + 48
    with ThreadPoolExecutor(max_workers=2) as pool:
        ja = pool.submit(fine_read, d, hdr, net, vdd, b, ca, "fine_a", False)
        jb = pool.submit(fine_read, d, hdr, net, vdd, b, cb, "fine_b", False)
        (fa, _, _), (fb, _, _) = ja.result(), jb.result()
    if fb <= fa:
        raise BenchError(f"tune: frequency does not rise with code ({fa} -> {fb})")
    k_hz = (fb - fa) / (cb - ca)
    cc = int(round(ca + (F_TARGET - fa) / k_hz))
    b_pair = b
    # The coarse reads run fast after each band step, so the pair can land outside the
    # DAC's middle half (ss_125C_1v71: band 4, code 815). One band carries the leg current
    # of 512 codes, so the third run moves to the neighbouring band there, as the SAR would.
    if cc > CODE_HI and b + 1 < BANDS:
        b, cc = b + 1, cc - BAND_CODES
    elif cc < CODE_LO and b > 0:
        b, cc = b - 1, cc + BAND_CODES
    if not 0 <= cc <= 1023:
        raise BenchError(f"tune: band {b} does not reach 600 MHz (code {cc})")
    # the loop keeps this code, and calibration leaves the code in the DAC's middle half
    if not CODE_LO <= cc <= CODE_HI:
        raise BenchError(f"tune: band {b} code {cc} lies outside the DAC's middle half "
                         f"({CODE_LO} to {CODE_HI})")
    fc, fc_low, snap = fine_read(d, hdr, net, vdd, b, cc, "fine_c", True)
    readings = {"coarse": [(bb, c, f) for bb, c, f in res],
                "fine": [(b_pair, ca, fa), (b_pair, cb, fb)], "third": (b, cc, fc, fc_low)}
    # The drawn ring's gain falls with the code at ss_125C_1v71 (0.079 MHz a code over the
    # pair at band 4 codes 705 and 801, 0.057 from there to the third run), so the pair's
    # slope carried 283 codes left the third run 6.2 MHz under 600 and the loop 64 LSB off
    # (CI run C15). Where the third run, fast low and START_SHIFT_HZ on as the loop starts,
    # misses 600 MHz by more than TUNE_TOL_LSB, a fourth run at the secant's code through the
    # third reading and the nearer of the pair (in the third run's band) takes its place,
    # aimed so that the loop starts on 600 MHz, and the loop's K is the slope between the
    # third and fourth readings, the two nearest the loop's code
    # (doc/notes/loop-tune-fourth-run.md).
    miss = (F_TARGET - START_SHIFT_HZ - fc_low) / k_hz
    if abs(miss) > TUNE_TOL_LSB:
        near = min(((c + (b_pair - b) * BAND_CODES, f) for c, f in ((ca, fa), (cb, fb))),
                   key=lambda cf: abs(cf[0] - cc))
        k2 = (fc - near[1]) / (cc - near[0]) if cc != near[0] else 0.0
        if k2 <= 0:
            raise BenchError(f"tune: the third reading does not rise with code from the "
                             f"pair's ({near[1]/1e6:.3f} MHz at {near[0]}, {fc/1e6:.3f} at {cc})")
        cd = int(round(cc + (F_TARGET - START_SHIFT_HZ - fc_low) / k2))
        if not CODE_LO <= cd <= CODE_HI:
            raise BenchError(f"tune: the fourth run's code {cd} lies outside the DAC's "
                             f"middle half ({CODE_LO} to {CODE_HI})")
        log(f"tune fine_c: {miss:+.1f} LSB from 600 MHz at the pair's K, fast low; secant "
            f"{k2/1e6:.4f} MHz a code gives code {cd}")
        fd, fd_low, snap = fine_read(d, hdr, net, vdd, b, cd, "fine_d", True)
        k3 = (fd - fc) / (cd - cc) if cd != cc else 0.0
        if k3 <= 0:
            log(f"tune fine_d: no rise from the third run ({fc/1e6:.3f} MHz at {cc}, "
                f"{fd/1e6:.3f} at {cd}); K stays the secant's {k2/1e6:.4f} MHz a code")
        log(f"tune fine_d: {(F_TARGET - START_SHIFT_HZ - fd_low) / (k3 if k3 > 0 else k2):+.1f} "
            f"LSB from 600 MHz at the start")
        readings["third_first"] = readings["third"]
        readings["third"] = (b, cd, fd, fd_low)
        cc, fc_low, k_hz = cd, fd_low, (k3 if k3 > 0 else k2)
        log(f"tune fine_d: K {k_hz/1e6:.4f} MHz a code between the third and fourth runs")
    readings["k_hz"] = k_hz
    return b, cc, k_hz, fc_low, readings, snap


def read_snapshot(path):
    """Node voltages of the third run's end (wrnodev's '.ic v(NODE) = VALUE' lines): every
    node inside the core, CLK_OUT and the REF pad. A line that does not parse fails."""
    if not os.path.isfile(path):
        raise BenchError(f"no settled state {path}: the third tune run wrote none")
    got = {}
    with open(path) as f:
        for ln in f:
            if ln.startswith("*") or not ln.strip():
                continue
            w = ln.split()
            if (len(w) != 4 or w[0] != ".ic" or w[2] != "=" or not w[1].startswith("v(")
                    or not w[1].endswith(")")):
                raise BenchError(f"{path}: unparsed line {ln.strip()!r}")
            node = w[1][2:-1].lower()
            try:
                v = float(w[3])
            except ValueError:
                raise BenchError(f"{path}: unparsed value in {ln.strip()!r}")
            if node.startswith("xcore.") or node in ("clk_out", "ref_in"):
                got[node] = v
    need = [f"xcore.ph{k}" for k in range(8)] + ["xcore.vbn", "xcore.vbp"]
    missing = [n for n in need if n not in got]
    if missing:
        raise BenchError(f"{path}: no value for {missing}")
    return got


# ----------------------------------------------------------------------------------------
# 2. loop


def reg_writes(band, code, kff_q4, n_settle, n_int):
    """(REF edge, addr, data) register writes, each sampled at that REF rising edge; the mean
    step begins n_settle + n_int cycles after the first pulse.

    rst_n is released T_RST cycles after the first REF edge and the logic's internal reset
    ends two rising edges later, so writes start at edge 3: manual mode with the bias on
    and its filter in use, the band and code, the pointer, the feed-forward gain, then the
    CTRL write at N_ARM that starts injection with the pointer preset to P_DET, so that the
    first pulse is at N_ARM + 1."""
    ctrl = (CTRL_RUN | CTRL_INJ | CTRL_TRACK | CTRL_FF | CTRL_ACQ | CTRL_PRESET_PTR |
            (CTRL_FAST if BIAS_FAST_LOCK else 0))
    fast = CTRL_FAST if BIAS_FAST_LOCK else 0
    w = [(3, 0, CTRL_RUN | fast),                      # manual, bias on, the filter in use
         (4, 1, (band << 10) | code),                  # PRESET
         (5, 5, (P_DET << 3) | PPI_OFS),               # PTR
         (6, 3, kff_q4),                               # KFF
         (N_ARM, 0, ctrl)]                             # CTRL: injection from P_DET
    n_inj = N_ARM + 1
    if len({c for c, _, _ in w}) != len(w) or any(c >= N_ARM for c, _, _ in w[:-1]):
        raise BenchError("register writes: one write an edge, all before the arming write")
    n_step = n_inj + n_settle + n_int                  # edge that samples CTRL.spread
    w += [(n_step - 1, 2, MSTEP_CODE & 0xFFFF),       # MSTEP, no effect until spread is set
          (n_step, 0, ctrl | CTRL_SPREAD)]            # CTRL.spread: the mean step begins
    return w, n_inj, n_step


def stimulus(path, t0, writes):
    """d_source file: rst_n, reg_addr[3:0], reg_wdata[15:0], reg_we (listed MSB first).

    The bus of a write sampled at REF edge c is driven from half a cycle before that edge to
    half a cycle after it; between writes it returns to zero."""
    # rst_n: low from 0 (d_cosim's model sees no edge of rst_n at time 0; an edge made a
    # few ps in stopped the logic altogether), released on REF's first fall
    ev = {0.0: (0, 0, 0, 0), t0 + T_RST * T_REF: (1, 0, 0, 0)}
    for c, addr, data in writes:
        ts = t0 + (c - 0.5) * T_REF
        ev[round(ts, 15)] = (1, addr, data, 1)
        te = round(ts + T_REF, 15)
        ev.setdefault(te, (1, 0, 0, 0))
    with open(path, "w") as f:
        f.write("* time rst_n reg_addr[3:0] reg_wdata[15:0] reg_we, MSB first "
                "(written by benches/loop.py)\n")
        for t in sorted(ev):
            rst, addr, data, we = ev[t]
            vals = [we] + bits(data, 16)[::-1] + bits(addr, 4)[::-1] + [rst]
            f.write(f"{t:.6e} " + " ".join(f"{v}s" for v in vals) + "\n")


# tiavo_cosim's dout, bit 0 first (its header comment gives the layout); None is a spare
DOUT = (["band0", "band1"] + [f"dac{k}" for k in range(10)] + [f"sel{k}" for k in range(8)] +
        ["w0", "w1", "inj_en", "ppi_en", "ring_en", "bias_en", "bias_fast", "locked",
         "cal_fail", "ring_dead", "p0", "p1", "p2", "s0", "s1", "s2", "acq", "band2"] +
        [f"rd{k}" for k in range(16)])
# outputs that reach the core through the interface buffers. ring_en and bias_en do not: the
# bench keeps the ring and its bias on from t = 0, as the third tune run left them, because
# the logic in d_cosim puts out nothing before its first REF edges
TO_CORE = {f"band{k}" for k in range(3)} | {f"dac{k}" for k in range(10)} | \
    {f"sel{k}" for k in range(8)} | {"w0", "w1", "ppi_en", "bias_fast"}


def align_script(vdd, t0):
    """Control lines run where the loop stops at T_ALIGN, after the REF fall that loads the
    pointer and sel of the arming write and before the first pulse's REF edge: they read the
    ring's period from REF's first fall on and its last edge 0, and delay REF from its next
    rise on by the part of a ring period that puts the ring PRESET_ERR edges early of its
    expected lock point on the detector's pair (edge P_DET + C_OFF) at the first pulse: the
    point LOCK_Z plus the drift a cycle that the period gives, over LOCK_BETA. REF delayed by
    under a ring period is low at the stop, as it is undelayed, so only its next rise moves;
    the ring, its bias and the logic run on as they are. The stop comes after sel and the
    PPI have switched on: with the stop before them the first pulse met the ring 0.155 edge
    later than aimed at tt (run s20), and 0.064 edge with it after them (run s21)."""
    t_per0 = t0 + REF_DUTY * T_REF
    td = max(t0 - 0.1e-9, 0)
    return (
        "let dph = v(xcore.ph0) - v(xcore.ph4)\n"
        "meas tran al_ta when dph=0 rise=last\n"
        f"meas tran al_tb when dph=0 rise=1 td={t_per0:.6e}\n"
        f"meas tran al_tc when dph=0 rise={1 + N_PER} td={t_per0:.6e}\n"
        f"meas tran al_tr when v(xcore.ref_det)={vdd / 2} rise=last\n"
        f"let al_per = (al_tc - al_tb) / {N_PER}\n"
        f"let al_lock = {LOCK_Z} + (8 * {T_REF:.6e} / al_per - {EDGES}) / {LOCK_BETA}\n"
        f"let al_x = ({P_DET + C_OFF + PRESET_ERR} + al_lock) / 8 * al_per - "
        f"(al_tr + {T_REF:.6e} - al_ta)\n"
        "let al_delta = al_x - al_per * floor(al_x / al_per)\n"
        f"let al_td = {td:.6e} + al_delta\n"
        "echo \"align: period $&al_per ref_det $&al_tr edge0 $&al_ta delay $&al_delta "
        "lock $&al_lock\"\n"
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&al_td 200p 200p {ref_width():.6e} "
        f"{T_REF:.6e} ]\n")


def held_levels(band, code):
    """The third tune run's level (0 or 1) of each HELD input of the core."""
    lv = dict(zip([f"band{k}" for k in range(3)] + [f"dac{k}" for k in range(10)],
                  bits(band, 3) + bits(code, 10)))
    lv.update({f"sel{k}": 0 for k in range(8)})
    lv.update({"w0": W_LEVELS[0], "w1": W_LEVELS[1], "bias_fast": BIAS_FAST_LOCK})
    return [lv[n] for n in HELD]


def loop_deck(hdr, net, vdd, t0, t_end, stim, preset, t_check, band, code, supply=None):
    # d_cosim takes the first node of each list as the vector's top bit
    din = (["dref", "drst", "ddiv8", "dearly"] + [f"dppi{k}" for k in range(8)] +
           [f"daddr{k}" for k in range(4)] + [f"dwd{k}" for k in range(16)] + ["dwe"])[::-1]
    dout = [f"d_{n}" for n in DOUT]
    # the held inputs leave the bridge on lines of their own (g_NAME), which the bench's
    # hand-over sources pass to the core from T_HOLD on
    lout = [(f"g_{n}" if n in HELD else f"l_{n}") if n in TO_CORE else n for n in DOUT]
    lines = [deck_head("Tiavo loop bench: the transistor loop with its logic in d_cosim",
                       hdr, net, vdd)]
    if supply:
        # make supply-step: both supplies step by dv at t_s with a 1 ns edge
        t_s, dv = supply
        pwl = f"PWL(0 {vdd} {t_s:.6e} {vdd} {t_s + 1e-9:.6e} {vdd + dv})"
        lines[0] = (lines[0].replace(f"Vdda vdda 0 {vdd}\n", f"Vdda vdda 0 {pwl}\n")
                    .replace(f"Vddd vddd 0 {vdd}\n", f"Vddd vddd 0 {pwl}\n"))
        if pwl not in lines[0]:
            raise BenchError("supply step: no supply sources in the deck's head")
    lines.append(ref_source(vdd, t0))
    t_hold = t0 + T_HOLD * T_REF
    held = held_levels(band, code)
    hand = "\n".join(f"Bh_{n} l_{n} 0 V = time < {t_hold:.6e} ? {lv * vdd} : v(g_{n})"
                      for n, lv in zip(HELD, held))
    lines.append(f"""* ring and bias on from the start, as in the third tune run, through the core's enable
* buffers
Vl_ring_en l_ring_en 0 {vdd}
Vl_bias_en l_bias_en 0 {vdd}
* band, code, fast, sel and width held at the third run's levels until the logic's writes land
{hand}
* logic side: block outputs into the logic
Aadc [l_ref l_div8 l_early {' '.join(f'l_ppi{k}' for k in range(8))}] [dref ddiv8 dearly {' '.join(f'dppi{k}' for k in range(8))}] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* register bus and reset from the SoC side
Astim [dwe {' '.join(f'dwd{k}' for k in range(15, -1, -1))} {' '.join(f'daddr{k}' for k in range(3, -1, -1))} drst] stim
.model stim d_source(input_file="{stim}")
Alogic [{' '.join(din)}] [{' '.join(dout[::-1])}] tiavo_logic
.model tiavo_logic d_cosim(simulation="{COSIM_LIB}" delay=100p)
Adac [{' '.join(dout)}] [{' '.join(lout)}] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15)
""")
    # uic: no DC operating point. When the operating point needs source stepping, XSPICE's
    # d_source outputs stay unknown for the whole run (doc/notes/loop-dsource-op.md). Every
    # node of the core starts where the third tune run ended (REF low, fast low, the ring
    # running), and the supplies at their value: with uic a node without .ic starts at 0 V.
    # a 25 ps ceiling is 67 points a ring period (the kit notes ask at least 50 for frequency);
    # KLU cuts the solve time of the ~900-device core (no .noise runs in this deck)
    ics = [f"v(vdda)={vdd}", f"v(vddd)={vdd}"] + [f"v({n})={v:.6g}" for n, v in preset.items()]
    lines.append(".ic " + "\n+ ".join(" ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)))
    lines.append(".option klu")
    lines.append(f".tran 5p {t_end:.6e} 0 25p uic")
    vecs = ([f"v(xcore.ph{k})" for k in range(8)] +
            ["v(xcore.ref_det)", "v(clk_out)", "i(vdda)", "v(p0)", "v(p1)", "v(p2)", "v(acq)"] +
            [f"v(l_dac{k})" for k in range(10)] + [f"v(l_ppi{k})" for k in range(8)] +
            ["v(l_ppi_en)", "v(l_early)", "v(l_ref)"])
    # The logic must drive the held levels by the hand-over, and the ring and bias enables
    # that the bench holds high all run: its lines are checked just before the hand-over,
    # and the run ends at the stop that follows when one differs.
    lines_chk = [(f"g_{n}", lv) for n, lv in zip(HELD, held)] + [("ring_en", 1), ("bias_en", 1)]
    check = [f"meas tran chk_{n} find v({n}) at={t_check:.6e}" for n, _ in lines_chk]
    cond = " | ".join(f"(chk_{n} {'<' if v else '>'} {vdd/2})" for n, v in lines_chk)
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 "option numdgt=9\n"
                 f"stop when time > {t0 + T_ALIGN * T_REF:.6e}\nrun\n" + "\n".join(check) + "\n"
                 f"if {cond}\n  echo \"logic_check: the logic did not drive the held band "
                 f"{band}, code {code}, fast, sel, width and enables\"\n  quit\nend\n"
                 "echo \"logic_check: the logic drives the held levels\"\n" +
                 align_script(vdd, t0) +
                 "delete all\nresume\n"
                 f"wrdata loop.dat {' '.join(vecs)}\n.endc\n.end\n")
    return "\n".join(lines), vecs


# ----------------------------------------------------------------------------------------
# 3. the model run of the two-run form


def model_script(writes):
    """tiavo_model_run's script for the loop's register writes; returns (lines, the model
    cycle that samples each write). The model holds its reset for M_BIAS cycles, with the
    bias on, as the loop run starts with the bias preset; model cycle c + M_BIAS - 1 is then
    the loop's REF edge c. A write takes a whole cycle of its bus, so writes on consecutive
    edges are spread two cycles apart, and every later write moves with them."""
    lines = [f"{M_BIAS} rst 1", "0 rj 0"]
    now, shift, at = M_BIAS, M_BIAS - 1, []
    for c, addr, data in writes:
        s = max(c + shift, now + 2)
        shift = s - c
        lines.append(f"{s - now - 1} write {addr} {data}")
        at.append(s)
        now = s
    return lines, at


def model_rows(rec):
    """Per-cycle arrays of a model log from its first pulse on: (cycle, phase, err, ptr)."""
    cyc = rec["cycle"].astype(int)
    if np.any(np.diff(cyc) != 1):
        raise BenchError("the model log skips cycles")
    first = np.flatnonzero(rec["pulse"] > 0)
    if first.size == 0:
        raise BenchError("the model run never fired an injection pulse")
    k0 = int(first[0])
    if np.any(rec["pulse"][k0:] <= 0) or np.any(rec["pointer"][k0:] < 0):
        raise BenchError("the model's pulses stop after the first")
    return cyc[k0:], rec["phase"][k0:], rec["offset"][k0:], rec["pointer"][k0:]


# Model parameters that the loop bench does not measure. The step window exercises the
# ring's frequency near its code, its PRC and the feed-forward and tracking steps; these
# figures set where the loop parks and how the DAC steps settle. They are the model bench's
# block-deck figures at tt_025C_1v80 (run l8, schematic; dfdv from ring_model.sp alone at
# tt after its held-run mend, run d1), fixed here at every corner. dfdv has no effect at
# the comparison's fixed supply.
FIXED_PARAMS = {
    "edge_err_ps": 0.462,
    "det_to_centre_w": [-95.22, -96.615, -94.98, -96.855],
    "dfdv_mhz_per_v": 136.1,
    "tau_up_ns": 2.790, "tau_dn_ns": 3.078,
    "kick_up_edges": 0.2045, "kick_dn_edges": -0.1362,
    "kick1_up_edges": 0.0991, "kick1_dn_edges": -0.0898,
    "bias_settle_us": 2.83,
    "bbpd_flip_ps": -2.5, "det_latency_ps": 197.2,
    "ppi_lag_edges": 1.5, "ppi_tcq_ps": 507.3,
    "div8_tco_ps": 432.3,
}
PRC_POINTS = 9              # one a whole edge over +/-4 edges, with beta from two more runs


def loop_model_params(tune, band, prc):
    """The model's parameters for the comparison, from this run's figures: the ring's
    frequency from the tune (every band at code 256 with the fine pair's slope K, the loop's
    band through the third reading, REF running, all with fast high), the step that the fall
    of fast gave in the third reading, and the PRC at the loop's band and code; the rest from
    FIXED_PARAMS."""
    (_, ca, fa), (_, cb, fb) = tune["fine"]
    b3, cc, fc, fc_low = tune["third"]
    if b3 != band:
        raise BenchError("tune: the third reading is not in the loop's band")
    k_mhz = tune.get("k_hz", (fb - fa) / (cb - ca)) / 1e6
    f_tab = {}
    for b, c, f in tune["coarse"]:
        if f > 0:
            f_tab[b] = [(c, f / 1e6), (c + 512, f / 1e6 + 512 * k_mhz)]
    # the loop's band: the pair's slope through the third reading, taken as the loop runs
    f_tab[band] = [(cc - 96, fc / 1e6 - 96 * k_mhz), (cc, fc / 1e6)]
    if 0 not in f_tab:
        raise BenchError("tune: band 0 did not oscillate at code 256")
    p = dict(FIXED_PARAMS)
    p.update(prc)
    p["f_tab"] = f_tab
    p["fast_step_mhz"] = (fc_low - fc) / 1e6
    p["fast_tau_ns"] = None
    return p


SIDE_DECKS = 2          # the comparison's decks at once (--serial-decks: one)


def model_compare(d, hdr, net, vdd, corner, tune, band, code, kff_q4):
    """The settling run of the two-run form: the model from reset through the loop's own
    register writes (band, code and feed-forward gain as the transistor run has them), with
    the plan's full windows (M_SETTLE, M_INT, M_STEP) and no random jitter. Its ring is this
    run's tune with the step of fast's fall; its PRC comes from benches/blocks/ring_inject.sp
    at the loop's band and code, run here, and its code steps take the filtered bias's share
    and the ring's own phase share from benches/blocks/ring_kick.sp about the same code (the
    drawn ring dips far more after a carry than FIXED_PARAMS' schematic kick), its two
    steps as two decks beside
    the PRC deck. Writes model_run.json: its lock verdict and its error against the
    commanded mean phase after the mean step."""
    import model
    md = os.path.join(d, "model")
    os.makedirs(md, exist_ok=True)
    deck = "benches/blocks/ring_inject.sp"
    at_code = {"band_in": str(band), "code_in": str(code)}
    # the PRC deck and the kick deck's two steps side by side, a thread each
    with ThreadPoolExecutor(max_workers=SIDE_DECKS) as decks:
        prc_job = decks.submit(model.run_deck, md, deck, hdr, net,
                               {"prc_pts": str(PRC_POINTS), "edge_map": "0",
                                "beta_codes": "0", **at_code})
        kick_job = decks.submit(model.run_kick, md, hdr, net, at_code, SIDE_DECKS,
                                FIXED_PARAMS["tau_dn_ns"])
        fig, cpu_prc = prc_job.result()
        kick, cpu_kick = kick_job.result()
    prc = model.prc_figures(fig, deck, min_points=PRC_POINTS)
    log(f"PRC at band {band} code {code}: zero {prc['prc_zero_edges']:.3f} edges, "
        f"beta {prc['beta']:.3f}, peak {prc['prc_peak_edges']:.3f} edge ({cpu_prc:.0f} s)")
    log(f"bias share of a code step: vbn dump {kick['dump_kick_n']:.3f}, carry "
        f"{kick['carry_kick_n']:.3f} of K a code, {kick['kick_tau_n_ns']:.0f} ns; vbp dump "
        f"{kick['dump_kick_p']:.3f}, carry {kick['carry_kick_p']:.3f}, "
        f"{kick['kick_tau_p_ns']:.0f} ns; phase {kick['dump_phase_edges']:.4f} and "
        f"{kick['carry_phase_edges']:.4f} edge a code ({cpu_kick:.0f} s, three decks)")
    cpu_prc += cpu_kick
    p = loop_model_params(tune, band, prc)
    p.update(kick)
    params = os.path.join(md, "model_params.txt")
    model.write_params(params, p, vdd, f"written by benches/loop.py, loop bench run at "
                                       f"{corner} ({vdd} V), {model.ring_source(net)}: f_tab and "
                                       f"fast_step_mhz from the tune, prc "
                                       f"from ring_inject.sp in this run, the rest fixed "
                                       f"(FIXED_PARAMS)")
    out = model_passes(md, params, p, band, code, kff_q4)
    out["cpu_s"] += float(cpu_prc)
    with open(os.path.join(d, "model_run.json"), "w") as f:
        json.dump(out, f, indent=1)
    log(f"model run: first pulse at its cycle {out['n_inj']}, mean step at {out['n_step']}, "
        f"locked = {out['locked']}, {out['cpu_s']:.0f} s CPU (PRC deck and model)")
    return out


def model_passes(md, params, p, band, code, kff_q4):
    """The model on the loop's register writes, from the parameter file params (p holds the
    same figures): two runs, the second with the ring moved so that the first pulse meets it
    PRESET_ERR edges early on the PRC zero. Returns the comparison's record."""
    import model
    writes, _, _ = reg_writes(band, code, kff_q4, M_SETTLE, M_INT)
    writes = [(c, a, (P_DET << 3) | model.ppi_offset(p) if a == 5 else v) for c, a, v in writes]
    lines, at = model_script(writes)
    n_step = at[-1]
    lines += [f"{M_STEP + 2} mark 1", "0 end"]
    # The model's ring starts at a random phase. As the transistor run moves REF, the model
    # moves its ring after the arming write so that the first pulse meets it PRESET_ERR edges
    # early on the PRC zero: a first run reads where the pulse met it, a second runs shifted.
    # Unshifted, the pulse once met the ring near the PRC's unstable point and the model took
    # 18 cycles to settle (run r3 at tt)
    arm = 2 + next(i for i, (c, _, _) in enumerate(writes) if c == N_ARM)
    ref_high = [f"+ref_high_ns={REF_DUTY * T_REF * 1e9:.4f}"]
    (rec, _, _), cpu_model = model.run_model(md, params, lines, 1, ref_high)
    e0 = model_rows(rec)[2][0]
    target = p["prc_zero_edges"] + PRESET_ERR
    shift = (target - e0 + 4.0) % 8.0 - 4.0
    lines = lines[:arm + 1] + [f"0 phase {shift:.6f}"] + lines[arm + 1:]
    (rec, marks, asserts), cpu2 = model.run_model(md, params, lines, 1, ref_high)
    cpu_model += cpu2
    if asserts:
        raise BenchError(f"{asserts} model assertions failed (see {md}/model_run.log)")
    cyc, phase, err, ptr = model_rows(rec)
    if abs((err[0] - target + 4.0) % 8.0 - 4.0) > 0.05:
        raise BenchError(f"model run: the first pulse met the ring at {err[0]:.3f} edges, "
                         f"not at {target:.3f} after a shift of {shift:.3f}")
    log(f"model run: ring moved {shift:+.3f} edges, the first pulse meets it at {err[0]:.3f} "
        f"edges (PRC zero {p['prc_zero_edges']:.3f})")
    n_inj = int(cyc[0])
    k_int0, k_step = M_SETTLE, n_step - n_inj      # indices from the first pulse
    if k_step - k_int0 < M_INT or k_step + M_STEP + 1 > len(cyc):
        raise BenchError(f"model run: first pulse at cycle {n_inj}, mean step at {n_step}, "
                         f"{len(cyc)} cycles from the first pulse")
    epc = np.diff(phase)
    # the first pulse has no earlier pointer: its period lies before both windows
    steps = np.nan_to_num(ms.period_steps(ptr), nan=0.0)
    locked, info = ms.lock_verdict(epc, err[:-1], steps[:-1], (k_int0, k_step),
                                   (k_step, k_step + M_STEP))
    e, k1 = ms.mean_phase_error(err, ptr, k_step, MSTEP_CODE / 4096, N_REF_ERR)
    moves = np.cumsum(ms.period_steps(ptr[k_step:])[1:])
    return {"locked": locked, "n_inj": n_inj, "n_step": n_step, "band": band, "code": code,
            "kff_q4": kff_q4, "e": list(map(float, e[:M_STEP])), "k1": k1,
            "moves": list(map(float, moves[:M_STEP])),
            "info": {k: float(v) for k, v in info.items()}, "shift_edges": float(shift),
            "cpu_s": float(cpu_model)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80"))
    ap.add_argument("--bench", choices=["loop", "model"], default="loop",
                    help="model: the block decks and the real-number model only "
                         "(benches/model.py); loop: the transistor loop")
    ap.add_argument("--stop-cycle", type=int, default=0,
                    help="bring-up only: end the loop run after this many reference cycles")
    ap.add_argument("--tag", default="", help="bring-up only: a suffix for the run folder")
    ap.add_argument("--ref-duty", type=float, default=50.0, metavar="PCT",
                    help="hand runs only: REF's duty cycle in percent, for the tune, the "
                         "transistor run and the model run alike")
    ap.add_argument("--remeasure", action="store_true",
                    help="bring-up only: measure the last run's waveforms again, no simulation")
    ap.add_argument("--serial-decks", action="store_true",
                    help="hand runs on a shared machine: the comparison's decks one after "
                         "another beside the transistor run, two ngspice runs at most")
    ap.add_argument("--supply-step", type=float, default=0.0, metavar="VOLTS",
                    help="make supply-step only: no model run and no mean step; both supplies "
                         "step by VOLTS (1 ns edge) where the mean step would begin")
    args = ap.parse_args()
    global SIDE_DECKS
    if args.serial_decks:
        if os.environ.get("SIGNOFF_DIR"):
            raise BenchError("--serial-decks is for hand runs only, never under signoff")
        SIDE_DECKS = 1
    t_start = time.time()
    global REF_DUTY
    if not 20.0 <= args.ref_duty <= 80.0:
        raise BenchError(f"--ref-duty {args.ref_duty}: 20 to 80 % only")
    REF_DUTY = args.ref_duty / 100.0
    if args.remeasure:
        if os.environ.get("SIGNOFF_DIR"):
            raise BenchError("--remeasure is for bring-up only, never under signoff")
        run = json.load(open(os.path.join(rundir(args), "run.json")))
        run["t_start"] = 0          # no run time: the simulation was an earlier run's
        return measure_run(rundir(args), run)
    d, hdr, net, vdd = setup(args)
    if args.bench == "model":
        import model
        temp = float(os.environ.get("SIGNOFF_TEMP", ch_temp(args.corner)))
        # signoff leaves SIGNOFF_SEED empty outside its mismatch samples; the model's own
        # random draws then take seed 1
        model.run(d, hdr, net, args.corner, vdd, temp,
                  int(os.environ.get("SIGNOFF_SEED") or 1))
        print(f"model_run_s = {time.time() - t_start:.0f}")
        return 0
    if not os.path.isfile(COSIM_LIB):
        raise BenchError(f"missing {COSIM_LIB}: build it first (make -C rtl cosim)")

    band, code, k_hz, f_code, readings, snap = choose_code(d, hdr, net, vdd)
    print(f"cal_band = {band}")
    print(f"cal_code = {code}")
    print(f"cal_f_mhz = {f_code/1e6:.3f}")
    print(f"lsb_mhz = {k_hz/1e6:.4f}")
    print(f"fast_step_lsb = {(readings['third'][3] - readings['third'][2]) / k_hz:.2f}")
    kff = 6.25e6 / k_hz                     # codes per edge of mean step
    kff_q4 = int(round(kff * 16))
    if not 0 < kff_q4 < 65536:
        raise BenchError(f"feed-forward gain out of range: {kff}")

    # The model's run on the same register writes (the two-run form's settling run) needs
    # nothing from the transistor run, so it runs beside it, each on a core of its own.
    temp = float(os.environ.get("SIGNOFF_TEMP", ch_temp(args.corner)))
    pool = ThreadPoolExecutor(max_workers=1)
    model_job = None
    if not args.supply_step:
        model_job = pool.submit(model_compare, d, hdr, net, vdd, f"{args.corner} ({temp} C)",
                                readings, band, code, kff_q4)

    # REF's first rise where the third run's next rise would have come
    t0 = REF_LEAD_NS * 1e-9
    preset = read_snapshot(snap)
    log(f"preset: {len(preset)} node voltages from the third tune run's end ({snap})")
    writes, n_inj_plan, n_step = reg_writes(band, code, kff_q4, N_SETTLE, N_INT)
    supply = None
    if args.supply_step:
        # integer mode throughout: the supplies step where the mean step would begin
        writes = writes[:-2]
        supply = (t0 + n_step * T_REF + 0.25 * T_REF, args.supply_step)
    t_check = t0 + (T_HOLD - 0.05) * T_REF
    n_end = args.stop_cycle or (n_step + (N_SUPPLY if args.supply_step else N_STEP) + N_SPARE)
    t_end = t0 + n_end * T_REF
    stim = os.path.join(d, "stimulus.txt")
    stimulus(stim, t0, writes)
    deck, vecs = loop_deck(hdr, net, vdd, t0, t_end, stim, preset, t_check, band, code,
                           supply)
    dt = run_ngspice(d, "loop.sp", deck)
    if model_job:
        model_job.result()
    pool.shutdown()
    with open(os.path.join(d, "loop.log")) as f:
        logtext = f.read()
    if "logic_check: the logic drives the held levels" not in logtext:
        bad = [ln for ln in logtext.splitlines() if ln.startswith("logic_check")]
        raise BenchError("the logic did not drive the held levels by the hand-over at "
                         f"{t_check*1e9:.1f} ns: {bad or 'no check line in loop.log'}")
    print(f"loop_sim_s = {dt:.0f}")
    # reference cycles simulated on transistors, from the first REF edge
    print(f"loop_tr_cycles = {n_end}")
    align = [ln.split() for ln in logtext.splitlines() if ln.startswith("align:")]
    if len(align) != 1 or len(align[0]) != 11:
        raise BenchError(f"no alignment line in loop.log: {align}")
    per, delta, aim = float(align[0][2]), float(align[0][8]), float(align[0][10])
    if not (0.9 / F_TARGET < per < 1.1 / F_TARGET and 0 <= delta < per):
        raise BenchError(f"alignment: ring period {per:.4e} s, REF delay {delta:.4e} s")
    # the ring as the first pulse meets it, against 600 MHz in fine LSBs
    print(f"start_f_mhz = {1e-6 / per:.3f}")
    print(f"start_off_lsb = {(1.0 / per - F_TARGET) / k_hz:.2f}")
    print(f"ref_delay_ps = {delta * 1e12:.1f}")
    print(f"lock_est_edges = {aim:.3f}")

    run = {"vdd": vdd, "vecs": vecs, "n_inj_plan": n_inj_plan, "n_step": n_step, "t0": t0,
           "t_start": t_start, "supply_step": args.supply_step}
    with open(os.path.join(d, "run.json"), "w") as f:
        json.dump(run, f)
    return measure_run(d, run)


def cpu_total():
    """CPU seconds of this bench and every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def info_median(info):
    return info["err_median"]


def codes_at(w, t, vdd, t_ref, k0, n):
    """The DAC code at reference instants k0 .. k0 + n - 1, from the logic's DAC lines."""
    tt = t_ref[k0:k0 + n]
    return sum((np.interp(tt, t, w[f"v(l_dac{k})"]) > vdd / 2).astype(int) << k
               for k in range(10))


def measure_supply(run, epc, err, codes, n_int0, n_int1, n_s0, k0, t_start):
    """make supply-step: the loop in integer mode through a step of both supplies at cycle
    n_s0; epc, err and codes are indexed from cycle k0. Prints the step, the cycles after it
    whose edge count is off 96 by half an edge or more, the slips (the error against the
    pointer wrapping round the ring), the largest move of the phase error from the integer
    window's lock point, the DAC's move, and the lock verdicts of the integer window alone
    and through the cycles after the step."""
    n_s1 = min(n_s0 + N_SUPPLY, k0 + len(epc))
    e = np.asarray(epc[n_s0 - k0:n_s1 - k0])
    x = np.asarray(err[n_s0 - k0:n_s1 - k0 + 1])
    ref = np.asarray(err[n_int0 - k0:n_int1 - k0])
    x0 = ref[0] + float(np.median(ms._wrap8(ref - ref[0])))
    moved = ms._wrap8(x - x0)
    off = [n_s0 + i for i, v in enumerate(e) if abs(v - ms.EDGES_PER_REF) >= 0.5]
    # a slip: the error against the pointer wraps round the ring (a jump over 4 edges)
    slips = int(np.sum(np.abs(np.diff(x)) > ms.EDGES / 2))
    flat = np.zeros(len(epc))
    w_int = (n_int0 - k0, n_int1 - k0)
    locked_int, _ = ms.lock_verdict(epc, err[:len(epc)], flat, w_int, w_int)
    locked, info = ms.lock_verdict(epc, err[:len(epc)], flat, w_int, (n_s0 - k0, n_s1 - k0))
    print(f"supply_step_mv = {run['supply_step'] * 1e3:.0f}")
    print(f"supply_off_cycles = {len(off)}")
    print(f"supply_slips = {slips}")
    print(f"supply_err_move_edges = {float(np.max(np.abs(moved))):.3f}")
    print(f"supply_dac_move = {int(codes[n_s1 - k0 - 1] - codes[n_s0 - k0])}")
    print(f"locked_integer = {locked_int}")
    print(f"locked_through_step = {locked}")
    log("edges a cycle after the step: " + " ".join(f"{v:.2f}" for v in e))
    log("phase error after the step (edges, from the lock point): " +
        " ".join(f"{v:+.3f}" for v in moved))
    if off:
        log(f"cycles off 96 edges by half an edge or more: {off}")
    if t_start:
        print(f"loop_run_s = {time.time() - t_start:.0f}")
        print(f"loop_cpu_s = {cpu_total():.0f}")
    return 0


def measure_run(d, run):
    """Figures of one loop run from its waveforms (loop.dat)."""
    vdd, vecs, n_inj_plan, n_step = run["vdd"], run["vecs"], run["n_inj_plan"], run["n_step"]
    t_start = run["t_start"]
    w = ms.read_wrdata(os.path.join(d, "loop.dat"), vecs)
    t = w["time"]
    ph = [w[f"v(xcore.ph{k})"] for k in range(8)]
    # the ring's edges from 2 ns on, clear of the first steps after the preset (uic)
    events = ms.edge_events(t, ph, t0=2e-9)
    # reference instants: REF edge n's pulse centre is t_ref[n], REF edge n being at
    # t0 + n T_REF. Each crossing is numbered by its time, not by its count: when the
    # detector's copy of the PG shows no crossing for edge 0 (it came up high from a held
    # start), its instant is placed a period before edge 1's (no figure reads it), and
    # counting crossings then put every later edge one index early (run i1: the
    # transistors' mean step seemed to move the pointer one cycle before the model's). The
    # edges must span each instant.
    tc = ms.crossings(t, w["v(xcore.ref_det)"], vdd / 2, "rise")
    t_ref, lead = ms.ref_edges(tc[tc < events[0][-1] - 1e-9], run.get("t0", 0.0), T_REF,
                               T_REF / 4)
    if lead:
        log(f"ref_det: no crossing of its own for the first {lead} REF edge(s); placed a "
            f"period apart before the first crossing")
    # pointer of each pulse: the probe at each pulse centre
    def level(name, tt):
        return (np.interp(tt, t, w[name]) > vdd / 2).astype(int)
    ptr = level("v(p0)", t_ref) + 2 * level("v(p1)", t_ref) + 4 * level("v(p2)", t_ref)
    acq = level("v(acq)", t_ref)
    n_first = next((n for n in range(len(t_ref)) if acq[n]), None)
    if n_first is None:
        raise BenchError("the logic never acquired the pointer")
    # the pointer and sel load on a REF low; the first pulse to fire is the first whose
    # centre sees the acquired flag
    n_inj = n_first
    # the step inside each period: pulse n acts just after t_ref[n] (the detector's clock
    # at the PRC zero comes before the pulse centre), so period n holds 96 + ptr[n] - ptr[n-1]
    steps = ms.period_steps(ptr)
    k0 = max(n_inj - 1, 0)
    # edges per cycle from the cycle before the first pulse on (index n - k0 for cycle n)
    epc_k = ms.edges_per_cycle(events, t_ref[k0:])
    epc = [float("nan")] * k0 + list(epc_k)
    # phase errors from the cycle before the first pulse on
    err = ms.pre_injection_error(events, t_ref[k0:], ptr[k0:], C_OFF, 0.25e-9)
    n_int0 = n_inj + N_SETTLE
    n_int1 = n_int0 + N_INT
    if n_inj != n_inj_plan:
        log(f"first injection at cycle {n_inj}, planned {n_inj_plan}")
    n_st0 = n_step
    n_st1 = min(n_st0 + N_STEP, len(epc))
    # spur, power and duty over the N_INT reference periods from the first pulse on, exactly
    # N_INT REF periods long (REF is a clean source; ref_det's crossings carry its jitter)
    ta = t_ref[n_int0]
    tb = ta + N_INT * T_REF
    if tb > t[-1]:
        raise BenchError(f"the integer window ends at {tb*1e9:.1f} ns, after the run")
    pw = ms.power_mw(t, w["i(vdda)"], vdd, ta, tb)
    sel_t = (t >= ta) & (t <= tb)
    duty = ms.duty_pct(t[sel_t], w["v(clk_out)"][sel_t], vdd / 2)
    print(f"power_mw = {pw:.3f}")
    print(f"duty_pct = {duty:.2f}")
    spur = ms.spur_dbc(t, w["v(clk_out)"], F_TARGET, F_REF, ta, tb)
    print(f"spur_dbc = {spur:.2f}")
    locked, info = ms.lock_verdict(epc_k, err[:len(epc_k)], steps[k0:k0 + len(epc_k)],
                                   (n_int0 - k0, n_int1 - k0), (n_st0 - k0, n_st1 - k0))
    info = {k: (v + k0 if k.endswith("_cycle") else v) for k, v in info.items()}
    with open(os.path.join(d, "phase_errors.csv"), "w", newline="") as f:
        cw = csv.writer(f)
        cw.writerow(["cycle", "t_ref_ns", "pointer", "step", "edges", "pre_injection_error_edges"])
        for n in range(k0, len(epc)):
            cw.writerow([n, f"{t_ref[n]*1e9:.4f}", ptr[n], int(steps[n]), f"{epc[n]:.4f}",
                         f"{err[n - k0]:.4f}"])
    # the first pulse's pre-injection error, and how far that is from the lock point the
    # loop settles to (the integer window's median error)
    print(f"init_err_edges = {err[n_inj - k0]:.3f}")
    off, corr, right = ms.first_correction(err, n_inj - k0, info_median(info))
    print(f"init_offset_edges = {off:.3f}")
    print(f"first_correction_edges = {corr:.3f}")
    print(f"correction_sign_ok = {right}")
    if run.get("supply_step"):
        return measure_supply(run, epc_k, err, codes_at(w, t, vdd, t_ref, k0, len(err)),
                              n_int0, n_int1, n_st0, k0, t_start)
    # the two-run form: the transistor run's windows and the model's full ones
    mpath = os.path.join(d, "model_run.json")
    if not os.path.isfile(mpath):
        raise BenchError("no model_run.json: the model run of the two-run form is missing")
    with open(mpath) as f:
        mod = json.load(f)
    print(f"locked_transistors = {locked}")
    print(f"locked_model = {mod['locked']}")
    print(f"locked = {1 if locked and mod['locked'] else 0}")
    # agreement (C3): e against the commanded mean phase after the mean step, both sides on
    # the same MASH sequence, each from its own lock point
    m_step = MSTEP_CODE / 4096
    e_tr, k1 = ms.mean_phase_error(err, ptr[k0:k0 + len(err)], n_step - k0, m_step, N_REF_ERR)
    moves = list(np.cumsum(ms.period_steps(ptr[n_step:k0 + len(err)])[1:]))
    n_cmp = min(N_STEP, len(e_tr), len(mod["e"]))
    if k1 != mod["k1"] or moves[:n_cmp - 1] != mod["moves"][:n_cmp - 1]:
        # no comparison on different sequences: step_err_pct is left out, so its row fails,
        # and the lock, spur, power and duty figures of this run still stand
        log("model and transistors do not step on the same MASH sequence: first move "
            f"{mod['k1']} and {k1} cycles after the step, moves {mod['moves'][:n_cmp - 1]} "
            f"and {moves[:n_cmp - 1]}; step_err_pct not measured")
        print("same_mash = 0")
    else:
        print("same_mash = 1")
        e_mod = np.array(mod["e"][:n_cmp])
        print(f"step_err_pct = {ms.step_err_pct(e_mod, e_tr[:n_cmp]):.1f}")
        log("e after the mean step, transistors: " + " ".join(f"{x:+.3f}" for x in e_tr[:n_cmp]))
        log("e after the mean step, model:       " + " ".join(f"{x:+.3f}" for x in e_mod))
    # phase kick of each tracking step of the DAC, from the first pulse to the integer
    # window's end (the feed-forward's step at the mean step is the step window's own)
    codes = codes_at(w, t, vdd, t_ref, k0, len(err))
    kicks = ms.dac_kicks(err, codes, (n_inj + 1 - k0, n_int1 - 1 - k0))
    print(f"dac_steps = {len(kicks)}")
    if kicks:
        n_k, dc_k, kick = max(kicks, key=lambda x: abs(x[2]))
        print(f"dac_kick_edges = {abs(kick):.3f}")
        log(f"largest DAC kick {kick:+.3f} edge at a step of {dc_k:+d} codes in cycle {n_k + k0}")
    else:
        log("no DAC step between the first pulse and the integer window's end: "
            "dac_kick_edges not measured")
    for k, v in info.items():
        print(f"# lock detail {k}: {v}")
    if t_start:
        print(f"loop_run_s = {time.time() - t_start:.0f}")
        print(f"loop_cpu_s = {cpu_total():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.MeasureError, subprocess.TimeoutExpired,
            subprocess.CalledProcessError, RuntimeError, ValueError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
