"""Tests of benches/measure.py: each function on a signal with a known answer.

Known answers are tight enough to catch a factor of 2, a swapped edge or a swapped sign;
where a function picks a worst value it is tested with unequal values in both orders; a
missing or garbled input must raise MeasureError.

tests/cases/wrdata_small.txt is written by ngspice from tests/cases/wrdata_small.sp (its
comments give the known answers); the other wrdata_*.txt cases are copies of its first rows,
each broken in one way (a letter inside a number, a cut last row, a nan, no header line), and
wrdata_pairs.txt holds the same first rows rewritten in the column-pair form that ngspice
writes without wr_singlescale.
"""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
F = 600e6                 # ring frequency
T = 1 / F
F_REF = 50e6
T_REF = 1 / F_REF
rng = np.random.default_rng(12345)


def grid(t_end, mean_dt=2e-12):
    """A non-uniform time grid like ngspice's: steps from 0.5 to 1.5 times mean_dt."""
    n = int(t_end / mean_dt * 1.05) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, n) * mean_dt)))
    return np.append(t[t < t_end - 0.1 * mean_dt], t_end)


def ring(t, f=F, delay=0.0, pos=range(8)):
    """Eight ring phases; the differential ph_k - ph_(k+4) rises through zero at
    delay + (pos[k]/8 + j)/f. pos = 0..7 is a good ring."""
    return [0.9 + 0.9 * np.tanh(3 * np.sin(2 * np.pi * (f * (t - delay) - p / 8))) for p in pos]


def events_uniform(f, delay, n):
    """Ideal edge events: edge j at delay + j/(8 f), label j mod 8."""
    j = np.arange(n)
    return delay + j / (8 * f), j % 8


# ------------------------------------------------------------------ read_wrdata

def test_read_wrdata_ngspice_file():
    d = m.read_wrdata(os.path.join(CASES, "wrdata_small.txt"), ["ph0", "v(ph4)", "i(vdd)"])
    assert set(d) == {"time", "ph0", "v(ph4)", "i(vdd)"}
    assert d["time"].size == 117 and d["time"][-1] == pytest.approx(4e-9)
    assert np.all(d["i(vdd)"] == -1e-3)
    # first rising 50 % point of ph0 at 0.2 ns + 100 ps / 2, then every 1.66667 ns
    tc = m.diff_crossings(d["time"], d["ph0"], d["v(ph4)"], "rise")
    assert tc == pytest.approx([0.25e-9, 1.91667e-9, 3.58334e-9], abs=1e-14)
    assert m.duty_pct(d["time"], d["ph0"], 0.9) == pytest.approx(48.0, abs=1e-3)
    assert m.power_mw(d["time"], d["i(vdd)"], 1.8, 0.5e-9, 3.5e-9) == pytest.approx(1.8, rel=1e-9)


def test_read_wrdata_column_pairs():
    d = m.read_wrdata(os.path.join(CASES, "wrdata_pairs.txt"), ["v(ph0)", "i(vdd)"])
    ref = m.read_wrdata(os.path.join(CASES, "wrdata_small.txt"), ["v(ph0)", "i(vdd)"])
    n = d["time"].size
    assert n == 11
    for k in d:
        assert np.array_equal(d[k], ref[k][:n])


def test_read_wrdata_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        m.read_wrdata(os.path.join(CASES, "absent.txt"), ["ph0"])


def test_read_wrdata_missing_column():
    with pytest.raises(MeasureError, match="no column 'ph1'"):
        m.read_wrdata(os.path.join(CASES, "wrdata_small.txt"), ["ph0", "ph1"])


