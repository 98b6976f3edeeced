# refbuf: detector lead centred on the drawn ring (run u1)

**Failure.** On the extracted ring det_align read 6.28, 25.37 and 20.58 ps at tt_025C_1v80,
ss_125C_1v71 and ff_n40C_1v89 (model bench, worst trim, CI runs C16 and C17), against 25 ps.
ss ran 0.37 ps over, with ref_det early, while ff had 4.4 ps left on the late side.

**Cause.** The drawn ring's weaker injection at ss (beta 0.39) puts its PRC zero 2.34 edges
before the pulse centre, against 2.54 at tt (doc/notes/ring-inject-drawn-ss.md). The spread
over the three corners, 45.95 ps, fits the 50 ps window, but its centre sat 2.4 ps on the
early side. Three attempts to shrink the spread itself are in
doc/notes/refbuf-det-tracking.md (T1 to T3).

**Fix.** The two lead trim units on the copy's NAND3 output go from l 1.2 to 1.26 um. They move
ref_det later about twice as far at ss as at ff, so ss comes in while ff keeps its margin.

**Run u1.** `benches/blocks/run.sh benches/blocks/det_align.sp` at each corner in a copy of the
tree that differed in the lead units alone, with C17's figures at the corner as inputs
(prc_zero_ps 528.413, 496.697 and 547.888 ps, bbpd_flip_ps -2.5, -4.5 and -10 ps), the
extracted ring's PG loads and the kit's ngspice init (doc/notes/ngspice-init.md). The first row
repeats C17's det_align to the last digit.

The table gives det_align_ps (worst of the four trims, ps).

| lead units, l (um) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|--------------------|--------------|--------------|--------------|
| 1.20 (before)      | 6.28         | 25.37        | 20.58        |
| 1.26 (kept)        | 8.06         | 22.72        | 21.86        |
| 1.32               | 9.83         | 20.04        | 23.15        |

The kept units leave 2.3 ps of margin at ss and 3.1 ps at ff. The centre moved and the spread
did not shrink (45.95 to 44.58 ps), so the row rests on margins of about 2 ps at both ends.
The refbuf_lead_unit fault reads 127.74 ps at tt with the kept units (`make det-check` on a
patched copy).

**Run u2: the skewed corners.** `benches/model.py --params-only` at sf_n40C_1v89 and
fs_125C_1v71 with the kept units (commit 29d5d0f, the extracted ring, the kit's ngspice init)
ran every block deck of the model bench, det_align.sp on its own zero and detector offset.

The table gives the inputs and the result (ps).

| corner       | band, code600 | prc_zero_ps | beta  | bbpd_flip_ps | trims                        | det_align_ps |
|--------------|---------------|-------------|-------|--------------|------------------------------|--------------|
| sf_n40C_1v89 | 4, 471        | 529.143     | 0.539 | 2.5          | -1.87, -1.62, 0.02, -0.06    | 1.87         |
| fs_125C_1v71 | 4, 735        | 517.199     | 0.439 | 7.5          | 21.86, 20.90, 20.38, 19.48   | 21.86        |

Both crossings meet 25 ps on the extracted ring. fs read 26.72 ps on the schematic ring in
run T3, where its zero sat later. beta at fs, 0.439, is under the 0.45 aimed at in R41, as
at ss (doc/notes/ring-inject-drawn-ss.md).
