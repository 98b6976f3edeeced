# rtl: the DAC left the calibrated code at the hand-over to acquisition

**Failure.** At the end of calibration the DAC went back to the tracking code's reset value
for three REF lows before it took the calibrated code. In the logic bench's
cold_start_typical case (tests/cases/model_tt.txt, model) the DAC held the SAR's result,
469, through the PPI step, then read 512 from 84261 ns and the final code, 459, from
84321 ns. The bias filter was also in use
through the whole calibration, because bias_fast was high in BIAS only, so every SAR step
moved the DAC with the filter in. With a vbn filter near 7 kHz each such step kicks the
ring's bias for about 21 us, as acquisition begins (R37).

**Cause.** The DAC took the calibration's code only while cal_busy was high. cal_busy fell
on the same edge as cal_done, while the sequencer's load reached track_code one REF cycle
later and dac_track one cycle after that, so the DAC took dac_track while it still held 512.
The calibration's last PPI step also moved only best, not the code on the DAC, so the
calibrated code first reached the DAC through the tracking path.

**Fix.** The PPI step moves the calibration's code with best, so the final code is on the
DAC from cal_done on. The DAC follows the calibration's code for as long as the sequencer
is in CAL. At cal_done the sequencer loads the tracking code and stays in CAL for three
more cycles, until dac_track carries the same code. bias_fast is high in BIAS and CAL and
falls on entry to ACQ, so the DAC keeps one value across the fall. The PRESET load at the
end of BIAS (PRESET bit 13) waits the same three cycles before ACQ. Manual mode is
unchanged. The logic grows from 8005 to 8038 cells (`make -C rtl synth`). This is the
sequencer that doc/notes/bias-dac-kick.md and rj-bias-noise.md ask for before a slower vbn
filter is adopted.

Calibration now runs with the bypass on. When fast falls the ring moves by fast_step_mhz
(-0.81 MHz in the typical set, -1.01 MHz in the slow set), and tracking takes that out
after acquisition. The calibrated codes and K_ff moved, because the SAR now runs without
the filtered bias's kicks and without the bypass's offset. In the typical set the codes
moved from 459..464 to 445..470 (band 3), and K_ff from 745..819 to 819 in every case (ring
824..828). In the slow set the codes moved from 657..689 to 656..662 (band 4), and K_ff
from 1024..1092 to 1170..1260 (ring 1162), inside the bench's limit of 25 % either side.
Lock from reset moved from 104.7..105.4 us to 104.8..105.5 us. No parameter set and no
check of the bench was changed.

**Check.** The logic bench asserts in every case that with bias_fast low the DAC moves only
by tracking or feed-forward steps. A move is allowed when the DAC's new value is that of
dac_track, its old value was dac_track's before, and no load of the tracking code that
changed it is behind the new value. A tracking step is a REF edge with step_up or
step_down and no load. A change of the feed-forward term round(m K_ff) is a feed-forward
step, which includes its fall to zero when a loss halts the profile. Each other move is
counted as a jump, and a case with a jump fails. A restore of the code saved at m = 0 after
a loss in spread counts as a jump when it changes the code. In slip_spread it did not
(473 to 473). The check was tightened later, with the restore itself
(doc/notes/rtl-spread-restore.md).

The bench was run three times (`make -C model logic`, Verilator, 2.2 to 3.0 s of CPU for the
17 cases after a build of about one minute).

The table lists the three runs.

| logic | cases failed | DAC jumps |
|---|---|---|
| before the fix (commit eda1c71) | 16 of 17 | 17 in each cold start (15 calibration steps, 2 at the hand-over) |
| eda1c71 with bias_fast also high in CAL (a copy, not committed) | 15 of 17 | 1 in each cold start, 512 to the code |
| the fix | 1 of 17 (supply_step, as before) | none |

In the second run each case that calibrated failed on the hand-over alone, for example
cold_start_typical with 512 to 470 at 84321 ns, with dac_track just loaded. supply_step
showed a second jump (530 to 438) at its recalibration after the second loss. ring_dead
(no calibration completes) and manual_mode (fast high by CTRL) passed. The fixed logic in
Icarus (`make -C model logic-icarus`, 100 s of CPU) gave the same verdicts and no jump.

The model run of `make run` (benches/model.py on the recorded parameter sets, model) gave
the figures below, with those of commit eda1c71 in parentheses.

| figure | typical set | slow set |
|---|---|---|
| lock_us | 105.5 (105.1) | 104.8 (105.1) |
| jitter_spread_ps | 36.09 (35.78) | 33.47 (33.92) |
| peak_reduction_db | 11.88 (11.91) | 11.88 (11.90) |
| spread_pct | 0.4999 (0.4999) | 0.4998 (0.5000) |
| track_bw_mhz | 0.171 (0.231) | 0.164 (0.179) |
| model_assert_failures | 0 (0) | 0 (0) |

The model bench with the block decks was not run at the corners after the fix.
