# spur: the detector's and the PPI's inputs load the ring differently in each half of REF

**Failure.** With injection off and the PPI idle, the ring's frequency steps by 2.3 MHz
between the halves of each reference period (603.3 MHz while ref_det is high, 600.9 MHz
while it is low; tt_025C_1v80, schematic, band 2 code 774, the loop bench's tune deck with
REF on). A square frequency modulation at 50 MHz is a reference spur by itself: the
phase modulation's 50 MHz part, fitted to the ring's edges over seven periods, estimates
-36.7 dBc.

**Cause.** The detector's sampling switches on ph2 and ph6 track while ref_det is low and
open while it is high, so those two nodes lose about 2 fF in the high half. The PPI's
strong-arm flops load every ph node more while they evaluate (ref_det high) than while they
are held in reset. The two terms have opposite signs.

| run | detector | PPI | f in the high half | f in the low half | 50 MHz PM | spur estimate |
|-----|----------|-----|--------------------|-------------------|-----------|---------------|
| r1  | as drawn | idle | 603.3 MHz | 600.9 MHz | 0.0292 rad | -36.7 dBc |
| r2  | as drawn | running | 601.1 MHz | 600.9 MHz | 0.0030 rad | -56.5 dBc |
| r3  | with a dummy sampler | idle | 599.8 MHz | 600.0 MHz | 0.0028 rad | -57.0 dBc |
| r4  | with a dummy sampler | running | 597.7 MHz | 600.0 MHz | 0.0291 rad | -36.7 dBc |

The dummy sampler of r3 and r4 was a second pair of transmission gates on ph2 and ph6,
clocked in the opposite phase into a copy of the hold node, so that the detector's load is
the same in both halves.

**Fix.** None in the circuit: in acquisition and lock the PPI runs (it is kept running for
the lock detector), and the two terms cancel to about -56 dBc (r2), so the term is left out
of the spur budget's large terms. The dummy sampler was not kept, because with the PPI
running it leaves the PPI's own term at -36.7 dBc (r4). Note that the cancellation holds only
while the PPI runs: a design that stops the PPI in lock must balance the detector's load.

The loop bench drives the logic in manual mode, where the PPI runs only until the pointer is
acquired (`ppi_en` is the acquiring flag there, while the sequencer keeps it on from ACQ
on), so its spur figures carry the detector's term alone: they are pessimistic against the
sequencer's lock by up to this term.
