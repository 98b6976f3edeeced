# rtl: a PRESET written before leaving auto mode was lost

**Failure.** The first register block with the sequencer was compared with the previous
logic, cycle by cycle, under the same random register writes in manual mode. The tracking
code differed from the first cycles on (512 against the 600 written). The comparison
wrote PRESET before clearing CTRL.auto, as the loop bench does, because CTRL now resets
with auto set.

**Cause.** In auto mode the tracking code is loaded by the sequencer only, so the PRESET
write made while the sequencer was still in BIAS was ignored.

**Fix.** A PRESET write during BIAS loads the tracking code and the band as in manual
mode. Later states ignore it, because the sequencer owns the code there. The comparison
then ran 100,000 cycles with 1,603 random writes (acquisition, walk, spread, feed-forward
and tracking all exercised) with no mismatch in sel, w, the enables, the pointer, the step,
acquired or the tracking code, and with dac and band equal half a cycle later, on REF low.
