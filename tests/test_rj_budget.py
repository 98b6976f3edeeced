# ============================================================================================
# test_rj_budget.py   tests of the random-jitter budget's math
# ============================================================================================
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import rj_budget as rb  # noqa: E402
from rj_budget import BudgetError  # noqa: E402

CASES = os.path.join(HERE, "cases")
T = 1 / 600e6
Q = 4e-15


# ============================================================================================
# Synthetic kicked ring
# ============================================================================================
def isf_true(phase, amp=3e12, mean=-1e12, lag=0.1):
    return mean + amp * np.cos(2 * np.pi * (phase - lag))


def kicked_crossings(drift=0.0, kicks=24, spacing=2, cover=1.2):
    """Rising crossings of a ring kicked with charge Q, and the kick times."""
    kick_times = 8e-9 + 3 * T + (spacing + cover / kicks) * T * np.arange(kicks)
    n = np.arange(int((kick_times[-1] + 5 * T - 1e-9) / T))
    base = 1e-9 + n * T + drift * (n / len(n)) ** 2
    shift = np.zeros_like(base)
    total = 0.0
    for tk in kick_times:
        phase = ((tk - 1e-9 - total) / T) % 1.0       # the ring's own phase, kicks included
        dt = -isf_true(phase) * Q * T / (2 * np.pi)
        shift[base + shift > tk] += dt
        total += dt
    return base + shift, kick_times


@pytest.mark.parametrize("drift", [0.0, 5e-12])
def test_isf_from_kicks_recovers_a_known_isf(drift):
    crossings, kicks = kicked_crossings(drift)
    phase, gamma, period = rb.isf_from_kicks(crossings, kicks, Q, mean=-1e12)
    assert period == pytest.approx(T, rel=1e-4)
    np.testing.assert_allclose(gamma, isf_true(phase), rtol=0, atol=0.06e12)
    dc, rms = rb.isf_stats(phase, gamma)
    assert dc == pytest.approx(-1e12, rel=0.02)
    assert rms == pytest.approx(math.sqrt(1e24 + 9e24 / 2), rel=0.02)


def test_isf_sign_is_advance_per_charge():
    crossings, kicks = kicked_crossings()
    phase, gamma, _ = rb.isf_from_kicks(crossings, kicks, Q, mean=-1e12)
    peak = phase[np.argmax(gamma)]
    assert abs((peak - 0.1 + 0.5) % 1.0 - 0.5) < 0.06


def test_isf_charge_scales_the_answer():
    crossings, kicks = kicked_crossings()
    _, gamma1, _ = rb.isf_from_kicks(crossings, kicks, Q, mean=-1e12)
    _, gamma2, _ = rb.isf_from_kicks(crossings, kicks, 2 * Q, mean=-0.5e12)
    np.testing.assert_allclose(gamma2, gamma1 / 2, rtol=1e-6, atol=1e6)


@pytest.mark.parametrize("case", ["few", "nan", "order", "charge", "late"])
def test_isf_from_kicks_refuses_garbled_input(case):
    crossings, kicks = kicked_crossings()
    if case == "few":
        crossings = crossings[:20]
    elif case == "nan":
        crossings[30] = np.nan
    elif case == "order":
        crossings[[30, 31]] = crossings[[31, 30]]
    elif case == "charge":
        with pytest.raises(BudgetError):
            rb.isf_from_kicks(crossings, kicks, 0.0, mean=0.0)
        return
    elif case == "late":
        kicks = kicks + 40 * T
    with pytest.raises(BudgetError):
        rb.isf_from_kicks(crossings, kicks, Q, mean=-1e12)


def test_periodic_resample_wraps_and_refuses_repeats():
    phase = np.array([0.9, 0.1, 0.5])
    value = np.array([1.0, 3.0, 5.0])
    assert rb.periodic_resample(phase, value, [0.0])[0] == pytest.approx(2.0)
    with pytest.raises(BudgetError):
        rb.periodic_resample([0.1, 0.1, 0.5], value, [0.0])


# ============================================================================================
# Phase noise from ISF and sources
# ============================================================================================
M = 64
GRID = np.arange(M) / M