@pytest.mark.parametrize("case, what", [
    ("wrdata_garbled.txt", "unparsable"),
    ("wrdata_truncated.txt", "unparsable"),
    ("wrdata_nan.txt", "non-finite value in column 'v\\(ph4\\)', data row 8"),
    ("wrdata_noheader.txt", "no header"),
])
def test_read_wrdata_broken(case, what):
    with pytest.raises(MeasureError, match=what):
        m.read_wrdata(os.path.join(CASES, case), ["ph0"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------ crossings

def test_crossings_sine():
    t = grid(10 * T)
    v = np.sin(2 * np.pi * F * t)
    a = np.arcsin(0.3) / (2 * np.pi * F)
    rise = m.crossings(t, v, 0.3, "rise")
    fall = m.crossings(t, v, 0.3, "fall")
    assert rise == pytest.approx(a + T * np.arange(10), abs=5e-15)
    assert fall == pytest.approx(T / 2 - a + T * np.arange(10), abs=5e-15)


def test_crossings_hysteresis():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    v = np.array([-1, 0.1, -0.1, 0.1, -0.1, 1, 1.0])    # wiggles +/-0.1 V about zero
    assert m.crossings(t, v, 0.0, "rise").size == 3
    tc = m.crossings(t, v, 0.0, "rise", hyst=0.2)
    assert tc == pytest.approx([4.0 + 0.1 / 1.1])        # the last zero crossing before +0.2 V


def test_ref_edges_numbered_by_time():
    T, t0, dly = 20e-9, 0.15e-9, 0.53e-9
    full = t0 + np.arange(6) * T + dly
    te, lead = m.ref_edges(full, t0, T, 5e-9)
    assert lead == 0 and np.allclose(te, full, rtol=0, atol=1e-15)
    # a copy high from power-up: its crossing comes before t0 and edge 0 has none; edge 1
    # keeps index 1 and edge 0 is placed a period before it
    te, lead = m.ref_edges(np.concatenate([[0.032e-9], full[1:]]), t0, T, 5e-9)
    assert lead == 1 and te.size == 6
    assert te[1] == full[1] and abs(te[0] - (full[1] - T)) < 1e-15
    # two edges missing at the start
    te, lead = m.ref_edges(full[2:], t0, T, 5e-9)
    assert lead == 2 and abs(te[2] - full[2]) < 1e-18 and abs(te[0] - (full[2] - 2 * T)) < 1e-15


def test_ref_edges_garbled():
    T, t0, dly = 20e-9, 0.15e-9, 0.53e-9
    full = t0 + np.arange(6) * T + dly
    with pytest.raises(MeasureError, match="no crossing for edge 3"):
        m.ref_edges(np.delete(full, 3), t0, T, 5e-9)
    with pytest.raises(MeasureError, match="two crossings for edge 2"):
        m.ref_edges(np.sort(np.append(full, full[2] + 1e-9)), t0, T, 5e-9)
    with pytest.raises(MeasureError, match="after edge 4"):
        m.ref_edges(np.append(full[:4], full[4] + 6e-9), t0, T, 5e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        m.ref_edges(np.append(full, np.nan), t0, T, 5e-9)
    with pytest.raises(MeasureError, match="at least 2"):
        m.ref_edges(full[:1], t0, T, 5e-9)
    with pytest.raises(MeasureError, match="time order"):
        m.ref_edges(full[::-1], t0, T, 5e-9)


def test_crossings_too_few_and_nan():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError, match="0 rise crossings"):
        m.crossings(t, np.zeros_like(t), 0.9)
    v = np.sin(2 * np.pi * F * t)
    v[40] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        m.crossings(t, v, 0.0)


def test_diff_crossings_sign():
    t = grid(5 * T)
    d = 0.1e-9
    vp = 0.9 + 0.5 * np.sin(2 * np.pi * F * (t - d))
    vn = 0.9 - 0.5 * np.sin(2 * np.pi * F * (t - d))
    assert m.diff_crossings(t, vp, vn, "rise") == pytest.approx(d + T * np.arange(5), abs=5e-15)
    # swapping the pair turns the rising crossings into falling ones
    assert m.diff_crossings(t, vn, vp, "rise") == pytest.approx(d + T / 2 + T * np.arange(5), abs=5e-15)


# ------------------------------------------------------------------ ring edges

def test_edge_events_good_ring():
    d = 37e-12
    t = grid(6 * T)
    times, labels = m.edge_events(t, ring(t, delay=d))
    # edge k at d + k T/8; edges 4..7 of the period before start at d + (k-8) T/8 < 0
    want = d + np.arange(times.size) * T / 8
    assert labels[0] == 0 and np.array_equal(labels, np.arange(times.size) % 8)
    assert times == pytest.approx(want, abs=0.05e-12)


def test_edge_events_swapped_edges_raise():
    t = grid(4 * T)
    # edges 2 and 3 swapped in time (with their complements 6 and 7)
    with pytest.raises(MeasureError, match="edge 1 is followed by edge 3, expected 2"):
        m.edge_events(t, ring(t, pos=[0, 1, 3, 2, 4, 5, 7, 6]))
    # ports ph2 and ph3 swapped alone: edges 2 and 3 both read ph2 + ph3 and coincide
    ph = ring(t)
    ph[2], ph[3] = ph[3], ph[2]
    with pytest.raises(MeasureError, match="edge"):
        m.edge_events(t, ph)
    # edge 3 in order but on top of edge 2 (0.05 edge after it)
    with pytest.raises(MeasureError, match="edges 2 and 3 coincide"):
        m.edge_events(t, ring(t, pos=[0, 1, 2, 2.05, 4, 5, 6, 6.05]))


def test_edge_events_too_few():
    t = grid(1.5 * T)
    with pytest.raises(MeasureError, match="ring edges found"):
        m.edge_events(t, ring(t))


def test_ring_phase_and_epc():
    d = 0.05e-9
    ev = events_uniform(F, d, 8 * 12 * 6)
    tq = np.array([1e-9, 7.3e-9, 40e-9])
    assert m.ring_phase(ev, tq) == pytest.approx((tq - d) * 8 * F, abs=1e-9)
    assert np.array_equal(m.ring_phase(ev, ev[0][:16]) % 8, ev[1][:16])
    t_ref = 3e-9 + T_REF * np.arange(5)
    assert m.edges_per_cycle(ev, t_ref) == pytest.approx(96.0, abs=1e-9)
    fast = events_uniform(F * (12 + 1 / 8) / 12, d, 8 * 12 * 6)     # one edge more a cycle
    assert m.edges_per_cycle(fast, t_ref) == pytest.approx(97.0, abs=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        m.ring_phase(ev, [200e-9])


def test_epc_from_waveforms_with_steps():
    # the ring's period changes at each reference instant so that cycle n holds 96 + i[n] edges
    steps = np.array([0, 1, -1, -2, 0])
    t_ref = T_REF * np.arange(steps.size + 1)
    t = grid(t_ref[-1] + 2 * T)
    cyc = np.minimum(np.searchsorted(t_ref, t, side="right") - 1, steps.size - 1)
    phase_at_ref = np.concatenate(([0.0], np.cumsum(96.0 + steps)))
    ph_edges = phase_at_ref[cyc] + (96.0 + steps[cyc]) * (t - t_ref[cyc]) / T_REF
    th = 2 * np.pi * ph_edges / 8 + 0.4      # ring phase in radians, a little ahead of t = 0
    ph = [0.9 + 0.9 * np.tanh(3 * np.sin(th - 2 * np.pi * k / 8)) for k in range(8)]
    ev = m.edge_events(t, ph)
    epc = m.edges_per_cycle(ev, t_ref[1:-1])
    assert epc == pytest.approx(96.0 + steps[1:-1], abs=0.02)


def test_pre_injection_error_sign_and_wrap():
    t_ref = 5e-9 + T_REF * np.arange(4)
    # edge 0 of each reference period comes 0.3 edge before t_ref: ring early, +0.3
    ev = events_uniform(F, 5e-9 - 0.3 * T / 8 - 2 * T, 8 * 12 * 5)
    zero = np.zeros(4)
    assert m.pre_injection_error(ev, t_ref, zero, 0.0, 0.1e-9) == pytest.approx(0.3, abs=1e-9)
    # late by 0.3 edge: -0.3
    late = events_uniform(F, 5e-9 - 7.7 * T / 8 - 2 * T, 8 * 12 * 5)
    assert m.pre_injection_error(late, t_ref, zero, 0.0, 0.1e-9) == pytest.approx(-0.3, abs=1e-9)
    # pointer and offset subtract, and the result wraps into [-4, 4)
    p = np.array([2, 2, 4, 4.0])
    want = np.array([0.3 - 2.5, 0.3 - 2.5, 0.3 - 4.5 + 8, 0.3 - 4.5 + 8])
    assert m.pre_injection_error(ev, t_ref, p, 0.5, 0.1e-9) == pytest.approx(want, abs=1e-9)


def test_pre_injection_error_guard_and_frequency():
    f = F * 1.002                                         # off frequency: the fit's slope matters
    d = 1e-9
    ev = events_uniform(f, d, 8 * 12 * 4)
    t_ref = 5e-9 + T_REF * np.arange(3)
    exact = m._wrap8((t_ref - d) * 8 * f)
    guard = 0.25e-9
    got = m.pre_injection_error(ev, t_ref, np.zeros(3), 0.0, guard)
    assert got == pytest.approx(exact, abs=1e-6)
    # edges inside the guard, disturbed by the injection, do not enter the fit
    times = ev[0].copy()
    inside = np.zeros(times.size, bool)
    for tr in t_ref:
        inside |= (times > tr - guard) & (times < tr + 0.5e-9)
    times[inside] -= 40e-12
    hit = (times, ev[1])
    assert m.pre_injection_error(hit, t_ref, np.zeros(3), 0.0, guard) == pytest.approx(exact, abs=1e-6)
    assert np.all(np.abs(m.pre_injection_error(hit, t_ref, np.zeros(3), 0.0, 0.0) - exact) > 0.05)


def test_pre_injection_error_needs_edges():
    ev = events_uniform(F, 1e-9, 40)                       # edges end at 1 ns + 39 T/8
    with pytest.raises(MeasureError, match="ring edges before"):
        m.pre_injection_error(ev, np.array([1.5e-9]), np.zeros(1), 0.0, 0.1e-9)
    with pytest.raises(MeasureError, match="no ring edge after"):
        m.pre_injection_error(ev, np.array([30e-9]), np.zeros(1), 0.0, 0.1e-9)


def test_period_steps_known_and_wrap():
    got = m.period_steps([3, 3, 2, 1, 1, 0, 7, 0, 4])
    assert np.isnan(got[0])
    assert got[1:] == pytest.approx([0, -1, -1, 0, -1, -1, 1, -4])


def test_period_steps_pair_with_the_pulse_after_the_instant():
    # the ring's phase takes each pointer step as a 0.3 ns ramp starting 0.3 ns after its
    # reference instant (in the loop the pull shows 0 to 0.35 ns after it, typical): period n
    # then holds 96 + period_steps[n]
    ptr = np.array([0, 0, 7, 6, 6, 5, 5, 4, 3, 3, 2])
    s = m.period_steps(ptr)
    t_ref = 4e-9 + T_REF * np.arange(ptr.size)
    t = np.linspace(0, t_ref[-1] + 3e-9, 400001)
    phi = 8 * F * t
    for n in range(1, ptr.size):
        phi += s[n] * np.clip((t - t_ref[n] - 0.3e-9) / 0.3e-9, 0, 1)
    k = np.arange(np.ceil(phi[0]), np.floor(phi[-1]) + 1)
    ev = (np.interp(k, phi, t), k.astype(int) % 8)
    epc = m.edges_per_cycle(ev, t_ref)
    assert epc[1:] == pytest.approx(96 + s[1:-1], abs=0.02)
    # the next instant's step (the pairing one period late) misses by a whole edge
    nxt = np.diff(ptr)[1:]
    assert np.max(np.abs(epc[1:] - (96 + ((nxt + 4) % 8 - 4)))) > 0.9


@pytest.mark.parametrize("ptr", [[1], [0, 8], [0, -1], [0, 1.5], [0, float("nan")], []])
def test_period_steps_bad_input(ptr):
    with pytest.raises(MeasureError):
        m.period_steps(ptr)


# ------------------------------------------------------------------ lock_verdict

def lock_case():
    n = 60
    steps = np.zeros(n)
    steps[30:] = rng.choice([-2, -1, 0, 1], 30)
    epc = 96.0 + steps
    err = np.full(n, 0.2)
    return epc, err, steps, (0, 30), (30, 60)


def test_lock_verdict_clean():
    epc, err, steps, wi, ws = lock_case()
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 1 and w["err_median"] == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.3, 0.45), (0.45, 0.3)])
def test_lock_verdict_worst_integer(first, second):
    epc, err, steps, wi, ws = lock_case()
    epc[5] += first
    epc[20] -= second
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 1
    assert w["int_epc_dev"] == pytest.approx(0.45)
    assert w["int_epc_cycle"] == (5 if first > second else 20)
    epc[12] += 0.55                                       # one bad cycle
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 0 and w["int_epc_cycle"] == 12


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3)])
def test_lock_verdict_worst_error(first, second):
    epc, err, steps, wi, ws = lock_case()
    err[7] += first
    err[25] += second
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 1 and w["err_dev"] == pytest.approx(0.45)
    assert w["err_cycle"] == (7 if abs(first) > abs(second) else 25)
    err[28] -= 0.6                                        # one bad cycle
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 0 and w["err_cycle"] == 28 and w["err_dev"] == pytest.approx(0.6)
    # an error outside the integer window does not count there
    epc, err, steps, wi, ws = lock_case()
    err[40] = -3.0
    assert m.lock_verdict(epc, err, steps, wi, ws)[0] == 1


