"""Tests of the loop bench's model script (benches/loop.py: model_script, model_rows)."""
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
