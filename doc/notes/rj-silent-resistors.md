# rj: the kit's xhigh_po resistors are silent in .noise

**Failure.** The first .noise of tiavo_bias listed the thermal noise of RB (res_high_po) but
none from the filter resistors RFN and RFP (res_xhigh_po, about 310 and 147 kohm at
tt_025C_1v80). At 1 MHz the bias's frequency noise read 38 Hz/sqrt(Hz) without them and
65 Hz/sqrt(Hz) with them.

**Cause.** The kit models the body of sky130_fd_pr__res_xhigh_po as a resistor whose value
is an expression of its own terminal voltages (voltage coefficient and substrate terms).
ngspice turns such a resistor into a behavioural source, which has no noise. Only the two
linear head resistors (rend1, rend2) report noise.

**Fix.** model/rj_budget.py finds every res_xhigh_po in tiavo_bias and adds, for each, a
linear resistor of the same value (measured in the same deck on a copy of the kit resistor
with 0.1 V across it) whose noise current is carried into a 0 V source and copied across
the kit resistor by a current-controlled current source. The stand-in carries no DC current
and changes no operating point. The kit's own resistor is left as it is.
