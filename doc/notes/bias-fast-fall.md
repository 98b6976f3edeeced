# bias: the ring's start and the off-state clamps moved the filtered bias

**Failure.** With fast low from the start, the ring read 551 MHz at a code that the bypassed
bias put at 581 MHz, and vbn moved by about 2% within a microsecond, so every loop run kept
the filter bypassed. Once the ring was started with fast high and fast fell with the ring
running, ring_fast.sp still read a step of -2.03 fine LSBs at ss_125C_1v71 (vbp up 0.27 mV).

**Cause.** Starting the ring moves its starved rails by a few hundred mV, and the legs'
gate-drain capacitance couples that step into vbn and vbp; with the filter in, the charge
leaves through 240 and 114 kohm, a time constant near 0.6 us. The ring's steady switching
puts no net charge on the filtered lines. What remained at ss was DC: the off-state clamps
(MPOFO on vbp, MNOFO on vbn, L 0.15) leaked about 2 nA at 125 C, which the filter resistors
turned into the shift.

**Fix.** The sequencer starts the ring while fast is high and lets it fall with the ring
running. The clamps are L 1, which brings the ss step to -0.86 LSB (vbp 0.01 mV). The start
kick is still slow to clear with fast high: f at the 600 MHz code is about 1% lower 0.2 us
after the start than over 20 to 25 ns, where the ring decks read it.

With the low-corner filter of attempt 2 in doc/notes/rj-bias-noise.md (about 2.7 Mohm), the
L 1 clamps' leakage (about 27 pA at ss_125C_1v71 by .op) would have moved vbn by about 70 uV,
so that attempt removed them. It was not kept, and the L 1 clamps stand.
