# rj: the bias's noise sets the integer-mode jitter, 10 to 20 ps against 10 (open; candidate fix in attempt 3)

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

**Attempt 3 (candidate, build/rj3).** Only the vbn filter was changed, because vbn carries
most of the noise. With the attempt 1 filter and the m3 ring gains, the bias through vbn alone
gave 10.6 ps at tt_025C_1v80 and through vbp alone 3.0 ps (12.6 ps together,
build/rj3/explore/base_tt). The changes to tiavo_bias are listed below.

- RFN is 6 x 220 um of xhigh_po (w 0.35) in place of 42 um, about 9.7 Mohm at typical (8.3 at
  ff_n40C_1v89, 11.2 at ss_125C_1v71). With the unchanged 1 pF CFN and the 1.2 pF of ring
  gates the corner is near 7 kHz and the time constant about 21 us. The capacitance that the
  core carries while `fast` is high is the same as in attempt 1, so the supply-ramp start and
  the recovery from the ring's start kick are unchanged.
- The vbn bypass is closed while en is low (bypn = fast OR enb, as in attempt 2), and the
  clamp MNOFO is removed. Its 27 pA at ss_125C_1v71 would have moved vbn by about 0.3 mV
  through the new resistor.
- Half-size dummies on vbn (NMOS w 0.5 on bypnb, PMOS w 0.5 on bypn, drain and source on vbn)
  take back the bypass's charge. Without them the bypass left vbn 0.13 to 0.24 mV low when
  `fast` fell (3 to 7 fine LSBs), and the 21 us time constant held that through the reading
  of ring_fast.sp. With them vbn moved by at most 7 uV 0.25 us after the fall at every corner
  (tiavo_bias with a replica of the ring's legs, build/rj3/explore/fall_a1_* and fall_cand_*).
- vbp, the core and the start-up circuit are unchanged.

The resistor grows from 42 to 1320 um, eight small transistors are added and MNOFO is removed.
No MIM is added.

The jitter was estimated with model/rj_budget.py at each corner's 600 MHz band and code from
the m3 model bench (the ring differs from m3 only in comments) and the m3 beta, schematic,
bias filter in (runs build/rj3/runs/rj_*). The table gives the figures in ps rms, with the m3
total before the change.

| corner       | band, code | beta   | ring | reference | bias and DAC | of which the DAC legs | total | m3 total |
|--------------|------------|--------|------|-----------|--------------|-----------------------|-------|----------|
| tt_025C_1v80 | 3, 469     | 0.5011 | 0.68 | 0.42      | 6.08         | 1.96                  | 6.13  | 12.79    |
| ss_125C_1v71 | 4, 659     | 0.3988 | 0.73 | 0.37      | 5.84         | 1.51                  | 5.89  | 11.87    |
| ff_n40C_1v89 | 2, 405     | 0.4972 | 0.77 | 0.41      | 7.75         | 2.78                  | 7.80  | 16.06    |

The ring's gains that rj_budget read moved by less than 0.2% from m3, so the result does not
rest on the recovery reading of attempt 2. The row meets 10 ps at the three corners, with 2.2
ps of margin at ff_n40C_1v89.

The ring bench (benches/ring.sp through run.sh, folders build/rj3/src/build/blocks/ring_*)
gave the figures below. Against the runs with the present bias (build/ring_r2_*.out) the
frequencies agree within 0.05 MHz and edge_err within 0.03 ps, and ramp_start_mhz moved by at
most 3.2 MHz.

| corner       | fmin, MHz | fmax, MHz | band, code | f600, MHz | edge_err, ps | latch_start, MHz | ramp_start, MHz |
|--------------|-----------|-----------|------------|-----------|--------------|------------------|-----------------|
| tt_025C_1v80 | 291.60    | 851.78    | 3, 474     | 599.97    | 0.52         | 278.48           | 285.82          |
| ss_125C_1v71 | 267.87    | 740.46    | 4, 661     | 600.07    | 0.44         | 258.20           | 228.71          |
| ff_n40C_1v89 | 325.97    | 983.10    | 2, 413     | 600.03    | 0.98         | 309.67           | 323.94          |

The step when `fast` falls (benches/blocks/ring_fast.sp, limit 2 fine LSBs) and the bias
settling (benches/blocks/bias_settle.sp) are compared in the next table with the present bias
run on the same ring (build/rj3/base/build/blocks).

| corner       | fast step, LSB | present bias | vbn step, mV | bias_settle_us | present bias | bias_mw |
|--------------|----------------|--------------|--------------|----------------|--------------|---------|
| tt_025C_1v80 | +0.63          | -0.26        | +0.016       | 2.28           | 2.83         | 0.210   |
| ss_125C_1v71 | -0.57          | -0.92        | -0.015       | 1.87           | 2.19         | 0.210   |
| ff_n40C_1v89 | +0.11          | -0.39        | +0.004       | 2.66           | 3.35         | 0.216   |

**What the candidate leaves open.** Three effects are outside the windows of these benches.

1. The junctions of the bypass and its dummies leak into vbn, and the resistor turns that
   into an offset. With the filter in, vbn sits below vbnc by 120 uV at ss_125C_1v71 (2.6
   fine LSBs), against 8 uV with the present bias, and 10 uV above it at the other two corners
   (op of the bias with the leg replica, build/rj3/explore/dc_cand_*). The offset builds up
   with the filter's time constant (21 to 24 us) after `fast` falls, so ring_fast.sp, which
   reads 3 us later, does not see it. The loop must track it as a slow drift.
2. DAC steps now kick vbn for tens of microseconds, as in doc/notes/bias-dac-kick.md, but
   with the small capacitance the kick is as large as with the present bias. Switching d9 on
   moves vbn by +3.6 mV at its peak, +2.9 mV 5 us later and +0.6 mV 40 us later at
   tt_025C_1v80, about 97, 77 and 16 fine LSBs (build/rj3/explore/kick_*). The sequencer
   keeps `fast` high only in S_BIAS (rtl/tiavo_seq.sv), so the SAR in S_CAL would read its
   trials with this on the bias. `fast` must stay high through S_CAL.
3. A dump-leg bit kicks the other way. Switching d5 (32 fine LSBs) on moves vbn by -136 uV
   at its peak and -97 uV 5 us later at tt_025C_1v80 (-3.6 and -2.6 LSBs, 11% and 8% of the
   step), and by -168 and -108 uV at ff_n40C_1v89 (15% and 9%). With the present bias it
   falls to -28 uV after 1 us and is gone 5 us later. Tracking steps and the 31.25 kHz spread
   profile therefore see a DAC gain about 8 to 15% low above the filter corner
   (build/rj3/explore/kickd5_*).

**Should it be kept.** It meets the row at every corner and keeps the supply-ramp start and
the `fast` step within their limits. It should be adopted only together with a sequencer that
holds `fast` high through S_CAL, and after the model bench has been run at the three corners
with it to check the spread depth and the lock time against the slower kicks. Until then the
row stays open. If the leakage offset at ss_125C_1v71 is judged too large, RFN of 4 x 220 um
(about 6.5 Mohm) halves it and gave about 6.9, 6.5 and 8.9 ps (bias and legs,
build/rj3/explore/b1_*, m3 ring gains, not a full rj_budget run).
