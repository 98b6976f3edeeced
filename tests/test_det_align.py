"""Tests of the measurement in benches/blocks/det_align.sp.

The deck's own parameters and .control block run in ngspice around PWL sources in place of
the circuit: ref_det and injn0 cross vdd/2 at times set per trim, so every printed figure has
a known answer.
"""
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "..", "benches", "blocks", "det_align.sp")
PAIR_PS = 1e12 / (600e6 * 4)
EDGE = "10n"    # the deck's measured reference edge

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def stand_in(det_ps, rise_ps, fall_ps, prc_zero=550, flip=-2.5):
    """det_align.sp with its circuit replaced by sources. det_ps, rise_ps, fall_ps: four
    times each (trims 00, 01, 10, 11) after EDGE; None leaves that edge out."""
    text = open(DECK).read()
    title = text.splitlines()[0]
    params = text[text.index(".option"):text.index("* ----", text.index(".option"))]
    params = re.sub(r"\.param prc_zero_ps = \S+", f".param prc_zero_ps = {prc_zero}", params)
    params = re.sub(r"\.param bbpd_flip_ps = \S+", f".param bbpd_flip_ps = {flip}", params)
    control = text[text.index(".control"):]

    def at(times):
        # the trim code 2*w1v + w0v picks one of four times
        terms = []
        for code, t in enumerate(times):
            w1, w0 = divmod(code, 2)
            sel_w1 = "w1v" if w1 else "(1-w1v)"
            sel_w0 = "w0v" if w0 else "(1-w0v)"
            terms.append(f"{sel_w1}*{sel_w0}*{t}p")
        return "(" + " + ".join(terms) + ")"

    def edge(name, times, rising):
        if any(t is None for t in times):
            return f"v{name} {name} 0 0\n"
        lo, hi = ("0", "{vdd}") if rising else ("{vdd}", "0")
        t = "{" + EDGE + " + " + at(times) + "}"
        t2 = "{" + EDGE + " + " + at(times) + " + 20p}"
        return f"v{name} {name} 0 pwl(0 {lo} {t} {lo} {t2} {hi})\n"

    # injn0 as one pulse: rises at rise_ps, falls at fall_ps
    if any(t is None for t in rise_ps) or any(t is None for t in fall_ps):
        inj = edge("injn0", rise_ps, True) if all(t is not None for t in rise_ps) else "vinjn0 injn0 0 0\n"
    else:
        r = "{" + EDGE + " + " + at(rise_ps) + "}"
        r2 = "{" + EDGE + " + " + at(rise_ps) + " + 20p}"
        f = "{" + EDGE + " + " + at(fall_ps) + "}"
        f2 = "{" + EDGE + " + " + at(fall_ps) + " + 20p}"
        inj = f"vinjn0 injn0 0 pwl(0 0 {r} 0 {r2} {{vdd}} {f} {{vdd}} {f2} 0)\n"
    body = ".param vdd=1.8\n" + params + edge("ref_det", det_ps, True) + inj
    body += "rl1 ref_det 0 1meg\nrl2 injn0 0 1meg\n"
    return title + "\n" + body + control


def run(tmp_path, deck):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^([a-z_0-9]+) = (\S+)$", out.stdout, re.M))
    return {k: float(v) for k, v in figures.items()}, out.stdout


def expect(det, rise, fall, prc_zero=550, flip=-2.5):
    return [d + 10 + flip + prc_zero - PAIR_PS - ((r + 10) + (f + 10)) / 2
            for d, r, f in zip(det, rise, fall)]


def test_known_offsets(tmp_path):
    # pulse 100..500 ps (centre 300 + 10 for the 20 ps ramps), ref_det at 150..180 ps
    det, rise, fall = [150, 160, 170, 180], [100, 100, 100, 100], [500, 520, 540, 560]
    figures, log = run(tmp_path, stand_in(det, rise, fall))
    want = expect(det, rise, fall)
    for code, w in zip(["00", "01", "10", "11"], want):
        assert figures[f"det_align_w{code}_ps"] == pytest.approx(w, abs=0.5), log
    assert figures["det_to_centre_w00_ps"] == pytest.approx(150 - 300, abs=0.5)
    assert figures["pg_width_w11_ps"] == pytest.approx(460, abs=0.5)
    assert figures["det_align_ps"] == pytest.approx(max(abs(w) for w in want), abs=0.5)


def test_parameters_enter_with_their_sign(tmp_path):
    det, rise, fall = [150] * 4, [100] * 4, [500] * 4
    base, _ = run(tmp_path, stand_in(det, rise, fall, prc_zero=550, flip=0))
    moved, _ = run(tmp_path, stand_in(det, rise, fall, prc_zero=600, flip=-20))
    assert moved["det_align_w10_ps"] - base["det_align_w10_ps"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("det", [[100, 140, 150, 160], [160, 150, 140, 100]])
def test_worst_in_either_order(tmp_path, det):
    # crossings 10 ps into each 20 ps ramp: the centre at 310 ps, ref_det at det + 10, and a
    # zero that makes det_align = det - 150. The largest |value| is at 100 ps, first in one
    # order and last in the other, and the signs differ across the trims
    rise, fall = [100] * 4, [500] * 4
    zero = 310 - 160 + PAIR_PS
    figures, log = run(tmp_path, stand_in(det, rise, fall, prc_zero=zero, flip=0))
    want = expect(det, rise, fall, prc_zero=zero, flip=0)
    assert figures["det_align_ps"] == pytest.approx(max(abs(w) for w in want), abs=0.5), log
    assert figures["det_align_ps"] == pytest.approx(50, abs=0.5)


def test_missing_edge_fails(tmp_path):
    det, rise, fall = [150] * 4, [100] * 4, [None] * 4
    figures, log = run(tmp_path, stand_in(det, rise, fall))
    assert "det_align_ps" not in figures
    assert "measure failed" in log
