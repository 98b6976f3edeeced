# ring: a one-code step of the DAC kicked the filtered bias

**Failure.** In loop run l4 at ff_n40C_1v89 one tracking step of the DAC, 805 to 804 (d0
off), moved the locked ring's pre-injection error from +0.65 to 0.0 edge within four
reference periods, as a frequency step of about 1.2 MHz would, where one LSB is 0.17 MHz. In
run l3 at typical, 774 to 775 (d0 on) moved it by +1.1 edges. The lock verdict's phase
wander (0.5 edge) failed on such steps.

**Cause.** A leg switched off leaves its mirror device in triode with its drain pulled
down, and the series stacks of the three lowest bits (8, 4 and 2 units of gate area for
1/8, 1/4 and 1/2 U of current) move every inner node when they switch. The gate charge that
moves goes onto vbn and vbp, which the bias filter holds at high impedance, and leaves
through the filter resistors over about 0.5 us, so a one-code step arrives as a kick of
several LSB that decays through the lock window (doc/notes/bias-dac-kick.md gives the same
mechanism for the top bit).

**Fix.** The six lowest bits steer their current instead of switching it off: a dump
switch on each NMOS leg to vdd and on each PMOS twin to vss, driven by the bit's inverse, so
each leg stays in saturation in both states and only its drain moves. This costs about
13 uA a side at full scale of those bits. The upper four bits change only at calibration and
across the profile's carries, and keep their single switch.
