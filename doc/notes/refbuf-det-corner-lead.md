# refbuf: a width-line copy with a plain inverter output drifted over the corners

**Failure.** The first ref_det that followed the trim was the PG's width line at half its RC
(two PG resistors in parallel, the PG's trim units) and three inverters. det_align.sp read
ref_det 120, 151 and 96 ps before the pulse centre at tt, ss_125C_1v71 and ff_n40C_1v89
(nominal trim). Against the typical PRC zero (133 ps before the centre, with the detector's
own offset) that is -25 ps at ss and +35 ps at ff.

**Cause.** Measured from the PG's ref tap at tt, the pulse starts 161 ps later (NAND3 stack
fall 54 ps, single-to-differential stage and output 107 ps), and this delay grows 40% at ss
and falls 26% at ff. The x line of the PG moves only +19% and -17%. The centre sits half the
width after the start, so the fixed lead that ref_det needs behaves like the start gates.
The copy's inverters (one of them on a slow RC edge, one into 35 fF) moved only about 18%.

**Fix.** After the line and its threshold inverter the copy has the PG's own NAND3 (the
switching input on top of the stack, as ref in the PG) and the output into ref_det. The line
runs at about a quarter of the PG's RC so that the whole path still lands about 95 ps
before the centre. A copy of the whole start path (NAND3, single-to-differential stage,
output) was 100 ps too late, and driving the line from ref_in instead of ref_pg put ref_det
ahead of the tree driver, whose delay then entered the lead with the wrong sign (-69 ps at
ss). Results are in refbuf-det-prc-zero.md.
