# rtl: the logic stayed locked through a REF outage (R51)

**Failure.** The model with the real logic at tt_025C_1v80 was locked in spread mode (band 3,
code 470), and REF was held low for 5 us and then brought back. `locked` stayed 1 and the
sequencer's state stayed LOCKED through the whole outage, LOSS stayed 0, and the ring ran
free with the profile frozen. Three missing REF pulses left the same.

The logic bench's two new cases, ref_loss_integer and ref_loss_spread, give the same picture
on the logic before the fix (`make -C model logic` with RTL_DIR set to a copy of the
committed rtl/, Verilator). Three missing pulses went unseen in both modes. In integer mode the 5 us outage
also went unseen, and the loop simply carried on. In spread mode the lock detector flagged a
loss 100 ns after REF's return (5100 ns after the first missing pulse), with nothing to tell
an outage from a slip. The bench failed 3 of 20 cases (both new cases and supply_step).

**Cause.** The lock detector, the loss counter and the sequencer are all clocked by REF, so
they stop with it and hold their last state. The only logic on the ring's clock was the
DIV8 Gray counter, which counts and decides nothing. After REF's return the lock detector
may or may not see a loss. The window that spans the outage reads high by the DIV8 cycles
of the outage, but one window out of count is not a loss.

**Fix.** A watchdog (`rtl/tiavo_watch.sv`) runs on DIV8 and times REF by its own toggle, a
REF-domain flop that changes on every REF edge. The toggle is brought into DIV8 through a
two-flop synchroniser, and a 2-bit counter counts the DIV8 cycles since it last changed.
Four DIV8 cycles without a change raise the flag `lost`, and `locked` is gated by it at
once, while the REF-clocked flops are still frozen. The flag crosses back into REF through a
second two-flop synchroniser, and its rise there is the outage event, one REF cycle long.
`lost` is held on the DIV8 side until the REF side has seen it (a third synchroniser), so a
short return is still seen and every outage is counted once. `locked` stays low until the
REF side has cleared as well, by which time the sequencer has left LOCKED.

The sequencer takes the event from ACQ to STOP. In LOCKED and STOP it is a loss on the usual
path: the profile halts, the code saved at m = 0 is restored with the bias bypass in spread
(rtl-spread-restore.md), and the sequencer goes to ACQ, or to CAL after a second loss within
4096 cycles. In ACQ and TRACK acquisition starts again. Each event counts once in LOSS and
sets STATUS bit 11 (ref_lost), a sticky flag cleared as cal_fail and ring_dead are, when
CTRL.auto is cleared and set again, or by reset.

The threshold follows from the DIV8 cycles in a REF period. A running REF changes the toggle
every REF period, and a synchroniser flop that decides late can add one DIV8 cycle to a gap.
The table gives the gaps at the ring frequencies that matter.

| ring | DIV8 cycles a REF period | REF running, DIV8 cycles without a change | three missing pulses, DIV8 cycles without a change |
|---|---|---|---|
| 500 MHz | 1.25 | 1, 2 with a late flop | 4 |
| 597 MHz (bottom of the spread) | 1.49 | 1, 2 | 4 or 5 |
| 600 MHz | 1.5 | 1, 2 | 5 |
| 800 MHz (N = 16) | 2 | 1, 2 | 7 |
| 983 MHz (band 7, code 1023, ff) | 2.46 | 2, 3 | 8 or 9 |
| 1.2 GHz | 3 | 2, 3 | 11 |

Four cycles without a change therefore never fire with REF running up to 1.2 GHz and always
fire on three missing pulses above 500 MHz. At 600 MHz the flag rises 5 to 6 DIV8 cycles
(62 to 73 ns) after the first missing pulse, so on three missing pulses it rises just after
REF's return.

A first form took the event in every state but IDLE and restarted calibration on it in CAL.
It passed the logic bench, but a copy of the bench that printed the watchdog's flag (not
committed) showed it rising with REF running in five cases. It rose in BIAS in four cold
starts (cold_start_slow, sar_threshold, counter_phases_0, counter_phases_3) and in IDLE in
manual_mode, each time while the ring started on the rising bias (280 to 330 MHz when the
flag rose). Below about 400 MHz DIV8 samples the 25 MHz toggle at less than twice its rate,
and a running REF can show four equal samples. After a reset the DIV8 side can also miss
REF's first toggle, because its reset is released two DIV8 edges after the REF side's. The
first form counted those flags in BIAS, so LOSS read 1 and ref_lost was set after a normal
start. DIV8 is a time base only once the ring runs on its calibrated code, so the sequencer
now ignores the event in BIAS and CAL. The logic bench's cold-lock check now includes
STATUS.ref_lost clear at the first lock. With the first form it fails the four cold starts
above (5 of 20 cases with supply_step).

