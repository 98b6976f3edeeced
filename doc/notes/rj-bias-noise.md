# rj: the bias's noise sets the integer-mode jitter, 10 to 20 ps against 10 (open)

**Failure.** model/rj_budget.py at each corner's own 600 MHz code and beta from ring_inject.sp,
the bias filter in (`fast` low, as in lock), schematic, ring loaded by tiavo_ring_load, gave
the integrated random jitter below (10 kHz to 25 MHz, ps rms, runs build/rjfix/before_*).

| corner       | band, code | beta  | ring | reference | bias and DAC | of which the DAC legs | total |
|--------------|------------|-------|------|-----------|--------------|-----------------------|-------|
| tt_025C_1v80 | 2, 745     | 0.465 | 0.77 | 0.40      | 14.50        | 2.34                  | 14.53 |
| ss_125C_1v71 | 4, 340     | 0.458 | 0.70 | 0.40      | 10.34        | 1.48                  | 10.37 |
| ff_n40C_1v89 | 1, 747     | 0.436 | 0.90 | 0.39      | 19.50        | 3.48                  | 19.53 |

At beta 0.4 the totals were 17.6, 12.3 and 21.8 ps. The ring's own noise is well inside its
line: free-running L(1 MHz) is about -108 dBc/Hz against -95.

**Cause.** The ring's frequency follows vbn and vbp closely (3.3 GHz/V and -1.15 GHz/V at
typical), and tiavo_bias passed its own noise to them below a filter corner of about
300 kHz. Flicker of the diode MN1 gave 82% of the frequency noise at 10 kHz, and the thermal
noise of RFN (about 310 kohm) 62% at 1 MHz. The injection removes frequency noise only as a
first-order high-pass at its bandwidth (about 4 MHz), so below it the output phase noise is
the frequency noise times (2 pi (1 - beta/2) / (beta f_ref))^2, flat from 10 kHz up to the
filter corner.

**Attempt 2 (not kept).** The filter corner was moved below the band, near 4 kHz on vbn and 6 kHz on vbp, with
more capacitance and more resistance. Once the corner is under 10 kHz, the in-band noise of
the resistor falls as 1/(R C^2) and the core's flicker as the square of the corner.

| node | resistor (xhigh_po, w 0.35)   | MIM             | MOS gate under the MIM       | ring gates | total   |
|------|-------------------------------|-----------------|------------------------------|------------|---------|
| vbn  | 4 x 100 um, about 2.7 Mohm    | 4.7 pF, 2304 um2 | NMOS 40 x 5/5, about 7 pF   | 1.2 pF     | 13 pF   |
| vbp  | 4 x 100 um, about 2.7 Mohm    | 2.3 pF, 1152 um2 | PMOS 24 x 5/5, about 4.5 pF | 3.7 pF     | 10.5 pF |

The MIM grew from 968 to 3456 um2 (2488 um2 added). The MOS capacitors sit under the MIM and
take no area of their own. The bypass was also closed while en is low, and the output clamps
MNOFO and MPOFO were removed: their leakage through megohms would have moved vbn by more than a
fine LSB at ss_125C_1v71. The core was unchanged, and the DC operating point with the filter in
moved by at most 23 uV on vbn and vbp, with leg currents within 0.03% at every corner.

The table gives the figures with that filter (runs build/rjfix/after2_*, same codes and beta).

| corner       | ring | reference | bias and DAC | of which the DAC legs | total |
|--------------|------|-----------|--------------|-----------------------|-------|
| tt_025C_1v80 | 0.82 | 0.40      | 3.64         | 2.53                  | 3.76  |
| ss_125C_1v71 | 0.79 | 0.40      | 2.45         | 1.65                  | 2.60  |
| ff_n40C_1v89 | 0.92 | 0.39      | 5.24         | 3.62                  | 5.33  |

With the MIM alone (no MOS capacitors, runs build/rjfix/after1_*) the totals were 5.60, 3.76
and 8.18 ps. The DAC legs' own noise is now as large as what is left of the bias, and at
ff_n40C_1v89 it alone exceeds the 3 ps line of the budget. Assuming it is flicker, about three
times the legs' gate area would bring it near 2 ps. The legs belong to the ring, whose sizes
the loop is tuned on, so they are unchanged.

The larger capacitance had side effects, each in its own note: a DAC step kicks the
filtered bias for tens of microseconds (doc/notes/bias-dac-kick.md), and the bypassed bias
recovers slowly from the ring's start (doc/notes/bias-start-recovery.md).

Note that rj_budget reads the ring's gains 8 ns after the ring starts, with the bias still
recovering from the start kick through the larger capacitance. The gain to vbp it printed fell
from -1154 to -892 MHz/V at typical and the gain to vbn rose from 3327 to 3603 MHz/V. With the
gains held at the values of the runs before the fix (runs build/rjfix/kfix_*), the totals are
3.61, 2.50 and 5.21 ps, so the result does not hang on that reading.

**Why it was not kept.** With the low-corner filter, the ring bench's supply-ramp start
(benches/ring.sp, `ramp_start_mhz`, R7) found no oscillation 1.045 us into the run at
ss_125C_1v71 (run.sh run, schematic), so the locked ring rows could not be measured, and the
ring's frequency step when `fast` falls 0.3 us after the start was -3.01 LSB at ss against 2
(benches/blocks/ring_fast.sp). The bias was returned to the 300 kHz filter of attempt 1, whose
figures above stand. The row stays open in signoff/pending. A third attempt has to keep the
start from a supply ramp: for example the low corner only on vbn with the bypass held through
calibration, or a filter whose resistor is switched in after the bias has settled.
