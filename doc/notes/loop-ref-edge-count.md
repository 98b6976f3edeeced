# loop bench: the reference edges were counted, not numbered, and slipped by one

**Failure.** In run i1 (the loop bench at five corners after the settled start) the model
and the transistors stepped on the same MASH moves one cycle apart: the transistors' pointer
seemed to move one cycle after the CTRL write that sets spread, the model's two. The RTL
gives two (the write is sampled at REF edge n, the modulator's step is registered at n + 1
and the pointer loads it on the REF low after that, so the pulse at n + 2 lands on the new
edge), so the transistor run's reading was the odd one.

**Cause.** The bench took the instants of REF from the rising crossings of `ref_det` after
t0 and numbered them by count. Since `ref_det` comes from a copy of the whole PG (R39), it
comes up high at power-up (its one rising crossing is at 0.03 ns, before REF's first edge at
0.15 ns), so REF edge 0 gives no crossing of its own and every later edge took the index one
below its own. The first pulse was then found at index 20 against a plan of 21, and the step
window started one cycle late.

**Fix.** `measure.ref_edges` numbers each crossing by its time: edge n's crossing lies in
[t0 + n T_REF, t0 + n T_REF + T_REF/4). Crossings before t0 are the power-up; edges before the
first crossing are placed a period apart before it (the bench logs how many; no figure reads
edge 0); a missing edge after that, two crossings for one edge or one outside every window
stops the bench. Tests in tests/test_measure.py: the numbering with edge 0 missing and with
two missing, and a missing middle edge, a double crossing, a late crossing, a NaN and too few
crossings, each of which must fail.

**Run after the fix.** `benches/loop.py --tag i1 --remeasure` on the waveforms of run i1
(schematic; the model of the comparison without its phase shift, as run i1 had it). Lock,
spur, power and duty are unchanged; the MASH moves now match at all five corners
(`same_mash = 1`) and step_err_pct reads 56.5 (tt), 26.5 (ss), 40.4 (ff), 67.9 (fs) and
22.1 (sf) % against 20: the agreement row has a figure again and stays pending.
