# refbuf: detector lead set again for the R41 ring (run D1)

**Failure.** The R41 ring moved the injection's PRC zero later by 2.5, 7.0 and 5.9 ps at tt,
ss and ff (doc/notes/ring-inject-dac.md), and the R39 reference buffer had been set against
the former zeros. With both merged, det_align.sp read 9.43, 13.44 and 23.09 ps at
tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 (worst trim, schematic). Every corner met 25 ps,
but ff kept 1.9 ps of margin against the 3 ps aimed at.

**Cause.** ref_det had not moved while the zero moved. A later zero puts the detector's
instant later against it, and at ff the copy already ran late because it skips the
receiver's delay (doc/notes/refbuf-det-whole-pg.md). ss, where ref_det runs early, gained
from the same move.

**Fix.** The copy's input inverter r1 went from 4x to 8x the PG's. It drives the half-time
line from the pad, and the stronger drive moves ref_det 4.2, 5.3 and 3.5 ps earlier at tt, ss
and ff (nominal trim). Smaller lead units on the copy's NAND3 output (l 1.2 to 1.05 um, both
units) moved ss more than twice as far as ff and were not kept. ref_det is still a copy of the
whole PG, and the PG itself is unchanged.

**Runs.** Every figure below is schematic, from `benches/blocks/run.sh` with one ngspice a
deck (`set num_threads=1`, up to three side by side), and each buffer was run in a copy of
the tree that differed from this one in tiavo_refbuf.sp alone. The decks ran as
`benches/model.py` runs them: ring_inject.sp with prc_pts 17, edge_map 0 and beta_codes 0,
bbpd_sign.sp with rail_run 0, and det_align.sp with that corner's prc_zero_ps and
bbpd_flip_ps. CPU time is of one core on a machine loaded with other work.

The table gives the inputs that det_align.sp took at each corner.

| corner       | band, code600 | prc_zero_ps | beta  | CPU (s) | bbpd_flip_ps | CPU (s) |
|--------------|---------------|-------------|-------|---------|--------------|---------|
| tt_025C_1v80 | 3, 481        | 529.317     | 0.486 | 857     | -2.5         | 16      |
| ss_125C_1v71 | 4, 665        | 505.707     | 0.461 | 858     | -4.5         | 14      |
| ff_n40C_1v89 | 2, 422        | 546.864     | 0.485 | 952     | -10.0        | 20      |

The zeros agree with the R41 note's to 0.001 ps. At ff one PRC point stopped on a time-step
failure and the deck repeated it with the pulse 2 ps later, as it is written to do. The
model bench reads that log as good, but run.sh reports the deck as failed because ngspice
prints "Error: measure ... out of interval" for the stopped run.

The next table gives det_align.sp for each reference buffer (ps, trims 00, 01, 10, 11, then
the worst, which is det_align_ps).

| reference buffer                 | corner | trims                          | det_align_ps | CPU (s) |
|----------------------------------|--------|--------------------------------|--------------|---------|
| r1 at 4x (as merged)             | tt     | 7.09, 7.90, 9.24, 9.43         | 9.43         | 91      |
|                                  | ss     | -13.44, -13.31, -12.80, -12.74 | 13.44        | 98      |
|                                  | ff     | 20.94, 21.56, 22.81, 23.09     | 23.09        | 123     |
| lead units at l 1.05             | tt     | 2.16, 2.91, 4.24, 4.44         | 4.44         | 103     |
|                                  | ss     | -20.70, -20.58, -20.09, -20.02 | 20.70        | 124     |
|                                  | ff     | 17.65, 18.03, 19.26, 19.74     | 19.74        | 122     |
| r1 at 8x (kept)                  | tt     | 3.46, 3.99, 5.05, 4.80         | 5.05         | 106     |
|                                  | ss     | -17.77, -18.12, -18.09, -18.44 | 18.44        | 107     |
|                                  | ff     | 17.92, 18.06, 19.26, 19.43     | 19.43        | 116     |
| r1 at 8x, fault patch applied    | tt     | 53.90, 69.75, 88.41, 103.01    | 103.01       | 99      |
|                                  | ss     | 37.26, 52.59, 71.08, 85.70     | 85.70        | 92      |
|                                  | ff     | 59.71, 74.19, 91.56, 105.54    | 105.54       | 90      |

The kept buffer leaves 19.95, 6.56 and 5.57 ps of margin at tt, ss and ff. The fault patch
(`tests/faults/refbuf_lead_unit.patch`, one of the copy's two line resistors left out) was
regenerated for the line it removes, which moved from 39 to 42, and it still takes every
corner and trim past 25 ps.

**Skewed corners.** The same decks at sf_n40C_1v89 and fs_125C_1v71 put the R41 ring's zeros
9.1 and 6.7 ps later than run P1 did with the former ring. The next table gives the inputs
and det_align.sp with the kept buffer (schematic).

| corner       | band, code600 | prc_zero_ps | beta  | CPU (s) | bbpd_flip_ps | CPU (s) |
|--------------|---------------|-------------|-------|---------|--------------|---------|
| sf_n40C_1v89 | 3, 717        | 523.045     | 0.514 | 634     | 2.5          | 18      |
| fs_125C_1v71 | 4, 605        | 525.211     | 0.502 | 567     | 8.5          | 14      |

| corner       | trims                          | det_align_ps | CPU (s) |
|--------------|--------------------------------|--------------|---------|
| sf_n40C_1v89 | -16.72, -15.85, -13.53, -13.22 | 16.72        | 128     |
| fs_125C_1v71 | 31.07, 30.51, 29.98, 29.55     | 31.07        | 120     |

fs_125C_1v71 still misses 25 ps, by 6.07 ps, where run P1 read 28.35 ps. The later zero
added 6.7 ps and r1 at 8x took 4.0 ps off, so the stronger r1 helps fs but cannot close it.
A larger r1 would move ss by more than fs, and ss has 6.56 ps left. sf, where ref_det runs
early, gained from the later zero and reads 16.72 ps.
