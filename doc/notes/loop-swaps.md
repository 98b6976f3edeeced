# Loop bring-up: behavioural blocks swapped for transistors

The loop bench (`benches/loop.py --behav LIST`) was first closed on behavioural stand-ins of
all eight blocks (`benches/behav/`), then run again with more blocks as transistors each
time, at typical. What each step showed, and what had to change:

| run | transistor blocks | result | what failed, cause, fix |
|---|---|---|---|
| 1 | none | first run: the logic never acquired | the register bus from `d_source` read unknown all run: the deck's operating point needed source stepping, after which ngspice keeps `d_source` outputs unknown. Fix: the loop runs with `uic` (doc/notes/loop-dsource-op.md) |
| 1a | none | the run stalled at the first pulse (222 ns) | the behavioural ring clamped its nodes with a step function (`u(1.8 - v)`), so the solver chattered at the rail once the injection current flowed. Fix: smooth `tanh` switches in the stand-ins |
| 1b | none | measurement failed on cycle 0 | the ring starts at the first REF edge, so cycle 0 has too few edges to fit a phase. Fix: phase errors from the cycle before the first pulse on |
| 1c | none | `locked = 1`, spur -37.4 dBc | the pointer walked from 5 to 4 (a detector-valid edge) in 16 cycles, then held |
| 2 | div8, outbuf | stand-in ring too slow to reach 600 MHz | the transistor readers load each ph node with about 4 fF more than the stand-ins did. Fix: the behavioural ring's conductance scaled up; the tune step accepts a band that is too slow to measure |
| 3 | + pg, refbuf | `locked = 1`, spur -35.8 dBc, 0.59 mW | a REF buffer glitch at power-up (uic) gave a false reference instant at 0.09 ns. Fix: reference instants are taken after the first REF edge |
| 4 | + ppi, bbpd | see the README's record of runs | |
| 5a | + ring, bias (all transistors) | tune step inconsistent | the tune step read 551 MHz at a code the coarse step put at 581 MHz: the filtered vbn drifts by 2% while the ring switches (fast low, doc/notes/bias-ring-kick.md). Fix: the tune and the loop run with the bias filter bypassed (CTRL.fast), the loop presets the bias from the tune run |
| 5b | all transistors | first time step failed | the ring's rails preset by .ic under uic, away from the inverters' state, stopped the solver at 0.05 ps. Fix: the rails are not preset |
| 5c | all transistors | the logic never acquired | a reset edge made 10 ps into the run stopped the logic in d_cosim altogether, and writes sampled on the edge where the internal reset ends were lost. Fix: rst_n low from 0, writes from edge 4 |
| 5d | all transistors | the ring was dead for 0.1 us and 2 MHz slow for the next microsecond | with the first REF edge at 1 ns the bias enable came 1.2 ns late, its clamps switched the preset core off, and the core restarted slowly. Fix: CTRL resets to run and fast; acquisition at edge 16 (runs 5e and 5f still had the first REF edge at 1 ns; it moved to 0.15 ns before run t2) |
| 5e | all transistors | `locked = 0`: the ring settled 2.4 edges off the detector's edge, then slipped an edge when the pointer walked | the ring ran about 2.5 MHz below its calibrated frequency (5d) and the calibration's code came from a far extrapolation. Fix: two fine calibration passes; the settle window covers the walk (36 cycles) |
| 5f | all transistors | `locked = 1` at typical, spur -20.9 dBc | the bench of 5e with the 36-cycle settle window: the ring settled 2.6 edges off the pointer's edge, 0.13 edge inside the phase-wander tolerance; the tune's code ran 5 MHz low once settled (doc/notes/tune-settling.md). Fix: a settled tune pass at the loop's time step, the first REF edge at 0.15 ns |
| t2 | all transistors, three corners | `locked = 1` at tt, ss and ff; spur -31.3, -34.3, -28.0 dBc | the count through the step was held to the next pulse's pointer step (doc/notes/measure-step-pairing.md). Fix: `measure.period_steps`; figures in the README |

The behavioural stand-ins were removed once the real-number model (model/) took their place.
