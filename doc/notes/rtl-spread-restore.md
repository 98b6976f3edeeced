# rtl: the restore after a loss in spread moved the DAC with the bias filter in use

**Failure.** A loss of lock in spread loads the tracking code with the code saved at the last
m = 0 (load_src 2) and halts the profile, so the feed-forward term round(m K_ff) falls to
zero on the same REF edge. Both reached the DAC in one step with bias_fast low. The step is
the tracking code's change since m = 0 plus the term, which is about 25 codes at the top of
the triangle (|m| = 0.48 edge) with K_ff 819 and about 38 with 1260. With the filter in use such a step kicks
the filtered bias for tens of microseconds (R37), while the loop acquires again.

The logic bench did not see it. Its DAC-jump check counted a load only when it changed the
tracking code, and took every change of the feed-forward term as an allowed step. In
slip_spread the loss came near m = 0, and the restore was 473 to 473 with the term at zero.

**Cause.** bias_fast was high in BIAS and CAL only. A first loss goes from LOCKED or STOP
straight to ACQ, so the restore and the fall of the term had no bypass. A second loss goes
to CAL and was already covered.

**Fix.** tiavo_seq raises bias_fast with the restore's load and holds it for three REF
cycles, the same wait as the hand-over from calibration in doc/notes/rtl-dac-handover.md.
The load reaches track_code on the next rising edge and dac_track, with the term at zero,
on the one after. The DAC takes it on the REF low that follows, and bias_fast falls on the
third rising edge. Tracking is off in ACQ, which lasts at least until that edge, so
dac_track holds the restored code until bias_fast falls. Acquisition is unchanged and can
load the pointer while bias_fast is still high. When bias_fast falls the ring moves by
fast_step_mhz, as at the hand-over, and tracking takes that out. Manual mode and the second
loss are unchanged. The logic grows from 8038 to 8091 cells (`make -C rtl synth`), and
`make -C rtl lint` is clean.

**Check.** With bias_fast low the bench now counts as a jump every load of the tracking code
that arrives on the DAC, even when it leaves the code where it was. A change of the
feed-forward term is an allowed step only up to ff_max, the term's largest change in one REF
cycle, which the bench derives from DEPTH, PERIOD and the K_ff in use (the steps onto the
top of the triangle and back to zero are the largest, 725 in 2^-20 edge against a slope of
629 with the reset profile). ff_max is 1 code for every K_ff below 22111, which holds in
every case.

The new case slip_spread_moved runs spread for one period, then from the next m = 0 puts a
drift of a quarter of the injection's hold range (1.46 MHz) on the ring for 600 cycles. In
Verilator the tracking code moves from 472 to 466 under it, and the slips of slip_spread
follow before the next m = 0. The case checks that the loss restored the saved code and
that the restore changed it. The loss came with the term at -20 codes, so the DAC moved from
446 to 472.

The case runs last in the list, so on the logic before the fix every other case reads as it
did. With the fix, spread_on_off, which follows slip_spread, locks at code 468 in 104.8 us
instead of 445 in 105.5 us, and still passes. The logic before the fix gave the same change
when the new case ran just before spread_on_off. The model is not set back exactly between
cases, so a case's cold lock moves with what ran before it.

The logic bench (`make -C model logic`, Verilator) was run as follows. CPU times are the
simulation's own, after a build of 35 to 50 s of CPU.

| logic | bench | cases failed | DAC jumps | CPU |
|---|---|---|---|---|
| before the fix | as before, 17 cases | 1 of 17 (supply_step) | none | 4.7 s |
| before the fix | tightened, 18 cases | 3 of 18 (slip_spread, slip_spread_moved, supply_step) | slip_spread 473 to 473 (load, term 0 to 0), slip_spread_moved 446 to 472 (load, term -20 to 0) | 2.8 s |
| before the fix | tightened, load rule off (a copy, not committed) | 2 of 18 (slip_spread_moved, supply_step) | slip_spread_moved 446 to 472 (term -20 to 0) | 2.2 s |
| the fix | tightened, 18 cases | 1 of 18 (supply_step) | none | 2.3 s |

A trace of the fixed logic in both slip cases (a copy of the bench, not committed) showed
bias_fast high for three cycles from the load, the DAC on the restored code (473, and 472
from 446) on the REF low before it fell, and the pointer acquired on that same REF low.

The fixed logic in Icarus (`make -C model logic-icarus`) failed supply_step alone, with no
jump, in 83 s of CPU including its compile. Its slip_spread_moved restored 465 to 473. The
reset test (`make -C rtl reset-test`, Icarus) read unknown_state = 0 and unknown_outputs = 0
in 1.4 s.

`make run` took 25 s of CPU with the model's build. It has no loss in spread, and its figures
did not move. The slow set was run the same way by hand (`benches/model.py --params
tests/cases/model_ss.txt --corner ss_125C_1v71`). The table gives both sets.

| figure | typical set, before | typical set, fix | slow set, before | slow set, fix |
|---|---|---|---|---|
| lock_us | 105.5 | 105.5 | 104.8 | 104.8 |
| jitter_spread_ps | 36.09 | 36.09 | 33.47 | 33.47 |
| peak_reduction_db | 11.88 | 11.88 | 11.88 | 11.88 |
| spread_pct | 0.4999 | 0.4999 | 0.4998 | 0.4998 |
| track_bw_mhz | 0.171 | 0.171 | 0.164 | 0.164 |
| model_assert_failures | 0 | 0 | 0 | 0 |

No ngspice bench was run. The bypass's three-cycle pulse at a loss has not been run on the
transistor bias or in the loop bench.
