# bias: the larger filter capacitance slows the bypassed bias after the ring starts (open)

This was met with the low-corner filter of attempt 2 in doc/notes/rj-bias-noise.md, which
was not kept; the bias in use has the 300 kHz filter.

**Failure.** With the filter of doc/notes/rj-bias-noise.md, ring_fast.sp reads a step of
-3.01 fine LSBs at ss_125C_1v71 (vbn -0.088 mV), against a limit of 2. It reads -1.73 at
tt_025C_1v80 and -1.47 at ff_n40C_1v89. The same deck with the MIM alone (no MOS
capacitors) reads -2.86 at ss_125C_1v71. The 600 MHz code that the deck finds moves from 340
to 375 at ss_125C_1v71, from 745 to 758 at tt_025C_1v80 and from 748 to 753 at ff_n40C_1v89,
although the DC bias with the filter in is within 23 uV of the former.

**Cause.** The ring's start kicks vbn and vbp through the legs' gate-drain capacitance, and
with `fast` high the core must now recover about 13 pF and 10.5 pF instead of 2.2 pF and
4.7 pF. At ss_125C_1v71 the ring still runs 0.55 MHz (6 LSB) fast 0.3 us after its start,
where ring_fast.sp lets `fast` fall, and the filter holds that state. Ring decks that read
the frequency 20 to 36 ns after the start read the unrecovered bias as well.

A copy of ring_fast.sp with `fast` falling 2 us after the start, read 3 us later
(build/rjfix/rf_late_ss), gives -0.54 LSB at ss_125C_1v71 (vbn -0.019 mV, vbp -0.030 mV).
The sequencer starts the ring at the beginning of S_BIAS and lets `fast` fall after bwait
(500 reference cycles, 10 us by default).

**Fix (not done).** Either the bias recovers from the start within about 0.2 us (a core of
lower impedance, at more current), or the ring decks start the ring and let the bias settle
for about 2 us before they read the frequency or let `fast` fall.
