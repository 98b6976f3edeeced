# ===========================================================================
# spectrum.py: spread, peak, jitter and tracking figures of the model
# ===========================================================================
"""Figures of the model bench, computed from the ring phase the model records once a
reference cycle (edges, unwrapped, sampled at each REF rising edge).

The output clock runs at 8 edges a ring period, so at 600 MHz one edge is 208.33 ps and an
integer-mode reference cycle holds 96 edges. Every function raises ModelFigureError on a
record it cannot judge (too short, non-finite, wrong shape).
"""
import numpy as np

F_REF = 50e6
EDGES_PER_REF = 96
T_EDGE_PS = 1e12 / (600e6 * 8)


class ModelFigureError(ValueError):
    pass


def _series(name, x, min_len=16):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < min_len:
        raise ModelFigureError(f"{name}: need a 1-D record of at least {min_len} values")
    if not np.all(np.isfinite(x)):
        raise ModelFigureError(f"{name}: non-finite value at {int(np.argmax(~np.isfinite(x)))}")
    return x


# ---------------------------------------------------------------------------
# Spectrum of the output
# ---------------------------------------------------------------------------
def baseband(phase_edges):
    """Output clock around 600 MHz, one complex sample a reference cycle."""
    phase = _series("phase", phase_edges)
    n = np.arange(phase.size)
    return np.exp(2j * np.pi * (phase - EDGES_PER_REF * n) / 8.0)


def power_spectrum(phase_edges, fs=F_REF):
    """(offset frequencies, share of the total power in each bin), Hann window."""
    z = baseband(phase_edges)
    win = np.hanning(z.size)
    spec = np.abs(np.fft.fftshift(np.fft.fft(z * win))) ** 2
    freq = np.fft.fftshift(np.fft.fftfreq(z.size, 1.0 / fs))
    return freq, spec / spec.sum()


def peak_in_rbw_db(phase_edges, rbw=100e3, fs=F_REF):
    """(largest share of the power in any rbw-wide band in dB, centre offset in Hz)."""
    freq, share = power_spectrum(phase_edges, fs)
    df = freq[1] - freq[0]
    width = int(round(rbw / df))
    if width < 3:
        raise ModelFigureError(f"record too short for a {rbw:.0f} Hz band ({df:.0f} Hz bins)")
    band = np.convolve(share, np.ones(width), mode="same")
    k = int(np.argmax(band))
    return 10.0 * np.log10(band[k]), float(freq[k])


# ---------------------------------------------------------------------------
# Triangle profile
# ---------------------------------------------------------------------------
def triangle(n, period, start):
    """0 at start, 1 half a period later, 0 again a period later."""
    u = ((np.asarray(n, float) - start) / period) % 1.0
    return 1.0 - np.abs(1.0 - 2.0 * u)


def fit_profile(phase_edges, period):
    """Fit phase = a + top n - depth * sum(triangle) over the record.

    Returns (top, depth, start, residual): the edges a cycle at the profile's top and its
    depth below that (depth >= 0), the cycle where the profile leaves its top, and the
    residual phase in edges. A profile and its mirror half a period later differ only in
    the linear term, so the fit is turned to the one with depth >= 0. The start is searched
    over one period, first in steps of period/64, then cycle by cycle.
    """
    phase = _series("phase", phase_edges, min_len=2 * period)
    if period < 8:
        raise ModelFigureError("period must be at least 8 cycles")
    n = np.arange(phase.size, dtype=float)

    def solve(start):
        prof = np.cumsum(triangle(n, period, start))
        a = np.column_stack([np.ones_like(n), n, -prof])
        coef, *_ = np.linalg.lstsq(a, phase, rcond=None)
        res = phase - a @ coef
        return float(res @ res), coef, res

    coarse = max(1, period // 64)
    starts = np.arange(0, period, coarse)
    best = min(starts, key=lambda s: solve(s)[0])
    fine = np.arange(best - coarse, best + coarse + 1)
    best = min(fine, key=lambda s: solve(s)[0])
    _, coef, res = solve(best)
    top, depth = float(coef[1]), float(coef[2])
    if depth < 0:
        top, depth, best = top - depth, -depth, best + period // 2
    return top, depth, int(best % period), res


def spread_pct(top, depth):
    """Spread of the profile's bottom below 600 MHz, in percent."""
    return 100.0 * (EDGES_PER_REF - (top - depth)) / EDGES_PER_REF


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------
def jitter_ps(residual_edges, f_lo=10e3, f_hi=25e6, fs=F_REF):
    """Rms of the residual phase between f_lo and f_hi, in ps (Hann-windowed periodogram)."""
    x = _series("residual", residual_edges, min_len=64)
    if not 0 < f_lo < f_hi <= fs / 2:
        raise ModelFigureError("need 0 < f_lo < f_hi <= fs/2")
    if x.size < 2 * fs / f_lo:
        raise ModelFigureError(f"{x.size} cycles do not resolve {f_lo:.0f} Hz "
                               f"(need {2 * fs / f_lo:.0f})")
    x = x - x.mean()
    win = np.hanning(x.size)
    spec = np.abs(np.fft.rfft(x * win)) ** 2 / (np.sum(win ** 2) * x.size)
    freq = np.fft.rfftfreq(x.size, 1.0 / fs)
    spec[1:] *= 2.0
    if x.size % 2 == 0:
        spec[-1] /= 2.0
    keep = (freq >= f_lo) & (freq <= f_hi)
    return float(np.sqrt(spec[keep].sum())) * T_EDGE_PS


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------
def track_bw_mhz(code, step_index, settle=200, fs=F_REF):
    """Bandwidth of drift tracking from the DAC code's answer to a frequency step.

    code: the DAC code once a reference cycle; step_index: the cycle of the step. The answer
    is taken as first order: 1 / (2 pi t63), t63 being the time the code needs to make 63% of
    its final change (mean of the last `settle` cycles against the mean of the `settle`
    cycles before the step).
    """
    code = _series("code", code, min_len=3 * settle)
    if not settle <= step_index <= code.size - 2 * settle:
        raise ModelFigureError("the step must leave settle cycles before and 2 x settle after")
    before = code[step_index - settle:step_index].mean()
    after = code[-settle:].mean()
    change = after - before
    if abs(change) < 2.0:
        raise ModelFigureError(f"the code moved {change:.2f} LSB: too little to time")
    moved = (code[step_index:] - before) / change
    reached = np.flatnonzero(moved >= 0.632)
    if reached.size == 0:
        raise ModelFigureError("the code never made 63% of its change")
    t63 = (reached[0] + 0.5) / fs
    return 1.0 / (2.0 * np.pi * t63) / 1e6
