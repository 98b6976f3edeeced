# rj: the bias's noise sets the integer-mode jitter, 10 to 22 ps against 10 (open)

**Failure.** model/rj_budget.py at each corner's own 600 MHz code, beta 0.4, the bias filter
in (`fast` low, as in lock), schematic, ring loaded by tiavo_ring_load. The table gives the
integrated random jitter, 10 kHz to 25 MHz, by source (ps rms).

| corner       | ring | reference | bias and DAC | of which the DAC legs | total | bias and DAC, `fast` high |
|--------------|------|-----------|--------------|-----------------------|-------|---------------------------|
| tt_025C_1v80 | 0.87 | 0.37      | 17.54        | 2.72                  | 17.57 | 24.57                     |
| ss_125C_1v71 | 0.79 | 0.37      | 12.25        | 1.68                  | 12.28 | 17.42                     |
| ff_n40C_1v89 | 0.97 | 0.37      | 21.73        | 3.79                  | 21.76 | 29.43                     |

With beta from ring_inject.sp at the corner (0.465 at tt_025C_1v80, 0.458 at ss_125C_1v71,
0.436 at ff_n40C_1v89, each at the code that deck finds for itself) the totals are 14.55,
10.37 and 19.57 ps.

The plan gave the DAC and bias line 3 ps of a 7.1 ps total. The ring's own noise is well
inside its line: free-running L(1 MHz) is -108.4, -109.4 and -107.5 dBc/Hz against -95.

**Cause.** The ring's frequency follows vbn and vbp closely (3.3 GHz/V and -1.17 GHz/V at
typical, from 5 mV offsets), and tiavo_bias passes its own noise to them below its filter
corner of about 300 kHz. At typical the frequency noise is 1.1 kHz/sqrt(Hz) at 10 kHz and
430 Hz/sqrt(Hz) at 100 kHz. Flicker of the 32-unit diode MN1 (8 um^2 of gate) gives 82% of
it at 10 kHz and 64% at 100 kHz, and the thermal noise of RFN (about 310 kohm) 25% at
100 kHz and 62% at 1 MHz. The injection lock removes frequency noise only as a first-order
high-pass at its bandwidth (4.1 MHz at beta 0.4), so below it the output phase noise is the
frequency noise times (2 pi (1 - beta/2) / (beta f_ref))^2, flat from 10 kHz to the filter
corner: -74 dBc/Hz at 10 kHz at typical. A higher beta helps only as that factor: 0.5 gives
about three quarters of the jitter.

**Fix (not done).** The bias needs about 17 dB less frequency noise from 10 kHz to 1 MHz to
bring its own part near 3 ps at ff_n40C_1v89. A filter corner near 10 kHz would do it (the
lock sequence already bypasses the filter while settling), reached with more capacitance
rather than more resistance, whose thermal noise then sets the floor. Several times the
gate area in MN1, MN2 and the PMOS mirror would cut their flicker. The DAC legs' own noise
(2.7 ps at typical, 3.8 ps at ff_n40C_1v89) is in the same line and is then the larger
part: at ff it alone exceeds the line's 3 ps, so the legs need more gate area as well.
