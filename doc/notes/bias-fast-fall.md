# bias: the ring's start, not its switching, moved the filtered bias

**Failure.** With fast low from the start, the ring read 551 MHz at a code that the bypassed
bias put at 581 MHz, and vbn moved by about 2% within a microsecond, so every loop run kept
the filter bypassed.

**Cause.** Starting the ring moves its starved rails by a few hundred mV, and the legs'
gate-drain capacitance couples that step into vbn and vbp. With the filter in, the charge
sits on the MIM capacitors and leaves through 240 and 114 kohm, a time constant near 0.6 us.
In steady state the ring's switching puts no net charge on vbn or vbp: ring_fast.sp runs the
ring at its 600 MHz code with fast high, lets fast fall at 0.3 us and compares f over 64
periods before the fall and 3 us later.

**Fix.** The ring is started while fast is high (BIAS, then CAL, as the sequencer runs) and
fast falls with the ring running, after which the step is a fraction of an LSB (fast_step_lsb
in ring_fast.sp). The start kick is still slow to clear with fast high: f at the 600 MHz code
is about 1% lower 0.2 us after the start than over 20 to 25 ns, where the ring decks read it.
