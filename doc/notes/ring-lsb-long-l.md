# ring: long-L devices did not divide the unit current

**Failure.** The three DAC bits below one unit (U/2, U/4, U/8) were first single devices of
the unit's width with L = 1, 2 and 4 um. At vbn from the bias, with 0.25 V on the drain
(typical), they carried 1.26, 0.83 and 0.45 uA against 1.64 uA for the unit: 0.77, 0.50 and
0.28 of it instead of 0.5, 0.25 and 0.125 (short-channel and halo effects of the L = 0.5
unit do not scale with L). The PMOS twins scaled differently again.

**Fix.** Each sub-unit bit is a series stack of 2, 4 or 8 unit devices on the same gate:
0.77, 0.375 and 0.186 uA, i.e. 0.47, 0.23 and 0.11 of the unit. The small shortfall is a DNL
of under one LSB at the d2..d0 transitions.
