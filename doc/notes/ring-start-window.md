# ring_start.sp: the latched start lost its figure at ff_025C_1v80_rchigh

**Failure.** In run X2 (`make crossings` whole) ring_start.sp printed ramp_start_mhz at
ff_025C_1v80_rchigh but no latch_start_mhz. Its measure of the fourth ph0 rise after 20 ns
failed.

**Cause.** The latched run lasted 36 ns. Near 244 MHz the ring's fourth rise after 20 ns can
fall after 36 ns, depending on its phase, so the deck's window and not the ring lost the
figure. The same deck run for 48 ns read the first rise at 6.7 ns and latch_start_mhz 243.6.

**Fix.** The latched run lasts 48 ns, which holds four rises after 20 ns down to about
180 MHz. At tt_025C_1v80 the figures are unchanged (278.5 and 286.3 MHz, benches/blocks/run.sh),
and CI run C11's model bench read 278.5, 257.6 and 310.3 MHz at tt, ss and ff, as before.
