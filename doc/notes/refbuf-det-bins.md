# refbuf: kit bins that broke the ref_det path at ff_n40C_1v89

**Failure 1.** The first width-line copy drove its line from a PMOS of w = 4 um in four
fingers (1 um each). At ff_n40C_1v89 ngspice stopped in parameter checking with
`Fatal: Vsat at current temperature = -44799.2 is not positive` (model pshort_model.24),
and det_align.sp printed nothing.

**Failure 2.** The ref_det output inverter was one device a side, N 2.52 / P 5.04 in two
fingers (1.26 and 2.52 um). At ff_n40C_1v89 its delay from rq to ref_det was 101 ps against
70 ps at tt, and the copy read 35 ps late. Two units of N 1.5 / P 3 in two fingers gave 48 ps
there.

**Failure 3.** Trim units of w = 0.6 um (l = 1.2) in place of the PG's 0.5 um, for 20% more
capacitance, moved ref_det 13 ps later at nominal trim and more than doubled its trim slope.

**Cause.** The kit selects a model bin from the device's drawn width and length, and some
bins are far off the others at -40 C or in gate capacitance.

**Fix.** Every device in the copy uses finger widths already used and run at all three
corners in the PG and the receiver (1 and 2 um fingers for r1, the PG's own trim units, m
copies of the old r6 for the output). Sizes are changed by the number of units, not by width.