def test_white_source_gives_hajimiri_closed_form():
    gamma = 2e12 * np.cos(2 * np.pi * GRID) + 0.5e12
    s_white = 4e-24
    f = np.array([1e5, 1e6])
    s_phi = rb.ring_phase_psd(f, gamma, np.full((1, M), s_white), np.zeros((1, M)), [1.0])
    rms2 = 0.25e24 + 4e24 / 2
    expected_l = rms2 * s_white / (2 * (2 * np.pi * f) ** 2)
    np.testing.assert_allclose(rb.dbc(s_phi), 10 * np.log10(expected_l), atol=0.01)


def test_flicker_enters_through_the_isf_mean():
    gamma = 2e12 * np.cos(2 * np.pi * GRID) + 0.5e12
    s_ref = 1e-22
    f = np.array([1e4, 1e6])
    s_phi = rb.ring_phase_psd(f, gamma, np.zeros((1, M)), np.full((1, M), s_ref), [1.0])
    expected = (0.5e12) ** 2 * s_ref * (1e6 / f) / (2 * np.pi * f) ** 2
    np.testing.assert_allclose(s_phi, expected, rtol=1e-9)


def test_cyclostationary_source_weights_the_isf():
    gamma = 2e12 * np.cos(2 * np.pi * GRID)
    on = (GRID < 0.25) | (GRID >= 0.75)          # noisy where gamma > 0 only
    s_phi = rb.ring_phase_psd([1e6], gamma, np.zeros((1, M)), [np.where(on, 1e-22, 0.0)],
                              [1.0])
    mean = np.mean(np.where(on, gamma, 0.0)) * 1e-11
    assert s_phi[0] == pytest.approx(mean ** 2 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert mean > 0.6e12 * 1e-11


def test_flicker_corner_closed_form():
    gamma = 2e12 * np.cos(2 * np.pi * GRID) + 0.5e12
    white, flicker = np.full((1, M), 4e-24), np.full((1, M), 1e-22)
    # corner where dc^2 * Sf(1 MHz) * (1 MHz / f) = rms^2 * Sw
    expected = 1e6 * (0.25e24 * 1e-22) / ((0.25e24 + 2e24) * 4e-24)
    assert rb.flicker_corner(gamma, white, flicker, [1.0]) == pytest.approx(expected, rel=0.03)


def test_rail_isf_removes_the_mean_it_matches():
    gamma = 2e12 * np.cos(2 * np.pi * GRID) + 0.5e12
    s_phi = rb.ring_phase_psd([1e4], gamma, np.zeros((1, M)), np.full((1, M), 1e-22), [1.0],
                              rail_isf=[0.5e12])
    assert s_phi[0] == pytest.approx(0.0, abs=1e-30)
    white = rb.ring_phase_psd([1e6], gamma, np.full((1, M), 4e-24), np.zeros((1, M)), [1.0],
                              rail_isf=[-0.5e12])
    assert white[0] == pytest.approx((1e24 + 2e24) * 4e-24 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_rail_isfs_signs():
    bottom, top = rb.rail_isfs(3e9, -1e9, 10e-3, 5e-3)
    assert bottom == pytest.approx(-2 * np.pi * 3e11) and top == pytest.approx(2 * np.pi * 2e11)
    with pytest.raises(BudgetError):
        rb.rail_isfs(3e9, -1e9, 0.0, 5e-3)


def test_phase_psd_refuses_bad_sources():
    gamma = np.ones(M)
    with pytest.raises(BudgetError):
        rb.ring_phase_psd([1e6], gamma, -np.ones((1, M)), np.zeros((1, M)), [1.0])
    with pytest.raises(BudgetError):
        rb.ring_phase_psd([1e6], gamma, np.ones((1, M - 1)), np.zeros((1, M - 1)), [1.0])
    with pytest.raises(BudgetError):
        rb.ring_phase_psd([0.0], gamma, np.ones((1, M)), np.zeros((1, M)), [1.0])


def test_fm_noise_to_phase():
    assert rb.fm_phase_psd(np.array([1e6]), 1e9, np.array([1e-16]))[0] == \
        pytest.approx(1e18 * 1e-16 / 1e12)


# ============================================================================================
# Injection-lock shaping
# ============================================================================================
def test_injection_filter_limits():
    i0 = rb.injection_filter(np.array([1.0]), 0.4)[0]
    assert abs(i0) == pytest.approx(1.0, abs=1e-6)
    half = rb.injection_filter(np.array([25e6]), 1.0)[0]
    assert abs(half) == pytest.approx(2 / np.pi, rel=1e-9)
    ring, ref, bias = rb.locked_psds(np.array([1e3]), 0.4, np.array([1.0]), np.array([1.0]),
                                     np.array([1.0]))
    assert ref[0] == pytest.approx(144, rel=1e-3)
    assert ring[0] < 1e-5 and bias[0] < 1e-5


def test_injection_bandwidth_grows_with_beta():
    low, high = rb.injection_bandwidth(0.4), rb.injection_bandwidth(0.8)
    assert 1e6 < low < high < 25e6
    # first-order estimate of the loop: f_ref * beta / (2 pi (1 - beta / 2)), within 30%
    for beta, bw in ((0.4, low), (0.8, high)):
        assert bw == pytest.approx(50e6 * beta / (2 * np.pi * (1 - beta / 2)), rel=0.3)


@pytest.mark.parametrize("beta", [0.0, -0.2, 1.5])
def test_injection_filter_refuses_bad_beta(beta):
    with pytest.raises(BudgetError):
        rb.injection_filter(np.array([1e6]), beta)


# ============================================================================================
# Reference path
# ============================================================================================
def test_edge_jitter_psd_integrates_back_to_sigma():
    sigma = 200e-15
    s = rb.edge_jitter_psd(sigma)
    phase_var = s * 25e6
    assert math.sqrt(phase_var) == pytest.approx(2 * np.pi * 50e6 * sigma, rel=1e-9)


def test_stage_jitter_known_value():
    assert rb.stage_jitter(4e-24, 100e-12, 100e-6) == pytest.approx(
        math.sqrt(2e-34) / 1e-4, rel=1e-9)
    with pytest.raises(BudgetError):
        rb.stage_jitter(4e-24, 100e-12, 0.0)


def test_xo_assumption_values():
    s = rb.xo_phase_psd(np.array([1e4, 1e7]))
    assert rb.dbc(s)[1] == pytest.approx(-150, abs=0.01)
    assert rb.dbc(s)[0] == pytest.approx(10 * np.log10(1e-13 + 1e-15), abs=0.01)


# ============================================================================================
# Integration
# ============================================================================================
def test_white_psd_integrates_to_closed_form():
    f = rb.offset_grid()
    s0 = 1e-12
    expected = math.sqrt(s0 * (25e6 - 10e3)) / (2 * np.pi * 600e6)
    assert rb.integrated_jitter(f, np.full_like(f, s0)) == pytest.approx(expected, rel=1e-3)


def test_one_over_f2_psd_integrates_to_closed_form():
    f = rb.offset_grid()
    a = 1e-2
    expected = math.sqrt(a * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 600e6)
    assert rb.integrated_jitter(f, a / f ** 2) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("case", ["short", "negative", "nan", "order", "shape"])
def test_integration_refuses_garbled_input(case):
    f = rb.offset_grid()
    s = np.full_like(f, 1e-12)
    if case == "short":
        f, s = f[5:], s[5:]
    elif case == "negative":
        s[3] = -1e-12
    elif case == "nan":
        s[3] = np.nan
    elif case == "order":
        f = f[::-1].copy()
    elif case == "shape":
        s = s[:-1]
    with pytest.raises(BudgetError):
        rb.integrated_jitter(f, s)


# ============================================================================================
# Netlist and noise files
# ============================================================================================
RING = """* a ring
.subckt tiavo_ring vdd vss en vbn vbp b0 b1 b2 d0 d1
+ injn0 injp0 ph0 ph4
M1 ph0 ph4 vss vss n
.ends tiavo_ring
"""


def test_ring_ports_and_instance():
    ports = rb.subckt_ports(RING, "tiavo_ring")
    assert ports == ["vdd", "vss", "en", "vbn", "vbp", "b0", "b1", "b2", "d0", "d1",
                     "injn0", "injp0", "ph0", "ph4"]
    text = rb.ring_instance(ports, 5, 2)
    assert "Xring vdd_r 0 en vbn vbp b0 b1 b2 d0 d1 0 vdd_r ph0 ph4 tiavo_ring" in text
    assert "Vb0_i b0_i 0 {vdd}" in text and "Vb1_i b1_i 0 0" in text
    assert "Vd1_i d1_i 0 {vdd}" in text and "Vd0_i d0_i 0 0" in text
    with pytest.raises(BudgetError):
        rb.ring_instance(ports, 8, 0)
    with pytest.raises(BudgetError):
        rb.ring_instance(ports + ["trim"], 0, 0)


def test_expose_subckt_adds_ports():
    text = rb.expose_subckt(RING, "tiavo_ring", "tiavo_ring_rj", ["vtop", "vbot"])
    first = text.splitlines()[0]
    assert first.startswith(".subckt tiavo_ring_rj vdd vss") and first.endswith("ph4 vtop vbot")
    assert text.strip().endswith(".ends tiavo_ring_rj")
    with pytest.raises(BudgetError):
        rb.expose_subckt(RING, "nokit_ring", "x", [])


def test_noise_raw_parts_add_up():
    raw = rb.read_ascii_raw(os.path.join(CASES, "rj_noise_small.raw"))
    assert list(raw["frequency"]) == [1e5, 1e6]
    dev = rb.device_noise(raw)
    assert list(dev) == ["m.xm1.msky130_fd_pr__nfet_01v8"]
    white, flicker = dev["m.xm1.msky130_fd_pr__nfet_01v8"]
    total = raw["onoise.m.xm1.msky130_fd_pr__nfet_01v8"] ** 2
    np.testing.assert_allclose(white + flicker, total, rtol=1e-4)
    assert flicker[0] > 5 * flicker[1] > 0


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                                  "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\nValues:\n"
                                  "0\t1e5\n\t1e-9\n1\t1e6\n"])
