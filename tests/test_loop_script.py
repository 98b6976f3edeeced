"""Tests of the loop bench's script (benches/loop.py): model script, tune, start in lock."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import loop  # noqa: E402


def test_model_script_known_schedule():
    w = [(4, 0, 1), (5, 1, 2), (6, 5, 3), (14, 0, 4), (15, 3, 5), (16, 0, 6), (47, 2, 7),
         (48, 0, 8)]
    lines, at = loop.model_script(w)
    b = loop.M_BIAS
    assert lines[:2] == [f"{b} rst 1", "0 rj 0"]
    # loop edge c is model cycle c + M_BIAS - 1; consecutive writes spread two cycles apart
    assert at == [b + 3, b + 5, b + 7, b + 15, b + 17, b + 19, b + 50, b + 52]
    assert lines[2:] == ["2 write 0 1", "1 write 1 2", "1 write 5 3", "7 write 0 4",
                         "1 write 3 5", "1 write 0 6", "30 write 2 7", "1 write 0 8"]


def test_model_script_keeps_order_and_gaps():
    w = [(10, 0, 1), (30, 1, 2), (31, 2, 3)]
    _, at = loop.model_script(w)
    assert at[0] == 10 + loop.M_BIAS - 1
    assert at[1] - at[0] == 20          # a wide gap is kept
    assert at[2] - at[1] == 2           # a one-cycle gap becomes two


def _rec(n, first):
    cyc = np.arange(1, n + 1, dtype=float)
    pulse = (cyc >= first).astype(float)
    return {"cycle": cyc, "phase": 96.0 * cyc, "offset": np.zeros(n), "pulse": pulse,
            "pointer": np.where(pulse > 0, 2.0, -1.0)}


def test_model_rows_from_the_first_pulse():
    cyc, phase, err, ptr = loop.model_rows(_rec(10, 4))
    assert cyc[0] == 4 and len(cyc) == 7
    assert np.all(ptr == 2)


def test_model_rows_bad_logs():
    r = _rec(10, 4)
    r["cycle"] = np.delete(r["cycle"], 5)
    r = {k: (v if k == "cycle" else np.delete(v, 5)) for k, v in r.items()}
    with pytest.raises(loop.BenchError):
        loop.model_rows(r)                       # a cycle missing
    r = _rec(10, 4)
    r["pulse"][:] = 0
    with pytest.raises(loop.BenchError):
        loop.model_rows(r)                       # never a pulse
    r = _rec(10, 4)
    r["pulse"][7] = 0
    with pytest.raises(loop.BenchError):
        loop.model_rows(r)                       # pulses stop


# ---------------------------------------------------------------------------------------
# loop_model_params: the model's ring from the tune and the fall of fast

def tune_readings(f0=300e6, low_step=-1.0e6, third=(3, 596, 600.5e6)):
    coarse = [(b, 256, f0 + 70e6 * b) for b in range(8)]
    fine = [(3, 500, 590e6), (3, 596, 600e6)]          # K = 10 MHz / 96 codes
    b, c, f = third
    return {"coarse": coarse, "fine": fine, "third": (b, c, f, f + low_step)}


def prc_figs():
    return {"prc": [(-4.0, -0.8), (0.0, 0.6), (4.0, -0.8)], "prc_zero_edges": 2.5,
            "prc_zero_ps": 520.0, "beta": 0.48, "prc_peak_edges": 0.8}


def test_loop_model_params_known_ring():
    p = loop.loop_model_params(tune_readings(), 3, prc_figs())
    k = 10.0 / 96
    # the loop's band: the pair's slope through the third reading (REF running)
    assert p["f_tab"][3][1] == (596, 600.5)
    assert p["f_tab"][3][0][0] == 500 and abs(p["f_tab"][3][0][1] - 590.5) < 1e-9
    # the other bands take the fine K from code 256
    assert p["f_tab"][5][0] == (256, 650.0)
    assert p["f_tab"][5][1][0] == 768 and abs(p["f_tab"][5][1][1] - (650.0 + 512 * k)) < 1e-9
    # fast's fall read 1 MHz down in the third reading
    assert abs(p["fast_step_mhz"] + 1.0) < 1e-9
    assert p["beta"] == 0.48 and p["fast_tau_ns"] is None


def test_loop_model_params_third_reading_elsewhere():
    p = loop.loop_model_params(tune_readings(third=(3, 640, 605.0e6), low_step=0.5e6), 3,
                               prc_figs())
    assert p["f_tab"][3][1] == (640, 605.0)
    assert abs(p["f_tab"][3][0][1] - (605.0 - 10.0)) < 1e-9
    assert abs(p["fast_step_mhz"] - 0.5) < 1e-9


def test_loop_model_params_without_band0_fails():
    r = tune_readings()
    r["coarse"][0] = (0, 256, 0.0)
    with pytest.raises(loop.BenchError, match="band 0"):
        loop.loop_model_params(r, 3, prc_figs())


def test_loop_model_params_third_reading_in_another_band_fails():
    r = tune_readings(third=(4, 596, 600e6))
    with pytest.raises(loop.BenchError, match="third"):
        loop.loop_model_params(r, 3, prc_figs())


# ---------------------------------------------------------------------------------------
# window_freq: the tune's frequency over a window of rising crossings

def test_window_freq_known_ring():
    x = np.arange(0, 200e-9, 1 / 600e6) + 0.3e-9
    assert abs(loop.window_freq(x, 96, 110, "t") - 600e6) < 1e3
    # a ring that slows halfway: each window reads its own half
    x = np.concatenate([np.arange(0, 100e-9, 1 / 600e6), 100e-9 + np.arange(0, 100e-9, 1 / 300e6)])
    assert abs(loop.window_freq(x, 10, 90, "t") - 600e6) < 1e3
    assert abs(loop.window_freq(x, 110, 190, "t") - 300e6) < 1e3


def test_window_freq_too_few_crossings_fails():
    x = np.arange(0, 200e-9, 1 / 100e6)            # 100 MHz: one crossing in 14 ns
    with pytest.raises(loop.BenchError, match="not oscillating"):
        loop.window_freq(x, 96, 110, "t")
    with pytest.raises(loop.BenchError):
        loop.window_freq(np.array([]), 96, 110, "t")


def test_tune_decks_write_their_own_data(tmp_path):
    # each deck writes its own file, whatever folder it runs in
    hdr, net = str(tmp_path / "h.spice"), str(tmp_path / "n.spice")
    a = loop.tune_deck(hdr, net, 1.8, [(4, 464)], [110], "tune_fine_a.dat")
    b = loop.tune_deck(hdr, net, 1.8, [(4, 560)], [110], "tune_fine_b.dat")
    assert "wrdata tune_fine_a.dat " in a and "tune_fine_b.dat" not in a
    assert "wrdata tune_fine_b.dat " in b and "tune_fine_a.dat" not in b
    assert "wrdata tune.dat" not in a + b


def test_stale_output_is_removed(tmp_path):
    p = tmp_path / "tune_fine_a.dat"
    p.write_text("an earlier run's data")
    loop.stale(str(p))
    assert not p.exists()
    loop.stale(str(p))                  # nothing to remove is no error


# ---------------------------------------------------------------- the start in lock

def test_snap_time_after_a_fall_of_ref():
    # REF rises at 0.15 ns + 20 n and falls 10 ns later; the state is written 5 ns after a fall
    assert loop.snap_time_ns(151.0) == pytest.approx(155.15)
    assert loop.snap_time_ns(155.15) == pytest.approx(155.15)
    assert loop.snap_time_ns(155.2) == pytest.approx(175.15)
    # the loop's first REF rise then falls where the third run's next rise would
    assert (loop.snap_time_ns(151.0) + loop.REF_LEAD_NS - loop.TUNE_T0 * 1e9) % 20 == \
        pytest.approx(0.0, abs=1e-9)


def test_third_run_writes_its_state(tmp_path):
    hdr, net = str(tmp_path / "h.spice"), str(tmp_path / "n.spice")
    deck = loop.tune_deck(hdr, net, 1.8, [(5, 316)], [155.15], "tune_fine_c.dat",
                          start=(loop.TUNE_T0, 1e-9, 111e-9), snap="settled.ic")
    assert "wrnodev settled.ic" in deck
    assert deck.index("wrdata tune_fine_c.dat") < deck.index("wrnodev settled.ic")
    assert ".tran 5p 155.150000n" in deck
    assert "wrnodev" not in loop.tune_deck(hdr, net, 1.8, [(5, 316)], [110], "t.dat")


SNAP = """* Intermediate Transient Solution
* Circuit: Tiavo loop bench: ring tuning with injection off
* Recorded at simulation time: 1.5515e-07
.ic v(vdda) = 1.8
.ic v(l_dac3) = 1.8
.ic v(clk_out) = 0.0123
.ic v(ref_in) = 2.1e-05
""" + "".join(f".ic v(xcore.ph{k}) = {0.2 * k:.4g}\n" for k in range(8)) + \
    ".ic v(xcore.vbn) = 0.61234\n.ic v(xcore.vbp) = 1.0321\n" \
    ".ic v(xcore.xbias.nf1) = 0.5\n"


def test_snapshot_keeps_the_core(tmp_path):
    p = tmp_path / "settled.ic"
    p.write_text(SNAP)
    got = loop.read_snapshot(str(p))
    assert got["xcore.ph3"] == pytest.approx(0.6)
    assert got["xcore.vbn"] == pytest.approx(0.61234)
    assert got["xcore.xbias.nf1"] == pytest.approx(0.5)
    assert got["clk_out"] == pytest.approx(0.0123)
    # sources' nodes are the deck's own
    assert "vdda" not in got and "l_dac3" not in got
    assert len(got) == 13


def test_snapshot_bad_files(tmp_path):
    with pytest.raises(loop.BenchError, match="no settled state"):
        loop.read_snapshot(str(tmp_path / "none.ic"))
    p = tmp_path / "garbled.ic"
    p.write_text(SNAP.replace(".ic v(xcore.vbn) = 0.61234", ".ic v(xcore.vbn) 0.61234"))
    with pytest.raises(loop.BenchError, match="unparsed line"):
        loop.read_snapshot(str(p))
    p.write_text(SNAP.replace("0.61234", "0.6x"))
    with pytest.raises(loop.BenchError, match="unparsed value"):
        loop.read_snapshot(str(p))
    p.write_text(SNAP.replace(".ic v(xcore.ph5) = 1\n", ""))
    with pytest.raises(loop.BenchError, match="ph5"):
        loop.read_snapshot(str(p))


def test_cycle_plan_fits_thirty():
    w, n_inj, n_step = loop.reg_writes(5, 316, 100, loop.N_SETTLE, loop.N_INT)
    assert n_inj == 8                     # edges 0 to 7 come before the first pulse
    assert n_step == n_inj + 10
    assert n_step + loop.N_STEP + loop.N_SPARE == 30
    assert [c for c, _, _ in w][:5] == [3, 4, 5, 6, 7]
    # the band and code write is the held band and code
    assert (4, 1, (5 << 10) | 316) in w
    assert loop.T_HOLD < loop.N_ARM < loop.T_ALIGN < n_inj


@pytest.mark.parametrize("band, code", [(5, 316), (2, 701)])
def test_held_levels(band, code):
    lv = dict(zip(loop.HELD, loop.held_levels(band, code)))
    assert sum(lv[f"band{k}"] << k for k in range(3)) == band
    assert sum(lv[f"dac{k}"] << k for k in range(10)) == code
    assert not any(lv[f"sel{k}"] for k in range(8))
    assert (lv["w0"], lv["w1"]) == loop.W_LEVELS
    assert lv["bias_fast"] == loop.BIAS_FAST_LOCK


def test_loop_deck_hands_over_every_held_line(tmp_path):
    hdr, net = str(tmp_path / "h.spice"), str(tmp_path / "n.spice")
    preset = {"xcore.ph0": 0.1, "xcore.vbn": 0.6}
    deck, _ = loop.loop_deck(hdr, net, 1.8, 5e-9, 605e-9, "stim.txt", preset, 139e-9, 5, 316)
    for n, lv in zip(loop.HELD, loop.held_levels(5, 316)):
        assert f"Bh_{n} l_{n} 0 V = time < 1.400000e-07 ? {lv * 1.8} : v(g_{n})" in deck
        assert f"chk_g_{n} find v(g_{n}) at=1.390000e-07" in deck
    # the enables that the bench holds all run are checked against the logic's too
    assert "find v(ring_en) at=1.390000e-07" in deck
    assert "find v(bias_en) at=1.390000e-07" in deck
    assert "(chk_ring_en < 0.9)" in deck
    assert "v(xcore.ph0)=0.1" in deck and "v(xcore.vbn)=0.6" in deck
    # the lines not held go straight to the core
    assert " l_ppi_en " in deck and "g_ppi_en" not in deck


# ---------------------------------------------------------------------------------------
# choose_code: the fourth fine run where the third misses 600 MHz

def _fake_ring(monkeypatch, f_of, coarse_gain=1.0):
    """tune() and fine_read() on a ring whose f (Hz) is f_of(band, code), the coarse pass
    reading coarse_gain times it (a band step's kick); records the fine runs."""
    runs = []

    def tune(d, hdr, net, vdd, steps, seg, tag, win_ns=None):
        return [(b, c, coarse_gain * f_of(b, c)) for b, c in steps]

    def fine_read(d, hdr, net, vdd, band, code, tag, low):
        runs.append((tag, band, code))
        f = f_of(band, code)
        return (f, f - 0.2e6, f"/tmp/{tag}.ic") if low else (f, None, None)
    monkeypatch.setattr(loop, "tune", tune)
    monkeypatch.setattr(loop, "fine_read", fine_read)
    return runs


def test_choose_code_linear_ring_needs_no_fourth_run(monkeypatch):
    # 0.1 MHz a code, 600 MHz at band 4 code 400
    runs = _fake_ring(monkeypatch, lambda b, c: 600e6 + 0.1e6 * (512 * (b - 4) + c - 400))
    b, c, k, _, rd, snap = loop.choose_code("d", "h", "n", 1.8)
    assert (b, c) == (4, 400) and abs(k - 0.1e6) < 1e-3
    assert [t for t, _, _ in runs] == ["fine_a", "fine_b", "fine_c"]
    assert "third_first" not in rd and snap == "/tmp/fine_c.ic"


def test_choose_code_falling_gain_takes_a_fourth_run(monkeypatch):
    # the gain falls with the current, as the drawn ring's at ss: f = 640 MHz - a (u0 - u)^2
    # in units u of 1/512 band, and the coarse pass reads 3 % low, so the pair sits far
    # below 600 MHz and its slope overshoots; the secant starts the loop within TUNE_TOL_LSB
    def f_of(b, c):
        u = 512 * b + c
        return 640e6 - 40e6 * ((3500 - u) / 1000.0) ** 2
    runs = _fake_ring(monkeypatch, f_of, coarse_gain=0.97)
    b, c, k, _, rd, snap = loop.choose_code("d", "h", "n", 1.8)
    assert [t for t, _, _ in runs] == ["fine_a", "fine_b", "fine_c", "fine_d"]
    assert rd["third_first"][:2] != rd["third"][:2] and rd["third"][:2] == (b, c)
    assert snap == "/tmp/fine_d.ic" and rd["k_hz"] == k
    # the loop starts START_SHIFT_HZ above the fast-low reading (the fake's: 0.2 MHz low)
    start = f_of(b, c) - 0.2e6 + loop.START_SHIFT_HZ
    first = rd["third_first"][3] + loop.START_SHIFT_HZ
    assert abs(start - 600e6) < abs(first - 600e6)
    assert abs(start - 600e6) / k < loop.TUNE_TOL_LSB
    # K is the slope between the third and the fourth readings
    _, c3, f3, _ = rd["third_first"]
    assert abs(k - (f_of(b, c) - f3) / (c - c3)) < 1.0


def test_choose_code_third_reading_below_pair_fails(monkeypatch):
    # a linear ring with a dead spot at the third run's code (band 4 code 400): the third
    # reading falls below the pair's, so the secant has no positive slope
    def f_of(b, c):
        u = 512 * b + c
        return 580e6 if 2440 <= u <= 2456 else 600e6 + 0.1e6 * (u - 2448)
    runs = _fake_ring(monkeypatch, f_of)
    with pytest.raises(loop.BenchError, match="does not rise with code from the pair"):
        loop.choose_code("d", "h", "n", 1.8)
    assert [t for t, _, _ in runs] == ["fine_a", "fine_b", "fine_c"]


_OP_LOG = """Error: 6.90908e+221, 2 out of range for ^
    in line b.xcore.xpg2.xr1.brbody
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
No. of Data Rows : 3953
"""


def test_ngspice_failures_rescued_operating_point():
    assert loop.ngspice_failures(_OP_LOG) == []
    assert loop.ngspice_failures("Note: Simulation executed\n") == []


def test_ngspice_failures_kept():
    # the same overflow without gmin stepping to rescue it voids the run
    no_rescue = _OP_LOG.replace("Note: Dynamic gmin stepping completed\n", "")
    assert loop.ngspice_failures(no_rescue) == ["Error: 6.90908e+221, 2 out of range for ^"]
    # any other error, an abort or a time step too small voids it even after the rescue
    for extra in ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                  "simulation(s) aborted", "Fatal error in model"]:
        assert loop.ngspice_failures(_OP_LOG + extra + "\n") == [extra]
    # an overflow of another operator is not the known one
    other = _OP_LOG.replace("out of range for ^", "out of range for exp")
    assert len(loop.ngspice_failures(other)) == 1
