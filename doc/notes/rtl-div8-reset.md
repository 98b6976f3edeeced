# rtl: the DIV8 counter stayed unknown in Icarus

**Failure.** With the ring model of model/ in Icarus, calibration from reset chose band 7
at code 0 (Verilator: band 3, code 297, lock at 105 us). Every window count of the SAR
was x, the x comparisons fell through as "too slow" for the band and "too fast" for the
code, and no output showed an x.

**Cause.** The DIV8 side's reset synchroniser was cleared by `negedge rst_n` or a DIV8
edge. The bench held rst_n low from time 0, which gives no edge, and the ring model gave
no DIV8 edge until the sequencer had enabled the ring, after reset. The synchroniser then
shifted ones in from x, the counter's reset never fell, and the counter stayed x. In
Verilator every flop starts at 0, so the same start worked. In silicon the level of rst_n
clears the flops whatever the clocks do, so this is a fault of the simulation model only.

**Fix.** The DIV8 synchroniser is cleared by the REF side's reset (`rst_i`), which is
asserted by rst_n through an asynchronous clear and falls at the first REF edge of reset.
The counter is now reset before the ring starts, and Icarus calibrates to band 3, code
297 and locks at 105.5 us with the same parameters and seed. The reset test now holds
rst_n low from time 0 without an edge, keeps DIV8 still through reset and checks the
synchronised count for x (`unknown_state`). With the old synchroniser it reports 10
unknown count bits.
