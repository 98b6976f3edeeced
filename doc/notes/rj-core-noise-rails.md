# rj: the core devices' noise was counted at the ph node alone

**Failure.** The first budget at tt_025C_1v80 gave the ring's own noise a free-running
L(1 MHz) of -103.1 dBc/Hz, 1.63 ps rms in lock at beta 0.4 and a 1/f^3 corner of 263 kHz.
Each core device's drain noise was weighted by the ISF of its ph node only.

**Cause.** A core NMOS's noise current leaves its ph node into the starved rail vbot, and a
PMOS's comes out of vtop. The legs hold the rail currents, so charge put on vbot is taken
from the ring's NMOS side and charge put on vtop is given to its PMOS side. The rails' ISF
is steady over the cycle and not small: -2.7e-3 rad/fC for vbot and +1.1e-3 rad/fC for
vtop at typical, against a ph node's mean of -1.2e-3 rad/fC and rms of 2.9e-3 rad/fC. Left
out, it overstated the ring's flicker, whose noise the rail largely takes back.

**Fix.** Each core device's noise is weighted by its ph node's ISF less its rail's. The
rail ISF is the frequency change per unit of leg current, from the ring's measured gain to
vbn (vbp) divided by the legs' transconductance, read from the same held-rail .noise run.
With it the ring gives L(1 MHz) = -108.4 dBc/Hz, 0.87 ps and a corner of 166 kHz at
typical. tests/test_rj_budget.py checks the rail term's sign and its effect on the mean.