def test_noise_raw_refuses_garbled_files(tmp_path, text):
    p = tmp_path / "bad.raw"
    p.write_text(text)
    with pytest.raises(BudgetError):
        rb.read_ascii_raw(str(p))
    with pytest.raises(BudgetError):
        rb.read_ascii_raw(str(tmp_path / "missing.raw"))


BIAS = """.subckt tiavo_bias vdd vss en fast vbn vbp
XRB s2 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
XRFN vbnc vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=42  $ filter
XCFN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends tiavo_bias
.subckt other a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1
.ends other
"""


def test_silent_resistors_found_and_given_their_noise():
    silent = rb.silent_resistors(BIAS, "tiavo_bias")
    assert silent == [("xrfn", "vbnc", "vbn", "0.35", "42")]
    lines, ctl = rb.thermal_stand_ins(silent, ["vbnc"])
    assert "Fsn0 vbnc_b vbn Vsn0 1" in lines
    assert "Xrt0 rt0 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=42" in lines
    assert "alter raux0 = $&raux" in ctl
    assert rb.silent_resistors(BIAS, "nokit_bias") == []


def test_command_line_refuses_bad_arguments(tmp_path):
    with pytest.raises(BudgetError):
        rb.main(["--dir", str(tmp_path), "--band", "2", "--beta", "0.4"])
    with pytest.raises(BudgetError):
        rb.main(["--dir", str(tmp_path), "--header", str(tmp_path / "nokit.spice"),
                 "--netlist", str(tmp_path / "none.spice"), "--band", "2", "--code", "600",
                 "--beta", "0.4"])


# ---------------------------------------------------------------------------
# Current legs of an extracted ring, found by their wiring
# ---------------------------------------------------------------------------
EXTRACTED = """* extracted
.subckt tiavo_ring vdd vss en vbn vbp d3 d3_b ph0 ph3
X0 vbot d3 a_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X1 a_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X2 vdd d3_b a_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X3 a_2 vbn a_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X4 a_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X5 vbot d3 a_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X6 vpi vdd a_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X7 a_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X8 ph0 ph3 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X9 vtop vbot sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends
"""


def test_extracted_legs_are_the_switches_and_mirrors_on_a_rail():
    assert rb.extracted_legs(EXTRACTED) == {"x0", "x1", "x3", "x4", "x5"}


def test_extracted_legs_of_a_netlist_without_the_ring_are_none():
    assert rb.extracted_legs(EXTRACTED.replace("tiavo_ring", "other")) == set()
