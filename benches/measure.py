"""Figures of the Tiavo loop bench, computed from ngspice `wrdata` output.

The loop deck writes its waveforms with `wrdata` after `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names, then one row per time point, the time
first. This module reads that file and computes the loop's figures from it. Nothing passes
silently: a missing file or column, an unparsable line, a NaN, too few crossings or a window
outside the data raises MeasureError (a ValueError).

Conventions (spice/README.md):
- f_ref = 50 MHz, N = 12, eight ring edges: 96 edges a reference period in integer mode and
  96 + i[n] in reference cycle n when the pointer steps by i[n] (p[n+1] = p[n] + i[n]).
- Edge k is the rising differential crossing of ph_k - ph_(k+4 mod 8); in a good ring the
  edges follow k, k+1, ... mod 8 in time (design review R2).
- Ring phase is counted in edges; it grows with time, so an edge that arrives before its
  instant reads as a positive phase error ("ring early").
- Supply current is ngspice's branch current i(vdd) of the supply's voltage source, which is
  negative while the source delivers power; power_mw returns delivered power as positive.

Only numpy is used. Times are in seconds, frequencies in hertz, voltages in volts.
"""
import os

import numpy as np

EDGES = 8                 # ring edges a ring period (four pseudo-differential stages)
N_DIV = 12                # ring periods a reference period in integer mode
EDGES_PER_REF = EDGES * N_DIV   # 96


class MeasureError(ValueError):
    """A waveform or input from which no honest figure can be computed."""


# ---------------------------------------------------------------------------- input

def _finite(name, a):
    a = np.asarray(a, dtype=float)
    bad = ~np.isfinite(a)
    if bad.any():
        raise MeasureError(f"{name}: non-finite value at index {int(np.argmax(bad))}")
    return a


def _time_value(t, v, vname="v"):
    t = _finite("time", t)
    v = _finite(vname, v)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{vname}: shape {v.shape} does not match time {t.shape}")
    if t.size < 2:
        raise MeasureError(f"{vname}: fewer than two time points")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise MeasureError(f"time decreases after index {i} (t = {t[i]:.6e} s)")
    return t, v


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_vecnames (and wr_singlescale).

    Returns {'time': array, name: array for each of names}. A requested name matches a
    header name exactly (case-insensitive) or, failing that, as a node voltage: 'ph0'
    matches 'v(ph0)'. Without wr_singlescale ngspice writes a time column before every
    vector; that form is accepted when all its time columns are identical.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        first = f.readline()
    header = first.split()
    if not header:
        raise MeasureError(f"{path}: empty file or blank header line")
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    lower = [h.lower() for h in header]
    if lower[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None, dtype=float)
    except ValueError as e:
        raise MeasureError(f"{path}: unparsable data: {e}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} data columns under {len(header)} names")
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = (int(x) for x in np.argwhere(bad)[0])
        raise MeasureError(f"{path}: non-finite value in column {header[col]!r}, data row {row + 1}")

    paired = len(header) % 2 == 0 and all(h == "time" for h in lower[0::2]) and len(header) > 2
    if paired:
        tcols = data[:, 0::2]
        if np.any(tcols != tcols[:, :1]):
            raise MeasureError(f"{path}: vectors on different time points (use wr_singlescale)")
        cols = {lower[j]: j for j in range(1, len(header), 2)}
        if len(cols) != len(header) // 2:
            raise MeasureError(f"{path}: a vector name appears twice in the header")
    else:
        if "time" in lower[1:]:
            raise MeasureError(f"{path}: header has 'time' twice but not in column pairs")
        cols = {lower[j]: j for j in range(1, len(header))}
        if len(cols) != len(header) - 1:
            raise MeasureError(f"{path}: a vector name appears twice in the header")

    out = {"time": data[:, 0].copy()}
    _time_value(out["time"], out["time"], "time")
    for name in names:
        key = name.lower()
        j = cols.get(key, cols.get(f"v({key})"))
        if j is None:
            raise MeasureError(f"{path}: no column {name!r} (header: {' '.join(header)})")
        out[name] = data[:, j].copy()
    return out


# ---------------------------------------------------------------------------- crossings

