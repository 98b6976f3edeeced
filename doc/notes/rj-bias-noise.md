# rj: the bias's noise set the integer-mode jitter at 10 to 20 ps against 10 (met with the vbn filter of attempt 4)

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

**Attempt 4 (adopted, runs rj4).** The vbn filter of attempt 3 is in spice/tiavo_bias.sp as
that attempt describes it: RFN as six 220 um segments of xhigh_po (w 0.35), the vbn bypass
closed while en is low (bypn = fast OR enb, from a NOR2 and an inverter), the half-size
dummies on vbn, MNOFO removed, and vbp, the core and the start-up unchanged. The sequencer
already held `fast` high through S_CAL as well as S_BIAS (rtl/tiavo_seq.sv since R37), so it
was not changed. The logic bench fails only its listed miss, supply_step (1 failure in 20
cases, Verilator).

The model carries the bias as two RC states (R40). benches/blocks/bias_tau.sp, the bias with
the legs' replica of bias_step.sp at the kick deck's band and code, gives each time
constant from a 5 fC pulse into vbn or vbp read against a run without it (about 20 s of CPU).
The table gives them with the single-pole fit's largest error.

| corner       | tau vbn, us | tau vbp, us | fit error, % |
|--------------|-------------|-------------|--------------|
| tt_025C_1v80 | 22.3        | 0.650       | 0.009        |
| ss_125C_1v71 | 26.7        | 0.728       | 0.036        |
| ff_n40C_1v89 | 18.4        | 0.567       | 0.091        |

The share of each class of code step in each state is a least-squares fit of the two decays
to ring_kick.sp's windows (group step for the low bits, carry step for the high bits, both
downwards; an upward step takes the opposite sign). At tt_025C_1v80 the vbn state takes
0.099 of K a code for the low bits and the vbp state 0.060, and the vbn state's part of the
group step, 0.24 MHz, agrees with the deck's own vbn reading at its end window (97 uV, about
0.26 MHz through the ring's gain). `make bias-kick-long` runs the kick and bias decks at tt for the
model's share, then benches/blocks/ring_kick_long.sp, the carry step read for 40 us of ring
and bias, and prints the two side by side. It ran the long deck on the figures a model-bench
run had left in build/model at first, one bench reading another's output, and now runs its
own short decks in its folder. It costs about three hours of CPU and has not been run, so the 40 us comparison is
not recorded yet. A copy of the deck cut to 1.2 us (build/rj4/kl_smoke.sp, tt_025C_1v80,
298 s of CPU) read the step's share within 0.33 fine LSB of the model from 100 to 580 ns
after the step (6.79 against 6.64 LSB at 100 ns, 5.30 against 5.60 at 580 ns), which checks
the vbp state and the start of the vbn one only.

Every figure below comes from the extracted ring (the merged extraction of build/layout), by
hand runs with the kit's ngspice init. The model bench ran whole at each corner
(`benches/model.py --corner CORNER`, folders build/rj4/m4_CORNER). At tt and ss it ran with
the one-state kick fit, and the two-state figures come from its deck logs again
(`--params-only --reuse`, which adds bias_tau.sp) and the model on that file with the run's
rj_integer (build/rj4/params2_CORNER.txt); the ff run had the two-state model. The ring
bench and ring_fast.sp ran through run.sh (folders build/blocks/ring_CORNER and
ring_fast_CORNER), and the loop bench as `benches/loop.py --corner CORNER --tag rj4
--serial-decks` (folders build/loop/CORNER_rj4).

The random jitter is an estimate of model/rj_budget.py from .noise and the ring's ISF, at
the 600 MHz band and code of the model bench's ring deck and the beta of its ring_inject.sp,
in ps rms over 10 kHz to 25 MHz. The last column is CI run C18 with the former filter.

| corner       | band, code | beta   | ring | reference | bias and DAC | of which the DAC legs | total | C18   |
|--------------|------------|--------|------|-----------|--------------|-----------------------|-------|-------|
| tt_025C_1v80 | 3, 739     | 0.4889 | 0.59 | 0.41      | 5.36         | 1.65                  | 5.41  | 11.65 |
| ss_125C_1v71 | 5, 489     | 0.3889 | 0.63 | 0.37      | 4.97         | 1.22                  | 5.02  | 10.39 |
| ff_n40C_1v89 | 2, 634     | 0.5089 | 0.66 | 0.42      | 6.31         | 2.23                  | 6.36  | 13.79 |

rj_integer meets 10 ps at the three corners, with 3.6 ps of margin at ff_n40C_1v89. The
stretch row (7 ps) is met as well.

The next table holds the ring bench's rows and the other block figures against CI run C18
(extracted ring, former filter). The start-up figures are ring_start.sp's in the model bench.

| corner       | fmin, MHz (C18) | fmax, MHz (C18) | edge_err, ps (C18) | latch_start, MHz (C18) | ramp_start, MHz (C18) | bias_settle_us | bias_mw |
|--------------|-----------------|-----------------|--------------------|------------------------|-----------------------|----------------|---------|
| tt_025C_1v80 | 271.22 (271.21) | 787.95 (787.94) | 3.65 (3.66)        | 267.3 (268.1)          | 262.9 (265.0)         | 2.21           | 0.243   |
| ss_125C_1v71 | 252.13 (252.12) | 686.91 (686.90) | 2.05 (2.04)        | 250.2 (250.4)          | 200.5 (200.7)         | 1.83           | 0.243   |
| ff_n40C_1v89 | 301.04 (301.03) | 904.36 (904.35) | 4.17 (4.15)        | 293.7 (294.4)          | 306.9 (306.9)         | 2.59           | 0.251   |