def test_lock_verdict_error_on_the_wrap():
    epc, err, steps, wi, ws = lock_case()
    err[0:30] = np.where(np.arange(30) % 2, 3.9, -3.95)   # 0.15 edge apart across +/-4
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 1 and w["err_dev"] < 0.1
    # one cycle 3.9 edges off the rest, whose median lies across the wrap from it
    err[0:30] = np.where(np.arange(30) % 3, 3.9, -3.95)
    err[0] = 0.0
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 0 and w["err_cycle"] == 0 and w["err_dev"] == pytest.approx(3.9)


@pytest.mark.parametrize("first, second", [(0.6, -0.9), (-0.9, 0.6)])
def test_lock_verdict_worst_step(first, second):
    epc, err, steps, wi, ws = lock_case()
    epc[33] += first
    epc[50] += second
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 1 and w["step_epc_dev"] == pytest.approx(0.9)
    assert w["step_epc_cycle"] == (33 if abs(first) > abs(second) else 50)
    epc[44] += 1.0                                        # one bad cycle: a slipped edge
    locked, w = m.lock_verdict(epc, err, steps, wi, ws)
    assert locked == 0 and w["step_epc_cycle"] == 44
    # a step the ring did not take (96 edges where 97 were due) fails too
    epc, err, steps, wi, ws = lock_case()
    k = 30 + int(np.flatnonzero(steps[30:] != 0)[0])
    epc[k] = 96.0
    assert m.lock_verdict(epc, err, steps, wi, ws)[0] == 0