def _rising_zero_crossings(t, s, hyst):
    """Rising crossings of s through 0; a crossing counts once s has gone from below
    -hyst to above +hyst, and is placed at the last zero crossing before that."""
    mark = np.where(s > hyst, 1, np.where(s < -hyst, -1, 0))
    idx = np.where(mark != 0, np.arange(s.size), 0)
    np.maximum.accumulate(idx, out=idx)
    state = mark[idx]                      # last decided state, 0 before the first
    turn = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1
    raw = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    i = raw[np.searchsorted(raw, turn - 1, side="right") - 1]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


def crossings(t, v, level, edge="rise", hyst=0.0, min_count=1):
    """Linearly interpolated times where v crosses level, rising or falling.

    hyst (V): a crossing counts only after v has passed level -/+ hyst on both sides, so
    wiggles smaller than hyst around the level give no extra crossings.
    Raises when fewer than min_count crossings are found.
    """
    t, v = _time_value(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hyst < 0:
        raise MeasureError("hyst must be >= 0")
    s = v - level if edge == "rise" else level - v
    tc = _rising_zero_crossings(t, s, hyst)
    if tc.size < min_count:
        raise MeasureError(f"{tc.size} {edge} crossings of {level} V, at least {min_count} needed")
    return tc


def diff_crossings(t, vp, vn, edge="rise", hyst=0.0, min_count=1):
    """Crossings of vp - vn through zero: a differential pair's crossing times."""
    vp = _finite("vp", vp)
    vn = _finite("vn", vn)
    if vp.shape != vn.shape:
        raise MeasureError("vp and vn differ in length")
    return crossings(t, vp - vn, 0.0, edge, hyst, min_count)


def ref_edges(tc, t0, period, max_delay):
    """Reference edge n's instant at index n, from the rising crossings tc of a buffered
    copy of REF whose edge n is at t0 + n * period.

    Edge n's crossing is the one in [t0 + n * period, t0 + n * period + max_delay). A
    crossing before t0 is the buffers' power-up, not an edge, and is dropped. Edges before
    the first crossing found (a copy that comes up high at power-up shows no crossing for
    edge 0) are placed one period apart before it; returns (instants, how many were placed
    so). A crossing outside every edge's window, two in one window or an edge missing after
    the first raises MeasureError."""
    tc = _finite("crossings", tc)
    if not (period > 0 and 0 < max_delay < period):
        raise MeasureError("ref_edges: period must be > 0 and max_delay within (0, period)")
    tc = tc[tc >= t0]
    if tc.size < 2:
        raise MeasureError(f"ref_edges: {tc.size} crossings after t0, at least 2 needed")
    if np.any(np.diff(tc) <= 0):
        raise MeasureError("ref_edges: crossings are not in time order")
    n = np.floor((tc - t0) / period).astype(int)
    late = tc - (t0 + n * period) >= max_delay
    if late.any():
        k = int(np.argmax(late))
        raise MeasureError(f"ref_edges: a crossing at {tc[k]:.6e} s is {max_delay:.3e} s or "
                           f"more after edge {n[k]}")
    if np.any(np.diff(n) == 0):
        k = int(np.argmax(np.diff(n) == 0))
        raise MeasureError(f"ref_edges: two crossings for edge {n[k]}")
    if np.any(np.diff(n) != 1):
        k = int(np.argmax(np.diff(n) != 1))
        raise MeasureError(f"ref_edges: no crossing for edge {n[k] + 1}")
    lead = int(n[0])
    return np.concatenate([tc[0] - period * np.arange(lead, 0, -1), tc]), lead


# ---------------------------------------------------------------------------- ring edges

def edge_events(t, ph, hyst=0.1, min_events=16, min_gap=0.1, t0=None, t1=None):
    """The ring's edges in time order: (times, labels).

    Edge k is each rising crossing of ph[k] - ph[(k+4) % 8] (ph: eight arrays, port order).
    Only events within [t0, t1] are kept when those are given. Consecutive labels must go
    k, k+1 mod 8 and no two events may come closer than min_gap times the median spacing;
    otherwise MeasureError names the first break (a miswired edge, R2).
    """
    if len(ph) != EDGES:
        raise MeasureError(f"edge_events needs {EDGES} phases, got {len(ph)}")
    times, labels = [], []
    for k in range(EDGES):
        tc = diff_crossings(t, ph[k], ph[(k + 4) % EDGES], "rise", hyst, min_count=0)
        times.append(tc)
        labels.append(np.full(tc.size, k))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    keep = np.ones(times.size, bool)
    if t0 is not None:
        keep &= times >= t0
    if t1 is not None:
        keep &= times <= t1
    times, labels = times[keep], labels[keep]
    order = np.lexsort((labels, times))
    times, labels = times[order], labels[order]
    if times.size < min_events:
        raise MeasureError(f"{times.size} ring edges found, at least {min_events} needed")
    step = (labels[1:] - labels[:-1]) % EDGES
    bad = np.flatnonzero(step != 1)
    if bad.size:
        j = int(bad[0])
        raise MeasureError(
            f"ring edge order breaks at t = {times[j + 1]:.6e} s: edge {labels[j]} is followed "
            f"by edge {labels[j + 1]}, expected {(labels[j] + 1) % EDGES}")
    gaps = np.diff(times)
    close = np.flatnonzero(gaps < min_gap * np.median(gaps))
    if close.size:
        j = int(close[0])
        raise MeasureError(
            f"ring edges {labels[j]} and {labels[j + 1]} coincide at t = {times[j]:.6e} s "
            f"(gap {gaps[j]:.3e} s, median {np.median(gaps):.3e} s)")
    return times, labels


def _unwrapped(events):
    times, labels = events
    times = _finite("event times", times)
    labels = np.asarray(labels)
    if times.size < 2 or labels.shape != times.shape:
        raise MeasureError("events: need at least two (time, label) pairs")
    return times, labels[0] + np.arange(times.size, dtype=float)


def ring_phase(events, t):
    """Ring phase in edges at times t, linear between events; the phase at an event is its
    edge count from the first event plus the first event's label, so it equals the label
    mod 8. Times outside the events raise (no extrapolation)."""
    times, phase = _unwrapped(events)
    t = _finite("t", t)
    if np.any(t < times[0]) or np.any(t > times[-1]):
        raise MeasureError(f"ring_phase: time outside the edges [{times[0]:.6e}, {times[-1]:.6e}] s")
    return np.interp(t, times, phase)


def edges_per_cycle(events, t_ref):
    """Ring edges between consecutive reference instants (96 in integer mode)."""
    t_ref = _finite("t_ref", t_ref)
    if t_ref.size < 2 or np.any(np.diff(t_ref) <= 0):
        raise MeasureError("t_ref: need at least two increasing instants")
    return np.diff(ring_phase(events, t_ref))


def period_steps(ptr):
    """Pointer step taken inside each reference period [t_ref[n], t_ref[n+1]), in edges.

    The injection pulse of reference edge n acts just after its reference instant t_ref[n]
    (the detector's clock sits at the PRC zero, before the pulse centre), so period n holds
    96 + (ptr[n] - ptr[n-1]) edges, the difference wrapped into [-4, 4). Period 0 has no
    earlier pointer and gets nan. ptr: pointers 0..7, one a reference instant.
    """
    ptr = _finite("ptr", ptr)
    if ptr.size < 2 or np.any(ptr != np.round(ptr)) or np.any((ptr < 0) | (ptr >= EDGES)):
        raise MeasureError("ptr: need at least two pointers, each an integer 0..7")
    return np.concatenate(([np.nan], _wrap8(np.diff(ptr))))


def _wrap8(x):
    return (np.asarray(x, float) + EDGES / 2) % EDGES - EDGES / 2


def pre_injection_error(events, t_ref, p, c_off, guard, n_fit=8):
    """Ring phase error against the pointer before each injection, in edges, in [-4, 4).

    For reference instant t_ref[n]: a straight line (least squares) through the last n_fit
    events at or before t_ref[n] - guard, extrapolated to t_ref[n], minus (p[n] + c_off),
    wrapped. Positive means the ring is early (its edge came before its instant).
    """
    times, phase = _unwrapped(events)
    t_ref = _finite("t_ref", t_ref)
    p = _finite("p", p)
    if p.shape != t_ref.shape:
        raise MeasureError(f"p has {p.size} values for {t_ref.size} reference instants")
    if guard < 0 or n_fit < 2:
        raise MeasureError("guard must be >= 0 and n_fit >= 2")
    last = np.searchsorted(times, t_ref - guard, side="right")   # events [last-n_fit, last)
    err = np.empty(t_ref.size)
    for n, (tr, m) in enumerate(zip(t_ref, last)):
        if m < n_fit:
            raise MeasureError(f"cycle {n}: {m} ring edges before t_ref - guard, {n_fit} needed")
        if m == times.size:
            raise MeasureError(f"cycle {n}: no ring edge after t_ref - guard = {tr - guard:.6e} s;"
                               " the edges end too early to know which come last before it")
        x = times[m - n_fit:m] - tr           # relative times keep the fit well conditioned
        y = phase[m - n_fit:m]
        xm, ym = x.mean(), y.mean()
        slope = np.sum((x - xm) * (y - ym)) / np.sum((x - xm) ** 2)
        err[n] = ym - slope * xm              # the line at x = 0, i.e. at t_ref[n]
    return _wrap8(err - p - c_off)


# ---------------------------------------------------------------------------- lock

def _window(name, w, length):
    a, b = w
    if not (0 <= a < b <= length):
        raise MeasureError(f"{name} window [{a}, {b}) outside cycles [0, {length})")
    return slice(a, b)


def lock_verdict(epc, err, steps, integer_window, step_window, tol_err=0.5, tol_step=1.0):
    """The loop's `locked` figure.

    Windows are (first, stop) cycle indices, half-open. epc[n] and steps[n] belong to the
    reference period from t_ref[n] to t_ref[n+1]; err[n] to t_ref[n]. locked = 1 only when:
    every period of the integer window holds 96 edges (|epc - 96| < 0.5); the pre-injection
    error there stays within tol_err edges of its median (taken on the circle of 8 edges);
    and every period of the step window holds 96 + steps[n] edges within tol_step.
    Returns (locked, worst) where worst gives each worst value and the cycle it occurred in.
    """
    epc = _finite("epc", epc)
    err = _finite("err", err)
    steps = _finite("steps", steps)
    wi = _window("integer", integer_window, min(epc.size, err.size))
    ws = _window("step", step_window, min(epc.size, steps.size))

    d_int = np.abs(epc[wi] - EDGES_PER_REF)
    e = err[wi]
    rel = _wrap8(e - e[0])
    med = float(np.median(rel))
    d_err = np.abs(_wrap8(rel - med))
    d_step = np.abs(epc[ws] - (EDGES_PER_REF + steps[ws]))

    ji, je, js = int(np.argmax(d_int)), int(np.argmax(d_err)), int(np.argmax(d_step))
    worst = {
        "int_epc_dev": float(d_int[ji]), "int_epc_cycle": wi.start + ji,
        "err_median": float(_wrap8(e[0] + med)),
        "err_dev": float(d_err[je]), "err_cycle": wi.start + je,
        "step_epc_dev": float(d_step[js]), "step_epc_cycle": ws.start + js,
    }
    ok = d_int[ji] < 0.5 and d_err[je] <= tol_err and d_step[js] < tol_step
    return (1 if ok else 0), worst


def first_correction(err, k, lock_point):
    """The first pulse's correction, in edges: (offset, correction, right).

    offset is err[k] against lock_point on the circle (+ = ring early), correction the
    move of the error from cycle k to k + 1, and right = 1 when the correction has the
    opposite sign to the offset and is no larger than twice it (a pulse pulls the ring
    towards the lock point and does not throw it past by more than it was off)."""
    err = _finite("err", err)
    if not np.isfinite(lock_point):
        raise MeasureError("lock point must be finite")
    if k < 0 or k + 1 >= err.size:
        raise MeasureError(f"cycle {k} and the next: outside cycles [0, {err.size})")
    offset = float(_wrap8(err[k] - lock_point))
    corr = float(_wrap8(err[k + 1] - err[k]))
    if offset == 0:
        raise MeasureError("the first pulse meets the ring at the lock point: no sign to read")
    right = 1 if corr * offset < 0 and abs(corr) <= 2 * abs(offset) else 0
    return offset, corr, right


def dac_kicks(err, codes, window):
    """Phase kick of each DAC step inside window, in edges.

    err[n] is the pre-injection error at reference instant n and codes[n] the DAC code there.
    A step lies in period n when codes[n + 1] != codes[n]; its kick is the change of error
    over that period, err[n + 1] - err[n] (wrapped), less the mean change over the nearest
    periods before and after it without a step, inside the window. Returns a list of
    (period, code step, kick); a step with no step-free period on either side raises.
    """
    err = _finite("err", err)
    codes = _finite("codes", codes)
    if err.size != codes.size:
        raise MeasureError(f"err has {err.size} values for {codes.size} codes")
    a, b = window
    if not 0 <= a < b <= err.size - 1:
        raise MeasureError(f"kick window [{a}, {b}) outside periods [0, {err.size - 1})")
    diff = _wrap8(np.diff(err))
    step = np.diff(codes) != 0
    out = []
    for n in range(a, b):
        if not step[n]:
            continue
        before = next((k for k in range(n - 1, a - 1, -1) if not step[k]), None)
        after = next((k for k in range(n + 1, b) if not step[k]), None)
        base = [diff[k] for k in (before, after) if k is not None]
        if not base:
            raise MeasureError(f"period {n}: no period without a DAC step beside it")
        out.append((n, int(codes[n + 1] - codes[n]), float(diff[n] - np.mean(base))))
    return out


# ---------------------------------------------------------------------------- agreement

def mean_phase_error(err, ptr, step_at, m, n_ref):
    """Phase error against the commanded mean phase from the mean step on, in edges (C3).

    err[n] is the pre-injection error at reference instant n against the pointer ptr[n] (as
    pre_injection_error gives it, + = ring early), so the ring's phase on the reference grid
    is err[n] plus the pointer, unwrapped. The commanded mean phase moves m edges a cycle,
    counted from the cycle before the pointer's first move after step_at (the MASH's first
    output is that move). Both are taken from the lock point: the median of err over
    the n_ref cycles before step_at, on the circle. Returns (e, k1): e[k] for cycle
    step_at + k up to the last, and k1 the pointer's first move as a cycle after step_at.
    """
    err = _finite("err", err)
    ptr = _finite("ptr", ptr)
    if err.shape != ptr.shape:
        raise MeasureError(f"err has {err.size} values for {ptr.size} pointers")
    if np.any(ptr != np.round(ptr)) or np.any((ptr < 0) | (ptr >= EDGES)):
        raise MeasureError("ptr: each pointer must be an integer 0..7")
    if not np.isfinite(m) or m == 0:
        raise MeasureError(f"mean step {m}: must be finite and not 0")
    if n_ref < 1 or step_at - n_ref < 0 or step_at + 2 > err.size:
        raise MeasureError(f"step at cycle {step_at} with {n_ref} reference cycles: outside "
                           f"cycles [0, {err.size})")
    ref = err[step_at - n_ref:step_at]
    x0 = ref[0] + float(np.median(_wrap8(ref - ref[0])))
    r = _wrap8(err[step_at:] - x0)
    moves = np.concatenate(([0.0], np.cumsum(_wrap8(np.diff(ptr[step_at:])))))
    nz = np.flatnonzero(moves != 0)
    if nz.size == 0:
        raise MeasureError(f"the pointer does not move after the mean step at cycle {step_at}")
    k1 = int(nz[0])
    k = np.arange(r.size)
    mean = m * np.maximum(k - k1 + 1, 0)
    return r + moves - mean, k1


def step_err_pct(e_model, e_tr):
    """100 max|e_model - e_tr| / max|e_tr| over the cycles given (the agreement row)."""
    e_model = _finite("e_model", e_model)
    e_tr = _finite("e_tr", e_tr)
    if e_model.shape != e_tr.shape or e_tr.size < 2:
        raise MeasureError(f"e_model has {e_model.size} cycles for {e_tr.size}; need the same "
                           "number, at least two")
    peak = float(np.max(np.abs(e_tr)))
    if peak == 0:
        raise MeasureError("the transistor run's error is zero over the window")
    return 100.0 * float(np.max(np.abs(e_model - e_tr))) / peak


# ---------------------------------------------------------------------------- clock, power

def duty_pct(t, v, level, hyst=0.0):
    """Mean duty in percent over the whole periods between the first and last rising
    crossing: time above level divided by that span."""
    r = crossings(t, v, level, "rise", hyst, min_count=2)
    f = crossings(t, v, level, "fall", hyst, min_count=1)
    f = f[(f > r[0]) & (f < r[-1])]
    k = np.searchsorted(r, f, side="right") - 1          # the period each fall lies in
    if f.size != r.size - 1 or np.any(k != np.arange(r.size - 1)):
        raise MeasureError("duty_pct: rising and falling crossings do not alternate")
    return 100.0 * np.sum(f - r[:-1]) / (r[-1] - r[0])


def _window_trapz(t, y, t0, t1):
    """Integral of the linear interpolant of y over [t0, t1]."""
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    yw = np.interp(tw, t, y)
    return np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw))


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power delivered by a supply over [t0, t1], in mW.

    i_supply is ngspice's branch current i(vsrc) (negative while the source delivers), vdd
    its voltage (a number or an array on t). Returns -mean(vdd * i) * 1e3.
    """
    t, i = _time_value(t, i_supply, "i_supply")
    v = np.broadcast_to(_finite("vdd", vdd), t.shape)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"power window [{t0:.6e}, {t1:.6e}] s outside the data")
    return -1e3 * _window_trapz(t, v * i, t0, t1) / (t1 - t0)


# ---------------------------------------------------------------------------- spectrum

def _blackman_harris(n):
    x = 2 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def _box_resample(t, v, t0, dt, n):
    """n samples, each the mean of the linear interpolant of v over [t0 + k dt, t0 + (k+1) dt]
    (a box anti-alias filter: harmonics of a sharp clock do not fold onto the carrier)."""
    seg = np.diff(t)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * seg)))
    b = t0 + dt * np.arange(n + 1)
    i = np.clip(np.searchsorted(t, b, side="right") - 1, 0, t.size - 2)
    d = b - t[i]
    slope = (v[i + 1] - v[i]) / np.where(seg[i] > 0, seg[i], 1.0)
    c = cum[i] + v[i] * d + 0.5 * slope * d * d
    return np.diff(c) / dt


SPUR_MIN_PERIODS = 10


def spur_dbc(t, v, f_carrier, f_offset, t0, t1, points_per_period=64):
    """Spur at f_carrier +/- f_offset relative to the carrier, in dBc.

    The window [t0, t1] is cut to a whole number of offset periods (at least 10) from t0, so
    that carrier and spurs fall on bins when f_carrier is a multiple of f_offset; it is
    resampled uniformly (points_per_period >= 20 a carrier period), Blackman-Harris
    windowed and transformed. Carrier = largest bin within 2 bins of f_carrier, and it must
    be the largest within f_carrier +/- f_offset/2; spur = the larger of the largest bins
    within 2 bins of f_carrier - f_offset and f_carrier + f_offset.
    """
    t, v = _time_value(t, v)
    if points_per_period < 20:
        raise MeasureError("points_per_period must be at least 20")
    if not (0 < f_offset < f_carrier):
        raise MeasureError("need 0 < f_offset < f_carrier")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"spur window [{t0:.6e}, {t1:.6e}] s outside the data")
    periods = int(np.floor((t1 - t0) * f_offset * (1 + 1e-9)))
    if periods < SPUR_MIN_PERIODS:
        raise MeasureError(f"spur window holds {(t1 - t0) * f_offset:.2f} reference periods, "
                           f"{SPUR_MIN_PERIODS} needed")
    span = periods / f_offset
    n = int(np.ceil(span * f_carrier * points_per_period))
    x = _box_resample(t, v, t0, span / n, n)
    x = (x - x.mean()) * _blackman_harris(n)
    mag = np.abs(np.fft.rfft(x))
    df = 1.0 / span

    def peak(f, half):
        k = int(round(f / df))
        lo, hi = max(k - half, 1), min(k + half, mag.size - 1)
        if lo > hi:
            raise MeasureError(f"spur_dbc: {f:.6e} Hz is outside the spectrum")
        j = lo + int(np.argmax(mag[lo:hi + 1]))
        return mag[j], j

    carrier, jc = peak(f_carrier, 2)
    _, jw = peak(f_carrier, int(0.5 * f_offset / df))
    if jw != jc or carrier <= 0:
        raise MeasureError(f"spur_dbc: no carrier at {f_carrier:.6e} Hz "
                           f"(largest nearby tone at {jw * df:.6e} Hz)")
    lower, _ = peak(f_carrier - f_offset, 2)
    upper, _ = peak(f_carrier + f_offset, 2)
    spur = max(lower, upper)
    if spur <= 0:
        return float("-inf")
    return 20.0 * np.log10(spur / carrier)