The step of ring_fast.sp when `fast` falls (limit 2 fine LSBs) was also run with the bias of
commit 3129ae1, before the change, on the same extracted ring (build/rj4/base).

| corner       | band, code | fast step, LSB | before the change | vbn step, mV | vbp step, mV |
|--------------|------------|----------------|-------------------|--------------|--------------|
| tt_025C_1v80 | 4, 409     | +1.19          | +0.47             | +0.022       | -0.069       |
| ss_125C_1v71 | 5, 724     | +9.38          | +8.94             | +0.124       | -0.631       |
| ff_n40C_1v89 | 3, 269     | +1.14          | -0.02             | +0.028       | -0.011       |

The fast step misses its limit at ss_125C_1v71 with 9.38 LSB, and it missed it before the
change as well (8.94 LSB): vbp, which this attempt leaves as it was, moves by -0.63 mV in
both. The deck lets `fast` fall 0.3 us after the ring's start, before the bypassed bias has
recovered from the start kick at ss. A copy with the fall 2 us after the start reads -0.15
LSB there with this attempt's bias (build/rj4/rf_late.sp). The miss is therefore the deck's
timing and not this attempt's, and it is kept in doc/notes/ring-fast-ss.md. At tt and ff the
new filter adds 0.72 and 1.16 LSB to the step, within the limit.

The model bench's rows are given next, with the two-state kick (C18 in parentheses).

| corner       | lock_us       | spread_pct      | peak_reduction_db | jitter_spread_ps | track_bw_mhz  |
|--------------|---------------|-----------------|-------------------|------------------|---------------|
| tt_025C_1v80 | 104.8 (105.1) | 0.5001 (0.4998) | 11.92 (11.83)     | 38.25 (37.24)    | 0.164 (0.179) |
| ss_125C_1v71 | 104.8 (104.8) | 0.4995 (0.4996) | 11.83 (11.86)     | 46.52 (42.76)    | 0.218 (0.261) |
| ff_n40C_1v89 | 105.1 (105.1) | 0.5000 (0.4999) | 11.95 (11.90)     | 34.91 (36.43)    | 0.207 (0.187) |

With the one-state fit the tt and ss runs read jitter_spread_ps 35.86 and 43.10. The two-state
kick adds 2.4 and 3.4 ps there, and every row stays within its limit.

The loop bench on transistors gave the figures below against hand run f1 (the former filter).

| corner       | tune band, code (f1) | fast_step_lsb (f1) | locked (f1) | spur_dbc (f1)   | step_err_pct (f1) | loop_run_s |
|--------------|----------------------|--------------------|-------------|-----------------|-------------------|------------|
| tt_025C_1v80 | 4, 281 (4, 281)      | +3.12 (-0.08)      | 1 (1)       | -34.66 (-33.59) | 135.7 (126.2)     | 1069       |
| ss_125C_1v71 | 5, 656 (5, 658)      | +9.40 (+7.83)      | 1 (1)       | -26.60 (-26.32) | 121.6 (117.7)     | 1363       |
| ff_n40C_1v89 | 2, 689 (2, 689)      | +1.15 (-2.79)      | 1 (1)       | -32.80 (-35.02) | 38.8 (31.7)       | 1689       |

The loop locks at every corner on transistors and in the model run, with a correction of the
right sign. The spur at ss_125C_1v71 still misses -30 dBc, as it did with the former filter
(tiavo:spec:ref_spur). At ff_n40C_1v89 the spur rose by 2.2 dB and still meets. step_err_pct
still misses 20 % (tiavo:spec:agreement). Its model run now carries the two-state kick, and
the figure moved by 9.5, 3.9 and 7.1 points.
fast_step_lsb is the tune's own reading of the fall with REF running, which tracking takes
up. It grew by 3.2 LSB at tt and 1.6 LSB at ss, where ring_fast.sp gives 0.72 and 0.44 LSB
more than the former bias.

The slower vbn filter also turns the leakage of its bypass into an offset, as attempt 3
found: an operating point of the bias with the legs' replica at ss_125C_1v71 (band 5 code
724, build/rj4/dcfast) puts vbn 120 uV lower with `fast` low than with it high, while vbp
does not move. It builds up over about 27 us after the fall, outside every deck's window,
and the loop tracks it as a slow drift of about 0.2 MHz (3 fine LSBs through the ring's
1.64 GHz/V at ss).

**Verdict.** No row that met before misses with this filter: the loop locks at every corner,
the ring's range, edge spacing and both starts are within 2.1 MHz and 0.02 ps of C18, the
spread depth and lock time hold, and the fast step meets at tt and ff and misses at ss by
the deck's timing, with either filter. The filter is adopted, and rj_integer meets 10 ps at
every corner in the model bench's figures (5.41, 5.02 and 6.36 ps, run rj4), so its row
leaves signoff/pending until CI confirms it. R40 stays open until the 40 us comparison of
`make bias-kick-long` is recorded.
