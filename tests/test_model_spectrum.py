# ===========================================================================
# test_model_spectrum.py: tests of the model bench's figures
# ===========================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum as sp  # noqa: E402

FS = 50e6


def ramp(n):
    return 96.0 * np.arange(n, dtype=float)


def triangle_phase(n, depth, period, start, quantise=True):
    k = np.arange(n, dtype=float)
    phase = ramp(n) - depth * np.cumsum(sp.triangle(k, period, start)) + 0.3
    return np.round(phase) if quantise else phase


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------
def test_tone_frequency_and_level():
    f_off = 1.2e6
    phase = ramp(4096) + 8.0 * f_off / FS * np.arange(4096)
    level, freq = sp.peak_in_rbw_db(phase)
    assert abs(freq - f_off) < 2 * FS / 4096
    assert level > -0.1


def test_sideband_level_of_small_phase_modulation():
    # beta = 0.2 rad: carrier J0^2 = 0.9801 (-0.087 dB), each sideband J1^2 = 0.00990 (-20.04 dB)
    n = 8192
    f_m = 2e6
    beta = 0.2
    phase = ramp(n) + 8.0 * beta / (2 * np.pi) * np.sin(2 * np.pi * f_m / FS * np.arange(n))
    freq, share = sp.power_spectrum(phase)
    side = share[np.abs(freq - f_m) < 50e3].sum()
    carrier = share[np.abs(freq) < 50e3].sum()
    assert 10 * math.log10(side) == pytest.approx(-20.04, abs=0.2)
    assert 10 * math.log10(carrier) == pytest.approx(-0.087, abs=0.05)


def test_peak_reduction_of_the_default_triangle():
    # 0.48 edge a cycle is 3 MHz of spread: a flat spectrum puts 100 kHz / 3 MHz (-14.8 dB) in
    # the largest band; the triangle's turns add a little at the ends
    phase = triangle_phase(16000, 0.48, 1600, 0, quantise=False)
    level, freq = sp.peak_in_rbw_db(phase)
    assert -15.5 < level < -12.0
    assert -3.1e6 < freq < 0.1e6
    half = triangle_phase(16000, 0.24, 1600, 0, quantise=False)
    assert sp.peak_in_rbw_db(half)[0] > level + 2.0


# ---------------------------------------------------------------------------
# Triangle fit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("depth,start", [(0.48, 300), (0.24, 1234)])
def test_triangle_depth_and_start(depth, start):
    phase = triangle_phase(16000, depth, 1600, start)
    top, d, s, res = sp.fit_profile(phase, 1600)
    assert d == pytest.approx(depth, rel=0.01)
    assert top == pytest.approx(96.0, abs=0.002)
    assert abs(s - start) <= 2
    assert sp.spread_pct(top, d) == pytest.approx(100 * depth / 96, rel=0.01)
    assert np.abs(res).max() < 1.0


def test_up_spread_is_no_spread_below_600():
    phase = triangle_phase(8000, -0.48, 1600, 0)
    top, d, s, _ = sp.fit_profile(phase, 1600)
    assert d == pytest.approx(0.48, rel=0.01)
    assert abs(s - 800) <= 2
    assert sp.spread_pct(top, d) == pytest.approx(0.0, abs=0.005)


def test_a_ring_fast_by_half_the_depth_halves_the_spread():
    phase = triangle_phase(8000, 0.48, 1600, 0) + 0.24 * np.arange(8000)
    top, d, _, _ = sp.fit_profile(phase, 1600)
    assert sp.spread_pct(top, d) == pytest.approx(0.25, abs=0.005)


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------
def test_jitter_of_a_tone_in_band_and_out_of_band():
    n = 20000
    k = np.arange(n)
    a = 0.1                                           # edges, peak
    in_band = a * np.sin(2 * np.pi * 1e6 / FS * k)
    out_band = 2.0 * np.sin(2 * np.pi * 2.5e3 / FS * k)
    want = a / math.sqrt(2) * sp.T_EDGE_PS             # 14.73 ps
    assert sp.jitter_ps(in_band) == pytest.approx(want, rel=0.03)
    assert sp.jitter_ps(in_band + out_band) == pytest.approx(want, rel=0.10)


def test_jitter_of_white_phase():
    rng = np.random.default_rng(7)
    x = rng.normal(0, 0.05, 40000)
    # nearly the whole band: 10 kHz of 25 MHz is lost
    assert sp.jitter_ps(x) == pytest.approx(0.05 * sp.T_EDGE_PS, rel=0.03)


# ---------------------------------------------------------------------------
# Tracking bandwidth
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("tau_us", [1.0, 0.25])
def test_track_bw_of_a_first_order_answer(tau_us):
    n, k0 = 4000, 400
    t = (np.arange(n) - k0) / FS
    code = 300 + np.where(t >= 0, 20 * (1 - np.exp(-np.clip(t, 0, None) / (tau_us * 1e-6))), 0)
    bw = sp.track_bw_mhz(np.round(code), k0)
    assert bw == pytest.approx(1 / (2 * math.pi * tau_us), rel=0.08)


def test_track_bw_of_a_downward_step():
    n, k0 = 4000, 400
    t = (np.arange(n) - k0) / FS
    code = 300 - np.where(t >= 0, 20 * (1 - np.exp(-np.clip(t, 0, None) / 1e-6)), 0)
    assert sp.track_bw_mhz(code, k0) == pytest.approx(0.159, rel=0.05)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
def test_nan_fails():
    phase = ramp(4096)
    phase[100] = np.nan
    with pytest.raises(sp.ModelFigureError):
        sp.peak_in_rbw_db(phase)
    with pytest.raises(sp.ModelFigureError):
        sp.jitter_ps(phase)


def test_short_records_fail():
    with pytest.raises(sp.ModelFigureError):
        sp.peak_in_rbw_db(ramp(64))
    with pytest.raises(sp.ModelFigureError):
        sp.jitter_ps(np.zeros(9000))
    with pytest.raises(sp.ModelFigureError):
        sp.fit_profile(ramp(1000), 1600)


def test_a_code_that_does_not_move_fails():
    with pytest.raises(sp.ModelFigureError):
        sp.track_bw_mhz(np.full(2000, 300.0), 400)
