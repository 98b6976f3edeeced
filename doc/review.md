# Tiavo review table

Each fault of the plan's design review (R1 to R12) and the test or run that covers it in this
project. "Not built yet" names what will cover it; every such item also stands in
`signoff/pending`. Later cases found by reading the plan again are in
`doc/design_review.rst`.

| fault | what it is | covered by | state |
|---|---|---|---|
| R1 | the detector's zero is not the injection's zero | `tiavo_bbpd` senses the fixed pair (ph2, ph6), clocked by `ref_det`, a tap of a PG width replica in `tiavo_refbuf` set at the ring's measured PRC zero (the pushed edge 2.64 edges before the pulse centre, `benches/blocks/ring_inject.sp`): `benches/blocks/refbuf_tree.sp` prints `det_vs_prc_zero_ps` (+2.9 ps at typical, -21 at ss, +27 at ff, schematic); the loop bench tracks on its decisions. The figure `det_align_ps` (model bench, every trim) | partly built: typical within 3 ps at nominal trim; the other corners and trims miss (the replica does not follow the trim) and `det_align_ps` waits for the model bench (pending) |
| R2 | odd edges on the wrong rail | edge k defined once by port order in `spice/tiavo_ring.sp`; `benches/blocks/ring_inject.sp` fires each edge alone and checks that ph_k moves; `benches/ring.sp` gives `edge_err_ps` in port order, unsorted; the loop's measurement (`measure.edge_events`) fails when the rising crossings do not run 0..7 in port order | built |
| R3 | tracking follows the spread ramp only through a phase offset | profile feed-forward `dac = track_code + round(m * K_ff)` in `rtl/tiavo_track.sv`, K measured in the loop bench's tuning step; the loop bench's mean step runs with it. The sign-sign LMS trim and the tracking-lag budget line | partly built: LMS trim and budget line not built yet |
| R4 | "count exact" cannot be the lock rule | the lock detector (4-window total within 1536 +/- 1 in integer mode; each window within 1 of 384 + sum(i)/64 in spread) and the model assertion | not built yet (lock detector, model) |
| R5 | SAR coarse bits decided at 6.25 MHz | the SAR with band on 64-cycle windows, fine bits on 256, a redundant step and the PPI fine step; a logic-bench case one count from a threshold | not built yet (SAR, logic bench); the loop bench's tuning step stands in for calibration |
| R6 | switching spread off leaves the pointer off the detector's edges | stop at m = 0, clear both accumulators and the dither, force i = 0, walk to a valid edge; model assertion and logic-bench cases | partly built: the walk to a detector-valid edge is in `rtl/tiavo_acq.sv`; the stop sequence, model and cases are not built yet |
| R7 | the ring can latch at power-up; a dead ring reads as unreachable | ring `en` holds stage 0 apart; cross-coupling sized for an unstable latched state; `benches/ring.sp` starts a ring from the latched state (`latch_start_mhz`) and from a supply ramp with no initial conditions (`ramp_start_mhz`). ring_dead in the sequencer | partly built: ring and bench built; `ring_dead` waits for the sequencer and SAR |
| R8 | the PPI sampled at the wrong instant | PPI clocked by `ref_det`, the detector's instant; the logic loads the decoded pointer and `sel` on the same REF low (`rtl/tiavo_acq.sv`, `rtl/tiavo_pointer.sv`), so the first pulse lands at the next REF edge; the loop bench acquires through the transistor PPI. A model case with an edge on the decision boundary | partly built: the model case is not built yet |
| R9 | the bias still settling when calibration starts | `tiavo_bias` fast-settle bypass while `fast` is high; `benches/blocks/bias_settle.sp` prints the settling time to 0.05%; the sequencer waits twice that; the model's ring follows the bias step | partly built: sequencer and model not built yet |
| R10 | spur budget added coherent tones as powers; LSB too coarse | 2-bit band plus 10-bit DAC in `tiavo_ring`, fine LSB printed by `benches/blocks/ring_tune.sp` and by the loop bench (`lsb_mhz`); spur measured in the loop bench after tracking has converged (`spur_dbc`) | built at typical; other corners in pending |
| R11 | the transistor loop ran 25 to 75 min a corner | 36 settle, 30 integer and 30 step cycles; the loop bench prints its run time (`loop_run_s`), recorded per corner in the README: 32 to 42 min (run t2), doc/notes/loop-runtime.md | still open (and listed as loop_runtime): over 30 min a corner; the two-run form needs the model, not built yet |
| R12 | PRC measured over less range than the loop uses | `benches/blocks/ring_inject.sp` sweeps the injection offset over +/-4 edges; the model bench's PRC at 0.25-edge steps at every corner and the hold-range line of the budget | partly built: the model bench and budget are not built yet |
