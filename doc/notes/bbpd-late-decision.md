# bbpd: strong-arm clocked straight from clk decided 75-110 ps after the edge

**Failure.** The first tiavo_bbpd was a strong-arm whose tail and reset gates sat on clk,
inputs straight on the ring nodes. benches/blocks/bbpd_sign.sp (tt_025C_1v80) printed
early = 1 across the whole -50 to +50 ps sweep: the flip (input-referred time offset) was at
+107.5 ps for a 0.3-1.5 V ring with 200 ps edges and +72.5 ps rail to rail with 100 ps
edges. Removing the x-node reset devices, a 3 um tail and a 1 um input pair (a flip-finder
on the source crossing) moved it only to +72/+54 ps.

**Cause.** At the crossing both inputs sit near 0.9 V, so the pair has little overdrive: the
x nodes take about 40 ps to fall far enough for the latch to engage, and sn/sp split only
90-100 ps after clk. The decision weighs the inputs over that whole window, so its instant is
late, and because the window reaches past the end of a fast edge it moves with the edge rate.
Against the 25 ps det_align budget this is too much, and its corner spread would add to it.

**Fix.** Sampling front end: a transmission gate on each input tracks the ring node onto the
comparator's input gate while clk is low and opens one (NMOS) and two (PMOS) gates after the
clk edge; the instant is now the switch turn-off. bbpd-nmos-switch.md has the switch type and
the clock order that made it work: flip -2.5 ps (0.3-1.5 V) and -3.5 ps (rail to rail) at tt.
