# loop bench: the start pass cost as much as a third of the transistor run

**Failure.** The loop bench of run l6 spent 519 to 552 s a corner on its start pass (the
loop's first 13 periods replayed with injection off, to find the ring's frequency as the
loop runs it and the release delay that puts it half an edge off at the first pulse), and
then simulated the same periods again in the loop deck. With the model run that the
agreement row needs, the bench could not come near its budget.

**Cause.** The ring's phase at the first pulse was set by its release time, chosen before
the loop deck ran, so the bench had to know the ring's frequency from release to first pulse
in advance; that took a copy of those periods.

**Fix.** The loop deck now stops at REF edge 16.3 (after the arming write, before REF falls),
times 13 ring periods after fast's fall and the last edge 0 with `meas`, and delays REF's
phase from its next fall on by the part of a ring period that puts the ring half an edge
early on the detector's pair at the first pulse (`alter @vrefsrc[pulse]`, then `resume`).
Only the reference's phase moves, once, by less than one ring period, as a reference at an
arbitrary phase would be; the ring, its bias and the logic run on. A short start check (the
ring released from its held operating point at the tuned code against a running REF, fast
falling as in the loop, 6 periods) still moves the code along K, and the held ring's operating
point (`.op`) is the loop's preset. Bring-up run x1 at tt_025C_1v80 (stopped at cycle 22)
met its first pulse 0.43 edge early against a 0.5-edge aim; the 0.07 edge is the ring's drift
after the fall of fast between the stop and the pulse.

A 13-edge-period window read with 40 or 50 ps maximum steps moved the ring's phase by 35 to
38 ps after 30 cycles against the 25 ps step (runs build/exp/A to C), and reltol 3e-3 by
3.5 ps for 17% less CPU (run E); the loop keeps 25 ps and the default reltol.
