# loop bench: the ring's start with fast low left the loop chasing a drifting ring

**Failure.** In run l3 (doc/notes/loop-settle-l3.md) the pre-injection error wandered 0.81
edge at typical and the ring was not held at ff (592.5 MHz against 600). The tune's code
was right for the ring as the tune read it, and wrong for the ring the loop ran.

**Cause.** With `fast` low, starting the ring moves its rails by a few hundred mV, and the
legs' gate-drain capacitance puts that charge on the filtered vbn and vbp, which can only
lose it through the filter resistors (about 0.5 us). Three runs of the loop bench's tune
deck at tt_025C_1v80 (schematic, REF on, PPI on, band 2 code 774, ring released at 40 ns,
16 reference periods) show it. The table gives the ring's frequency over single reference
periods after the release.

| run | fast | 60 ns | 100 ns | 160 ns | 240 ns | 320 ns | vbn after the start |
|-----|------|-------|--------|--------|--------|--------|---------------------|
| x1  | high throughout        | 594.74 | 592.21 | 591.62 | 591.54 | 591.58 | returns within 60 ns |
| x2  | falls at 150 ns        | 594.74 | 592.21 | 591.30 | 591.27 | 591.32 | returns within 60 ns |
| x3  | low throughout         | 600.77 | 600.61 | 600.36 | 599.99 | 599.63 | +2.7 mV, 0.03 mV less each 20 ns |

With the bypass the start's tail is gone after about 100 ns and the fall of `fast` moves
the ring by -0.33 MHz (2.4 LSB) within one period. With the filter in use from the start
the ring runs 9 MHz fast and drifts down by about 0.09 MHz a period for microseconds. The
tune passes started the ring with `fast` low, so they read it with the kick on its bias,
and the loop then chased the ring down through the whole run.

**Fix.** The loop bench starts the ring as the sequencer does: the bias bypassed while the
ring starts (CTRL.fast high), `fast` falling at REF edge 7, four periods before the first
pulse at edge 11, so the filter is in use through acquisition and lock. The tune passes run
with the bypass. The start pass runs the loop's first periods with injection off (release,
the fall of `fast`, up to the first pulse) and reads the ring's frequency over the two
periods before the first pulse; the code moves along K by the difference from 600 MHz, and
the release moves by the phase that the ring gains at the new code before the first pulse.
Run l4 (this fix with a second start pass at the moved code) read 599.96, 599.83 and
600.11 MHz there at ff, ss and tt, against 601.8, 601.4 and 602.7 MHz at the tune's code.
