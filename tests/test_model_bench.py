# ===========================================================================
# test_model_bench.py: tests of the model bench's readers and parameters
# ===========================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model as mb  # noqa: E402

GOOD_LOG = """c 1 12.000 10.5 2.6 1 0 300 3 0 0 0
mark 1 7
c 2 32.000 106.4 2.6 1 0 301 3 1 0 0
read 2 15 132
locked 2 1
assert_failures 0
end 2
"""


def write(tmp_path, text, name="log.txt"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


# ---------------------------------------------------------------------------
# Model log
# ---------------------------------------------------------------------------
def test_log_columns_and_marks(tmp_path):
    rec, marks, asserts = mb.read_log(write(tmp_path, GOOD_LOG))
    assert list(rec["cycle"]) == [1, 2]
    assert rec["phase"][1] == pytest.approx(106.4)
    assert rec["dac"][1] == 301 and rec["locked"][1] == 1
    assert marks == {7: 1}
    assert asserts == 0


@pytest.mark.parametrize("bad", [
    GOOD_LOG.replace("c 2 32.000", "c 2 3x.000"),
    GOOD_LOG.replace("mark 1 7", "garbage here"),
    GOOD_LOG.replace("end 2\n", ""),
    GOOD_LOG.replace("assert_failures 0\n", ""),
    "",
])
def test_garbled_or_unfinished_logs_fail(tmp_path, bad):
    with pytest.raises((mb.BenchError, ValueError)):
        mb.read_log(write(tmp_path, bad))


# ---------------------------------------------------------------------------
# Deck figures
# ---------------------------------------------------------------------------
def test_figure_lines():
    assert mb.FIGURE.match("det_align_ps = -12.5").groups() == ("det_align_ps", "-12.5")
    assert mb.FIGURE.match("f_b3_c256_mhz = 5.78406e+02").group(2) == "5.78406e+02"
    assert mb.FIGURE.match("tin                 =  4.214761e-08") is None
    assert mb.FIGURE.match("rn = 4.2e-08 from= 1e-09 to= 2e-09") is None


def test_a_missing_figure_stops_the_bench():
    with pytest.raises(mb.BenchError, match="det_align_w11_ps"):
        mb.need({"det_align_w00_ps": 1.0}, ["det_align_w00_ps", "det_align_w11_ps"], "deck")


def test_measure_miss_is_told_from_other_errors():
    assert mb.MEASURE_MISS.match("Error: measure  tb  when(WHEN) : out of interval")
    assert not mb.MEASURE_MISS.match("Error: unknown subckt: tiavo_ring")
    assert mb.BAD.search("Error: unknown subckt: tiavo_ring")


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("lag,offset", [(1.5, 5), (2.0, 5), (1.0, 6), (0.0, 7)])
def test_ppi_offset(lag, offset):
    # at lock the detector sees edge p + 2 and the PPI reports it lag edges later
    assert mb.ppi_offset({"ppi_lag_edges": lag}) == offset


def test_parameter_file_names_its_source_first(tmp_path):
    p = {"f_tab": {b: [(0, 400.0 + 50 * b), (1023, 500.0 + 50 * b)] for b in range(8)},
         "prc": [(-4 + 0.5 * i, 0.1) for i in range(17)], "edge_err_ps": 0.6,
         "det_to_centre_w": [-94.0, -111.6, -130.4, -147.8], "dfdv_mhz_per_v": 140.0,
         "tau_up_ns": 25.0, "tau_dn_ns": 25.0, "kick_up_edges": 0.02, "kick_dn_edges": -0.03,
         "kick1_up_edges": 0.004, "kick1_dn_edges": -0.005, "bias_settle_us": 2.0,
         "fast_step_mhz": 0.11, "fast_tau_ns": 480.0, "lsb_mhz": 0.11, "bbpd_flip_ps": -2.5, "det_latency_ps": 150.0,
         "ppi_lag_edges": 1.5, "ppi_tcq_ps": 200.0, "div8_tco_ps": 150.0,
         "dump_kick_n": 0.12, "carry_kick_n": 0.18, "kick_tau_n_ns": 23000.0,
         "dump_kick_p": 0.04, "carry_kick_p": 0.05, "kick_tau_p_ns": 690.0}
    path = str(tmp_path / "p.txt")
    mb.write_params(path, p, 1.8, "written by a test")
    lines = open(path).read().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[-1] == "end"
    assert "t_det_ps 2 369.600" in lines
    assert "edge_err_ps 1 0.600" in lines and "edge_err_ps 0 0.000" in lines
    assert "fast_step_mhz 0.11000" in lines and "fast_tau_ns 480.0" in lines
    assert "kick_dn_edges -0.03000" in lines and "kick_codes 24" in lines
    assert "dump_kick_n 0.12000" in lines and "carry_kick_n 0.18000" in lines
    assert "dump_kick_p 0.04000" in lines and "carry_kick_p 0.05000" in lines
    assert "kick_tau_n_ns 23000.0" in lines and "kick_tau_p_ns 690.0" in lines


def plain_params(**changes):
    p = {"f_tab": {b: [(0, 400.0), (1023, 500.0)] for b in range(8)},
         "prc": [(-4 + 0.5 * i, 0.1) for i in range(17)], "edge_err_ps": 0.6,
         "det_to_centre_w": [-94.0, -111.6, -130.4, -147.8], "dfdv_mhz_per_v": 140.0,
         "tau_up_ns": 25.0, "tau_dn_ns": 25.0, "kick_up_edges": 0.02, "kick_dn_edges": -0.03,
         "kick1_up_edges": 0.004, "kick1_dn_edges": -0.005, "bias_settle_us": 2.0,
         "fast_step_mhz": -0.05, "fast_tau_ns": None, "lsb_mhz": 0.11, "bbpd_flip_ps": -2.5,
         "det_latency_ps": 150.0, "ppi_lag_edges": 1.5, "ppi_tcq_ps": 200.0,
         "div8_tco_ps": 150.0, "dump_kick_n": 0.12, "carry_kick_n": 0.18,
         "kick_tau_n_ns": 23000.0, "dump_kick_p": 0.04, "carry_kick_p": 0.05,
         "kick_tau_p_ns": 690.0}
    p.update(changes)
    return p


def test_an_unresolved_fall_leaves_its_time_constant_to_the_model(tmp_path):
    path = str(tmp_path / "p.txt")
    mb.write_params(path, plain_params(), 1.8, "written by a test")
    lines = open(path).read().splitlines()
    assert lines[-1] == "end"
    assert not [ln for ln in lines if ln.startswith("fast_tau_ns")]


def test_a_parameter_set_without_the_kick_figures_is_refused(tmp_path):
    p = plain_params()
    del p["kick_tau_p_ns"]
    with pytest.raises(mb.BenchError, match="kick_tau_p_ns"):
        mb.write_params(str(tmp_path / "p.txt"), p, 1.8, "written by a test")


# ---------------------------------------------------------------------------
# Ring deck figures
# ---------------------------------------------------------------------------
def ring_fig(prc_points=33, fast_tail=True):
    fig = {"edge_err_ps": 0.7, "df_dvdd_mhz_per_v": 160.0, "band600": 2, "code600": 745,
           "lsb_mhz": 0.136, "prc_zero_edges": 2.5, "prc_zero_ps": 520.0, "beta": 0.46,
           "prc_peak_edges": 0.87, "step_up_tau_ns": 3.5, "step_dn_tau_ns": 2.7,
           "step_up_kick_edges": 0.17, "step_dn_kick_edges": -0.01,
           "step1_up_kick_edges": -0.2, "step1_dn_kick_edges": 0.07, "fast_step_mhz": -0.06}
    if fast_tail:
        fig.update({"fast_settled_mhz": -0.08, "fast_tau_ns": 450.0})
    for b in range(8):
        for c in (256, 512, 768):
            fig[f"f_b{b}_c{c}_mhz"] = 360.0 + 35.0 * (2 * b + c / 256 - 1)
    # points given out of order, as the one-transient PRC gives them
    for i in range(prc_points):
        x = -4 + 8 * ((i * 0.1875 * 8) % 8) / 8
        fig[f"prc_x{i}"] = x
        fig[f"prc_s{i}"] = -0.46 * (x - 2.5)
    return fig


def test_prc_figures_sort_the_prc():
    p = mb.prc_figures(ring_fig(), "deck")
    xs = [x for x, _ in p["prc"]]
    assert xs == sorted(xs) and len(xs) == 33
    assert p["beta"] == 0.46


def test_prc_figures_carry_beta_at_the_band_ends():
    fig = ring_fig()
    fig.update({"beta_c256": 0.47, "beta_c767": 0.49})
    p = mb.prc_figures(fig, "deck")
    assert p["beta_c256"] == 0.47 and p["beta_c767"] == 0.49
    assert "beta_c256" not in mb.prc_figures(ring_fig(), "deck")


def test_ring_figures_keep_the_table():
    p = mb.ring_figures(ring_fig(), "deck")
    assert "prc" not in p and "beta" not in p
    assert p["f_tab"][2] == [(256, 500.0), (512, 535.0), (768, 570.0)]
    assert p["tau_dn_ns"] == 2.7 and p["kick1_up_edges"] == -0.2
    assert p["fast_step_mhz"] == -0.08 and p["fast_tau_ns"] == 450.0


def test_ring_figures_without_a_resolved_tail_take_the_read_step():
    p = mb.ring_figures(ring_fig(fast_tail=False), "deck")
    assert p["fast_step_mhz"] == -0.06 and p["fast_tau_ns"] is None


def test_a_short_prc_stops_the_bench():
    with pytest.raises(mb.BenchError, match="PRC"):
        mb.prc_figures(ring_fig(prc_points=12), "deck")


def test_a_missing_beta_stops_the_bench():
    fig = ring_fig()
    del fig["beta"]
    with pytest.raises(mb.BenchError):
        mb.prc_figures(fig, "deck")


@pytest.mark.parametrize("name", ["f_b5_c512_mhz", "step1_dn_kick_edges",
                                  "fast_step_mhz", "edge_err_ps"])
def test_a_missing_ring_figure_stops_the_bench(name):
    fig = ring_fig(fast_tail=False)
    del fig[name]
    if name == "f_b5_c512_mhz":
        del fig["f_b5_c768_mhz"]
    with pytest.raises(mb.BenchError):
        mb.ring_figures(fig, "deck")


# ---------------------------------------------------------------------------
# Kick deck: the filtered bias's share of a code step
# ---------------------------------------------------------------------------
TAUS = {"kick_tau_n_ns": 23000.0, "kick_tau_p_ns": 690.0}


def kick_deck(k=0.12, group=(0.3, 0.1), carry=(-2.0, -0.5), k_carry=None):
    """Windows of the two steps: -24 K plus a vbn and a vbp part, each decaying with TAUS."""
    k_carry = k if k_carry is None else k_carry
    fig = {"group_k_mhz": k, "carry_k_mhz": k_carry,
           "group_down_df_30ns_mhz": 5.0, "carry_down_df_30ns_mhz": -50.0}
    for t in range(85, 336, 50):
        decay = (mb.math.exp(-t / TAUS["kick_tau_n_ns"]), mb.math.exp(-t / TAUS["kick_tau_p_ns"]))
        fig[f"group_down_df_{t}ns_mhz"] = -24 * k + group[0] * decay[0] + group[1] * decay[1]
        fig[f"carry_down_df_{t}ns_mhz"] = (-24 * k_carry + carry[0] * decay[0] +
                                           carry[1] * decay[1])
    return fig


def test_kick_shares_read_a_known_pair_of_decays():
    n, p, k = mb.kick_shares(kick_deck(), "group_down", "d", 23000.0, 690.0)
    assert (n, p, k) == pytest.approx((0.3, 0.1, 0.12), rel=1e-6)
    n, p, k = mb.kick_shares(kick_deck(), "carry_down", "d", 23000.0, 690.0)
    assert (n, p) == pytest.approx((-2.0, -0.5), rel=1e-6)


def test_kick_shares_tell_the_nodes_apart_in_both_orders():
    n, p, _ = mb.kick_shares(kick_deck(group=(0.05, 0.4)), "group_down", "d", 23000.0, 690.0)
    assert (n, p) == pytest.approx((0.05, 0.4), rel=1e-6)
    n, p, _ = mb.kick_shares(kick_deck(group=(0.4, 0.05)), "group_down", "d", 23000.0, 690.0)
    assert (n, p) == pytest.approx((0.4, 0.05), rel=1e-6)


def test_kick_figures_split_low_and_high_bits_for_each_node():
    p = mb.kick_figures(kick_deck(), "d", kick_deck(), TAUS)
    for node, g, c in (("n", 0.3, -2.0), ("p", 0.1, -0.5)):
        dump = g / (24 * 0.12)
        assert p[f"dump_kick_{node}"] == pytest.approx(dump, rel=1e-6)
        assert p[f"carry_kick_{node}"] == pytest.approx((-c / 0.12 - 40 * dump) / 64, rel=1e-6)
    assert p["kick_tau_n_ns"] == 23000.0 and p["kick_tau_p_ns"] == 690.0


def test_kick_figures_take_each_step_from_its_own_deck():
    fig = kick_deck(group=(0.3, 0.1), carry=(0.0, 0.0))
    carry = kick_deck(group=(0.0, 0.0), carry=(-2.0, -0.5), k_carry=0.24)
    p = mb.kick_figures(fig, "d", carry, TAUS)
    dump = 0.3 / (24 * 0.12)
    assert p["carry_kick_n"] == pytest.approx((2.0 / 0.24 - 40 * dump) / 64, rel=1e-6)


@pytest.mark.parametrize("spoil", ["few", "no_k", "taus", "no_tau"])
def test_a_bad_kick_deck_stops_the_bench(spoil):
    fig, taus = kick_deck(), dict(TAUS)
    if spoil == "few":
        for t in (85, 135, 185):
            del fig[f"group_down_df_{t}ns_mhz"]
    elif spoil == "no_k":
        del fig["group_k_mhz"]
    elif spoil == "taus":
        taus = {"kick_tau_n_ns": 690.0, "kick_tau_p_ns": 23000.0}
    else:
        del taus["kick_tau_n_ns"]
    with pytest.raises(mb.BenchError):
        mb.kick_figures(fig, "d", kick_deck(), taus)


def first_window(fig, step, loss_mhz, k=0.12):
    """The first window of kick_deck's step: -24 K, the mean of its two bias parts over the
    window, and loss_mhz more."""
    parts = (0.3, 0.1) if step == "group_down" else (-2.0, -0.5)
    taus = (TAUS["kick_tau_n_ns"], TAUS["kick_tau_p_ns"])
    mean = sum(a * tau / 60.0 * (1.0 - mb.math.exp(-60.0 / tau)) for a, tau in zip(parts, taus))
    fig[f"{step}_df_30ns_mhz"] = -24 * k + mean - loss_mhz


def test_kick_phase_reads_a_known_dip():
    fig = kick_deck()
    first_window(fig, "group_down", 0.2)
    first_window(fig, "carry_down", 1.8)
    p = mb.kick_phase(fig, "d", fig, 0.0, TAUS)
    assert p["dump_phase_edges"] == pytest.approx(0.096 / 24, rel=1e-6)
    assert p["carry_phase_edges"] == pytest.approx((40 * 0.004 + 0.864) / 64, rel=1e-6)


def test_kick_phase_takes_the_model_own_response_off():
    fig = kick_deck()
    first_window(fig, "group_down", 0.2)
    first_window(fig, "carry_down", 1.8)
    p = mb.kick_phase(fig, "d", fig, 3.0, TAUS)
    # a model that follows a down step 3 ns late loses less by itself, so the share grows
    assert p["dump_phase_edges"] == pytest.approx(0.004 + 8e-3 * 24 * 0.12 * 3.0 / 24, rel=1e-6)


def test_kick_phase_tells_the_two_steps_apart():
    p_fig, q_fig = kick_deck(), kick_deck()
    first_window(p_fig, "group_down", 0.1)
    first_window(p_fig, "carry_down", 2.0)
    first_window(q_fig, "group_down", 2.0)
    first_window(q_fig, "carry_down", 0.1)
    p = mb.kick_phase(p_fig, "d", p_fig, 0.0, TAUS)
    q = mb.kick_phase(q_fig, "d", q_fig, 0.0, TAUS)
    assert p["carry_phase_edges"] > 3 * p["dump_phase_edges"] > 0
    assert q["dump_phase_edges"] > q["carry_phase_edges"] > 0


def test_kick_phase_without_the_first_window_stops_the_bench():
    fig = kick_deck()
    del fig["carry_down_df_30ns_mhz"]
    with pytest.raises(mb.BenchError, match="df_30ns"):
        mb.kick_phase(fig, "d", fig, 3.0, TAUS)


# ---------------------------------------------------------------------------------------
# ring_source: what the bench's figures say they come from

def _ring_file(tmp_path, body):
    p = tmp_path / "cells.spice"
    p.write_text("* cells\n.subckt tiavo_bias vdd vss\nC1 vdd vss 1f\n.ends\n"
                 ".subckt tiavo_ring vdd vss ph0\n" + body + ".ends tiavo_ring\n")
    return str(p)


def test_ring_source_extracted(tmp_path):
    net = _ring_file(tmp_path, "X0 ph0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                               "C0 ph0 vss 1.2f\n")
    assert mb.ring_source(net) == "extracted ring"


def test_ring_source_schematic(tmp_path):
    # a capacitor in another subcircuit does not make the ring extracted
    net = _ring_file(tmp_path, "XMNA0 ph0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                               "XCR vdd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16\n")
    assert mb.ring_source(net) == "schematic ring"


def test_ring_source_missing_or_garbled(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.ring_source(str(tmp_path / "none.spice"))
    p = tmp_path / "x.spice"
    p.write_text(".subckt tiavo_bias vdd vss\n.ends\n")
    with pytest.raises(mb.BenchError):
        mb.ring_source(str(p))
