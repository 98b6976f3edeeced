# pg: MIM and xhigh_po line spread 1.67x over the corners

**Failure.** With the width set by xhigh_po and MIM capacitors, the RC part of the width (refb
to x crossing vdd/2) was 188 ps at tt, 240 ps at ss_125C_1v71 and 144 ps at ff_n40C_1v89, and
the nominal width 377 / 460 / 295 ps: ff fell below 300 ps (0.18 T).

**Cause.** Two assumptions failed. The corner files pair ss with res_high and cap_high, and ff
with res_low and cap_low, so R and C move together (+15% each). The xhigh_po body is a
voltage-dependent resistor expression, which ngspice evaluates without the model's tc1
(-2.5e-3/K), so the expected temperature compensation is absent (an .op of the resistor:
11.9 / 13.7 / 10.1 kohm at tt / ss_125C / ff_n40C, the res corner alone).

**Fix.** The capacitors are thin-oxide NMOS gates (gate on x, in inversion over the useful
part of the fall), which do not follow the cap corner; the trim units are gate capacitors
grounded by NMOS switches. Nominal width (pg_width.sp): 422 / 458 / 371 ps, a 1.23x spread,
and every trim lies in 300-533 ps at all three corners.
