# loop bench: each period's count was held to the next pulse's pointer step

**Failure.** With the settled tune (doc/notes/tune-settling.md) the loop locked at all three
corners, but through the mean step the worst count error read 0.83 edge (tt), 0.66 (ss) and
0.98 (ff) against the one-edge tolerance, and the counts followed the pointer one period
late: period n held 96 + (ptr[n] - ptr[n-1]) edges within about 0.2, not the
96 + (ptr[n+1] - ptr[n]) that the bench held it to. The ring's edge intervals around the
reference instants (typical, run t2, cycles 88 to 90) show the cause: the pulse stretches
the ring interval that starts 0 to 0.1 ns after t_ref (ref_det, placed at the PRC zero) and
ends 0.3 to 0.35 ns after it (to 278 and 317 ps against 209 ps), so pulse n pulls the ring inside period n, after the instant that opens it.

**Fix.** `measure.period_steps` gives the step taken inside each period, ptr[n] - ptr[n-1],
with a test on a ring whose phase steps after each instant (the late pairing misses there by
a whole edge). Measured again from the same waveforms (`--remeasure`), the worst count error
through the step is 0.49 (tt), 0.52 (ss) and 0.83 (ff, cycle 85: the feed-forward acts
in the cycle before the pointer's first step). The other figures are unchanged.