A REF outage during calibration is therefore not seen. A window that spans it reads high and
the code can land wrong. The sequencer then relies on its existing path, in which two failed
lock attempts lead back to CAL. This path has not been run with an outage.

**Check.** The two cases lock from reset on the typical set (tests/cases/model_tt.txt), go to
spread for one period in ref_loss_spread, and then hold REF low for three pulses. After the
loop has locked again and held for 4200 cycles, REF is held low for 250 pulses (5 us). Each
outage must drop `locked` within four reference periods of the first missing pulse and keep
it low through the outage. The sequencer must leave LOCKED within 8 cycles of REF's return
and lock again within 150 us. STATUS.ref_lost must be set and LOSS must rise by exactly one.
Last, ref_lost must clear when CTRL.auto is cleared and set again. The table gives the
figures of `make logic` (run L, the model with the real logic, Verilator), which fails 1 of
20 cases (supply_step, as before).

| case | outage | `locked` fell after the first missing pulse | locked again after REF's return |
|---|---|---|---|
| ref_loss_integer | 3 pulses | 64.6 ns (5 DIV8 cycles) | 20.7 us |
| ref_loss_integer | 250 pulses, 5 us | 71.3 ns (6 DIV8 cycles) | 20.6 us |
| ref_loss_spread | 3 pulses | 62.1 ns (5 DIV8 cycles) | 20.7 us |
| ref_loss_spread | 250 pulses, 5 us | 73.3 ns (6 DIV8 cycles) | 21.3 us |

The other 18 cases print exactly what they printed before the fix. The same bench in Icarus
(`make -C model logic-icarus`) fails supply_step alone. It reads 64.6, 71.3, 63.8 and 61.5 ns,
and 20.6 to 20.7 us, in 72 s of CPU with its compile. A copy of the bench that ran both cases on
eight fixed seeds each (not committed) passed all 16, with `locked` falling 62.1 to 72.9 ns
after the first of three missing pulses and lock again 20.6 to 21.3 us after the return.

The watchdog alone was also run in Icarus on a copy bench (not committed). Each ring
frequency had 16 DIV8 phases, edge jitter of ±0.3 ns and fixed seeds, and each phase ran
20000 REF cycles with REF running, then outages of 1, 2, 3 and 250 pulses. The table gives
the flags with REF running and the phases in which each outage was counted exactly once.

| ring | flags, REF running | 1 pulse | 2 pulses | 3 pulses | 250 pulses |
|---|---|---|---|---|---|
| 1.2 GHz | 0 | 16 | 16 | 16 | 16 |
| 983 MHz | 0 | 12 | 16 | 16 | 16 |
| 800 MHz | 0 | 0 | 16 | 16 | 16 |
| 600 MHz | 0 | 0 | 8 | 16 | 16 |
| 597 MHz | 0 | 0 | 5 | 16 | 16 |
| 500 MHz | 0 | 0 | 0 | 16 | 16 |
| 400 MHz | 46 | 0 | 2 | 0 | 16 |

In the first ten REF cycles after a reset the flag rose in 2 of 16 phases at 1.2 GHz and 5 of
16 at 500 MHz, and never at the other frequencies. The sequencer is in BIAS then.

The reset test (`make -C rtl reset-test`, Icarus) now samples the watchdog's 12 flops and
ref_lost beside the DIV8 count, and reads unknown_state = 0 and unknown_outputs = 0. A copy of
the logic without the reset of the gap counter and of the REF side's last flop reads
unknown_state = 3. The smoke bench (`make -C rtl icarus`) reads 108 passed, 0 failed, and the
d_cosim library builds with its smoke deck at smoke_failures = 0. `make -C rtl lint` is clean.
The logic goes from 8091 to 8082 cells (`make -C rtl synth`, Yosys). It has 13 more flops
(845 to 858), and ABC's mapping of the rest came out 22 cells smaller.

The synchronisers ref_sync and ack_sync (DIV8) and lost_sync (REF) are to be declared in the
flow's SDC when the flow is built. The paths from `lost` to `locked` and to the STATUS read
are asynchronous to REF. No loop bench, model bench or ngspice deck other than the cosim
smoke deck was run, so the watchdog has not met the transistor divider.
