# CI: the landing of ab13809 did not finish within 120 minutes

**Failure.** CI's run of the landing of commit ab13809 stopped at its 7200 s limit. In the
fresh-clone run C2 of the same code on this 8-core machine, `make test` took 7323 s: the main
sign-off phase about 72 minutes, led by the loop bench (3776 to 4072 s a corner), and the
faults about 47 minutes, nearly all of it the detector-clock fault's model bench at three
corners (about 1400 s of CPU each). CI may have only 2 cores, so the sum of CPU time counts
as much as the longest bench.

**Cause.** Four benches simulated far more than their figures need.

| bench, step                      | CPU before, s | what it spent it on                                    |
|----------------------------------|---------------|--------------------------------------------------------|
| loop bench, its model run        | 1061 to 1211  | the model bench's whole block set, re-run to fit the model |
| model bench, four small decks    | about 420     | rail-to-rail runs, seven dividers, a 22 ns reference lead-in |
| model bench, ring decks          | about 750     | an unused one-transient PRC and a repeated 600 MHz search |
| ring bench, at each of 13 runs   | about 290     | a 1.07 us supply-ramp run at every mismatch sample     |

**Fix.**

- The loop bench's model takes its ring from the loop's own tune and start check and its PRC
  from ring_inject.sp at the loop's band and code (9 points and two refinement runs, about
  170 to 270 s); the model bench's other figures enter it as fixed typical values
  (`FIXED_PARAMS` in benches/loop.py). The full block set stays in the model bench.
- The four small decks of the model bench are cut as doc/notes/model-bench-block-decks.md
  gives (171 s a corner).
- The ring deck skips its unused PRC run and ring_inject.sp takes the ring deck's band and
  code in the model bench (doc/notes/model-bench-ring-cpu.md).
- The ring's start-up runs (latched state, supply ramp) are benches/ring_start.sp, a bench
  at the three corners only. benches/ring.sp then took 125 s at tt_025C_1v80 against 290 s
  (run.sh, loaded machine).

The loop bench's transistor run is unchanged (55 periods, about 1 s of CPU a nanosecond
whether the ring runs or is held, because the 25 ps maximum step sets the step count).
