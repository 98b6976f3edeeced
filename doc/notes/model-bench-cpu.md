# model bench: the block decks took three times the bench's CPU budget

**Failure.** The model bench must stay within about 900 s of CPU a corner, because CI runs
three corners side by side beside the transistor loop. Its block decks took 3293 s at
tt_025C_1v80 (model bench run of 20 December, schematic, one core each), 2300 s of them in
five ring decks: benches/ring.sp (191 s), ring_tune.sp (476 s), ring_inject.sp (1143 s),
ring_step.sp (450 s) and ring_fast.sp (623 s).

**Cause.** Each ring deck searched the corner's 600 MHz code again in runs of its own, every
setting and every PRC point was a separate transient from the ring's start (40 settings,
33 PRC points and two refinements, eight edge-map runs), and ring_fast.sp ran 3.3 us of
ring to read a step that had reached its final value 10 ns after the fall in a run whose
start had 150 ns to clear. A ring
transient costs about 0.4 s of CPU a nanosecond at a 25 ps step, and each run reloads the
deck (about 3 s).

**Fix.** One deck, benches/blocks/ring_model.sp, gives the model every ring figure in three
transients: the f map as a staircase of 24 settings in one run, with its slow part measured
and removed; the supply step, edge spacing, fast fall and four code steps about the carry
next to the 600 MHz code in a second run; and the PRC in a third, from 35 pulses at spread
offsets in one transient (a train of fixed spacing was pulled in by the injection and
sampled two or three offsets only). The old decks stay runnable by benches/blocks/run.sh;
the model bench no longer runs them, nor benches/ring.sp, nor the edge map, which the model
does not use. The table gives the CPU time of each deck at tt_025C_1v80 (schematic, one
core each). The other decks' times are from a whole model bench run of 20 December that
used an earlier state of ring_model.sp (527 s, with a longer second run).

| deck | before (s) | after (s) |
|---|---|---|
| the five ring decks, now benches/blocks/ring_model.sp | 2883 | RINGCPU |
| benches/blocks/bias_settle.sp | 3 | 4 |
| benches/blocks/bbpd_sign.sp | 36 | 34 |
| benches/blocks/det_align.sp | 140 | 126 |
| benches/blocks/ppi_decode.sp | 152 | 129 |
| benches/blocks/div8_count.sp | 79 | 105 |
| model/rj_budget.py | 129 | 151 |
| the model | 2 | 1 |
| total | 3423 | about 1000 (runs m1 at tt, ss, ff: 984, 997, 1008 s wall) |

**Still open.** The bench is still over its 900 s: the ring deck costs about 0.4 s of CPU a
nanosecond of ring, and the decks outside it take about 550 s. The PRC points are about a
third of an edge apart, so beta, the least-squares slope of the points within one edge of
the zero, reads low where the PRC bends (0.343 at tt against 0.465 from the 0.25-edge sweep
of ring_inject.sp at code 745). The map reads each setting 4 to 12 ns after its step and
removes the slow part with one time constant. Against a 400 ns hold of band 2 code 768
with fast high (599.8 MHz at its end), the corrected reading is 604.4 MHz, the raw one
608.4 MHz and an isolated run from the ring's start (ring_tune.sp) 602.5 MHz.
df_dvdd_mhz_per_v reads 79.5 at code 703 in this deck against 159.7 at code 745 in
benches/ring.sp at tt_025C_1v80; the two decks drop the same supplies in the same way, and
the cause of the factor of two was not found.

**PRC taken back from separate runs.** With the PRC of one transient the whole bench (runs
m1, schematic) read beta 0.226, 0.203 and 0.245 at tt, ss and ff against 0.465, 0.458 and
0.436 from ring_inject.sp, and a PRC zero far enough off that det_align_ps read 64, 327 and
74 ps against 9.8, 16.8 and 18.4 ps with the sweep's zero. The slot of 10 ns leaves the
ring too little time to settle between pulses. The bench now takes its PRC, beta and zero
from ring_inject.sp in 0.5-edge steps (17 points, no edge map), and the one-transient PRC
of ring_model.sp is printed but not used.