def test_lock_verdict_bad_input():
    epc, err, steps, wi, ws = lock_case()
    with pytest.raises(MeasureError, match="window"):
        m.lock_verdict(epc, err, steps, wi, (30, 61))
    err[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        m.lock_verdict(epc, err, steps, wi, ws)


# ------------------------------------------------------------------ duty, power

def clock(t, duty, f=F, tr=50e-12, delay=0.2e-9):
    """Trapezoid clock 0..1.8 V; 50 % points duty * T apart."""
    ph = ((t - delay + tr) * f) % 1.0 / f - tr           # time from the rising 50 % point
    hi = duty / f
    up = np.clip(ph / tr + 0.5, 0, 1)
    down = np.clip((ph - hi) / tr + 0.5, 0, 1)
    return 1.8 * (up - down)


def test_duty():
    t = grid(20 * T)
    v = clock(t, 0.40)
    assert m.duty_pct(t, v, 0.9) == pytest.approx(40.0, abs=0.01)
    assert m.duty_pct(t, 1.8 - v, 0.9) == pytest.approx(60.0, abs=0.01)
    with pytest.raises(MeasureError):
        m.duty_pct(t[t < 0.9 * T], v[t < 0.9 * T], 0.9)


def test_power():
    t = grid(100e-9, 10e-12)
    i = -1e-3 - 0.5e-3 * np.sin(2 * np.pi * F_REF * t)    # 1 mA mean out of the source
    assert m.power_mw(t, i, 1.8, 0.0, 100e-9) == pytest.approx(1.8, rel=1e-4)
    i = np.where(t < 50e-9, -1e-3, -3e-3)
    # window 25..75 ns: half at 1 mA, half at 3 mA (the 10 ps step edge is off by < 1e-6)
    assert m.power_mw(t, i, 1.8, 25e-9, 75e-9) == pytest.approx(3.6, rel=1e-3)
    assert m.power_mw(t, i, np.full(t.size, 0.9), 25e-9, 75e-9) == pytest.approx(1.8, rel=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        m.power_mw(t, i, 1.8, 50e-9, 120e-9)


# ------------------------------------------------------------------ spur

def pm_wave(t, beta, shape="sine"):
    th = 2 * np.pi * F * t + beta * np.sin(2 * np.pi * F_REF * t)
    if shape == "sine":
        return 0.9 + 0.9 * np.cos(th)
    if shape == "clock":
        return 0.9 + 0.9 * np.tanh(8 * np.cos(th))       # a clock with 30 ps edges
    return 0.9 + 0.9 * np.clip(100 * np.cos(th), -1, 1)   # 5 ps edges: harmonics far past fs/2


# the loop bench reads the spur over 10 reference periods; 22 checks a longer window
@pytest.mark.parametrize("periods", [10, 22])
@pytest.mark.parametrize("beta, shape", [(0.1, "sine"), (0.2, "sine"), (0.05, "clock"), (0.02, "clock"),
                                         (0.05, "hard")])
def test_spur_pm(beta, shape, periods):
    t = grid((periods + 3) * T_REF, 2e-12 if shape == "hard" else 5e-12)
    v = pm_wave(t, beta, shape)
    got = m.spur_dbc(t, v, F, F_REF, 1e-9, 1e-9 + periods * T_REF)
    assert got == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


@pytest.mark.parametrize("periods", [10, 21])
@pytest.mark.parametrize("lo, hi", [(0.003, 0.01), (0.01, 0.003)])
def test_spur_picks_larger_side(lo, hi, periods):
    t = grid((periods + 1) * T_REF, 5e-12)
    v = (np.cos(2 * np.pi * F * t) + lo * np.cos(2 * np.pi * (F - F_REF) * t)
         + hi * np.cos(2 * np.pi * (F + F_REF) * t))
    assert m.spur_dbc(t, v, F, F_REF, 0.0, periods * T_REF) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("periods, f_near", [(21, 637.3e6), (21, 563.1e6),
                                             (10, 676.3e6), (10, 523.7e6)])
def test_spur_near_tone_does_not_leak(periods, f_near):
    # a strong tone between bins stays out of the -40 dBc spur: 13 MHz from a spur bin over
    # 21 periods, 26 MHz (past the window's main lobe of 4 bins of 5 MHz) over 10
    t = grid((periods + 1) * T_REF, 5e-12)
    v = (np.cos(2 * np.pi * F * t) + 0.01 * np.cos(2 * np.pi * (F + F_REF) * t)
         + 0.3 * np.cos(2 * np.pi * f_near * t))
    assert m.spur_dbc(t, v, F, F_REF, 0.0, periods * T_REF) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("periods", [10, 22])
def test_spur_carrier_between_bins(periods):
    # carrier 2.3 MHz above f_carrier: found within +/-2 bins, not scalloped
    fc = F + 2.3e6
    t = grid((periods + 1) * T_REF, 5e-12)
    v = np.cos(2 * np.pi * fc * t) + 0.01 * np.cos(2 * np.pi * (fc - F_REF) * t)
    assert m.spur_dbc(t, v, F, F_REF, 0.0, periods * T_REF) == pytest.approx(-40.0, abs=0.1)


def test_spur_window_and_carrier():
    t = grid(25 * T_REF, 5e-12)
    v = pm_wave(t, 0.1)
    with pytest.raises(MeasureError, match="10 needed"):
        m.spur_dbc(t, v, F, F_REF, 0.0, 9.5 * T_REF)
    assert m.spur_dbc(t, v, F, F_REF, 0.0, 10.0 * T_REF) == pytest.approx(-26.0, abs=0.5)
    with pytest.raises(MeasureError, match="outside"):
        m.spur_dbc(t, v, F, F_REF, 0.0, 30 * T_REF)
    off = 0.9 + 0.9 * np.cos(2 * np.pi * 585e6 * t)      # ring 15 MHz off: no carrier at 600
    with pytest.raises(MeasureError, match="no carrier"):
        m.spur_dbc(t, off, F, F_REF, 0.0, 10 * T_REF)
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasureError):
        m.spur_dbc(t, bad, F, F_REF, 0.0, 10 * T_REF)


# ---------------------------------------------------------------------------- first correction

@pytest.mark.parametrize("offset, move, right", [(0.25, -0.12, 1), (-0.25, 0.12, 1),
                                                 (0.25, 0.12, 0), (-0.25, -0.12, 0),
                                                 (0.25, -0.60, 0)])
def test_first_correction_sign(offset, move, right):
    lock = 2.3
    err = np.array([1.0, lock + offset, lock + offset + move, lock])
    off, corr, ok = m.first_correction(err, 1, lock)
    assert off == pytest.approx(offset)
    assert corr == pytest.approx(move)
    assert ok == right


def test_first_correction_across_the_wrap():
    # the lock point at -3.9 edges, the ring 0.25 late through the wrap at 4
    err = np.array([3.85, -3.8])
    off, corr, ok = m.first_correction(err, 0, -3.9)
    assert off == pytest.approx(-0.25)
    assert corr == pytest.approx(0.35)
    assert ok == 1


def test_first_correction_bad_input():
    with pytest.raises(MeasureError):
        m.first_correction(np.array([0.1, np.nan]), 0, 0.0)
    with pytest.raises(MeasureError):
        m.first_correction(np.array([0.1, 0.0]), 1, 0.0)
    with pytest.raises(MeasureError):
        m.first_correction(np.array([0.0, 0.1]), 0, 0.0)


# ---------------------------------------------------------------------------- DAC kicks

def kick_case():
    n = 30
    err = -1.0 + 0.01 * np.arange(n)            # a slow drift the kick is taken against
    codes = np.full(n, 700.0)
    return err, codes


def test_dac_kicks_known():
    err, codes = kick_case()
    codes[11:] += 1                              # a step in period 10
    err[11:] += 0.2                              # and a phase kick of 0.2 edge with it
    kicks = m.dac_kicks(err, codes, (2, 28))
    assert len(kicks) == 1
    n, dc, k = kicks[0]
    assert n == 10 and dc == 1 and k == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_dac_kicks_each_step_and_sign(first, second):
    err, codes = kick_case()
    codes[8:] += 1
    err[8:] += first
    codes[20:] -= 2
    err[20:] += second
    kicks = m.dac_kicks(err, codes, (2, 28))
    assert [(n, dc) for n, dc, _ in kicks] == [(7, 1), (19, -2)]
    assert [k for _, _, k in kicks] == pytest.approx([first, second])
    worst = max(kicks, key=lambda x: abs(x[2]))
    assert worst[2] == pytest.approx(-0.3)


def test_dac_kicks_wrap_and_outside_window():
    err, codes = kick_case()
    err[:] = 3.9
    err[16:] = -3.95                             # 0.15 edge across the wrap
    codes[16:] += 1
    codes[27:] += 1                              # outside the window: not counted
    kicks = m.dac_kicks(err, codes, (2, 25))
    assert len(kicks) == 1 and kicks[0][2] == pytest.approx(0.15)


def test_dac_kicks_bad_input():
    err, codes = kick_case()
    with pytest.raises(MeasureError, match="window"):
        m.dac_kicks(err, codes, (2, 30))
    with pytest.raises(MeasureError, match="values"):
        m.dac_kicks(err[:-1], codes, (2, 20))
    codes[3:] += np.arange(27)                   # a step in every period: no baseline
    with pytest.raises(MeasureError, match="without a DAC step"):
        m.dac_kicks(err, codes, (3, 20))
    err, codes = kick_case()
    err[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        m.dac_kicks(err, codes, (2, 20))


# ---------------------------------------------------------------------------- agreement

def _mash_path(n, m, start):
    """Pointers 0..7 of a first-order path with mean step m a cycle from cycle start on."""
    acc, p, ptr = 0.0, 0, []
    for k in range(n):
        if k >= start:
            acc += m
            p += int(np.floor(acc - p))      # the whole edges owed so far
        ptr.append(p % 8)
    return np.array(ptr, float)


def test_mean_phase_error_follows_the_pointer():
    # a ring locked 0.3 edge early that follows its pointer exactly: the error against the
    # commanded mean is the pointer's path minus m per cycle from its first move
    ptr = _mash_path(20, -0.5, 11)
    err = np.full(20, 0.3)
    e, k1 = m.mean_phase_error(err, ptr, 10, -0.5, 4)
    assert k1 == 1
    moves = np.concatenate(([0.0], np.cumsum(m._wrap8(np.diff(ptr[10:])))))
    want = moves - (-0.5) * np.arange(10)
    assert np.allclose(e, want)
    assert np.all(np.abs(e) <= 1.0)


def test_mean_phase_error_known_lag():
    # the pointer steps -1 every other cycle; a ring that lags 0.2 edge behind every move
    # reads err 0.2 (early against the moved pointer) on the cycles of a move
    ptr = np.array([3, 3, 3, 3, 3, 2, 2, 1, 1, 0, 0], float)
    err = np.array([0.1] * 5 + [0.3, 0.1, 0.3, 0.1, 0.3, 0.1])
    e, k1 = m.mean_phase_error(err, ptr, 4, -0.5, 3)
    assert k1 == 1
    # cycle 5 (k = 1): r = 0.2, moved -1, commanded -0.5: e = 0.2 - 1 + 0.5 = -0.3
    assert e[1] == pytest.approx(-0.3)
    # cycle 6 (k = 2): r = 0, moved -1, commanded -1: e = 0
    assert e[2] == pytest.approx(0.0)
    assert e[0] == pytest.approx(0.0)


def test_mean_phase_error_sign_of_m():
    # the same pointer path read against a mean of the wrong sign is far off
    ptr = _mash_path(30, -0.48, 11)
    err = np.zeros(30)
    good, _ = m.mean_phase_error(err, ptr, 10, -0.48, 4)
    bad, _ = m.mean_phase_error(err, ptr, 10, 0.48, 4)
    assert np.max(np.abs(good)) < 1.0
    assert np.max(np.abs(bad)) > 8.0


def test_mean_phase_error_lock_point_on_the_wrap():
    # a lock point at the wrap (+3.9 / -4.1) must not read as an 8-edge error
    ptr = _mash_path(16, -0.5, 9)
    err = np.array([3.95, -3.95] * 8)
    e, _ = m.mean_phase_error(err, ptr, 8, -0.5, 4)
    assert np.max(np.abs(e)) < 1.2


def test_mean_phase_error_bad_input():
    ptr = _mash_path(12, -0.5, 7)
    err = np.zeros(12)
    with pytest.raises(MeasureError):
        m.mean_phase_error(err[:-1], ptr, 6, -0.5, 3)          # lengths differ
    with pytest.raises(MeasureError):
        m.mean_phase_error(err, ptr, 2, -0.5, 3)               # too few cycles before
    with pytest.raises(MeasureError):
        m.mean_phase_error(err, ptr + 0.5, 6, -0.5, 3)         # not a pointer
    with pytest.raises(MeasureError):
        m.mean_phase_error(np.zeros(12), np.zeros(12), 6, -0.5, 3)   # pointer never moves
    bad = err.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        m.mean_phase_error(bad, ptr, 6, -0.5, 3)
    with pytest.raises(MeasureError):
        m.mean_phase_error(err, ptr, 6, float("nan"), 3)


def test_step_err_pct_known():
    e_tr = np.array([0.0, -0.5, 0.25, -0.25])
    assert m.step_err_pct(e_tr, e_tr) == 0.0
    # model off by 0.1 edge at one cycle: 100 * 0.1 / 0.5
    e_mod = e_tr + np.array([0.0, 0.0, 0.1, 0.0])
    assert m.step_err_pct(e_mod, e_tr) == pytest.approx(20.0)
    # a model at twice the transistors' error: 100 %
    assert m.step_err_pct(2 * e_tr, e_tr) == pytest.approx(100.0)
    # a model of the opposite sign: 200 %
    assert m.step_err_pct(-e_tr, e_tr) == pytest.approx(200.0)


@pytest.mark.parametrize("first,second", [(0.05, 0.15), (0.15, 0.05)])
def test_step_err_pct_worst_either_order(first, second):
    e_tr = np.array([0.5, -0.5, 0.5, -0.5])
    e_mod = e_tr + np.array([first, 0.0, second, 0.0])
    assert m.step_err_pct(e_mod, e_tr) == pytest.approx(30.0)


def test_step_err_pct_bad_input():
    with pytest.raises(MeasureError):
        m.step_err_pct(np.zeros(4), np.zeros(4))               # nothing to compare against
    with pytest.raises(MeasureError):
        m.step_err_pct(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        m.step_err_pct(np.array([1.0, np.nan]), np.ones(2))
