# Loop bring-up: behavioural blocks swapped for transistors

The loop bench (`benches/loop.py --behav LIST`) was first closed on behavioural stand-ins of
all eight blocks (`benches/behav/`), then run again with more blocks as transistors each
time, at typical. What each step showed, and what had to change:

| run | transistor blocks | result | what failed, cause, fix |
|---|---|---|---|
| 1 | none | first run: the logic never acquired | the register bus from `d_source` read unknown all run: the deck's operating point needed source stepping, after which ngspice keeps `d_source` outputs unknown. Fix: the loop runs with `uic` (docs/notes/loop-dsource-op.md) |
| 1a | none | the run stalled at the first pulse (222 ns) | the behavioural ring clamped its nodes with a step function (`u(1.8 - v)`), so the solver chattered at the rail once the injection current flowed. Fix: smooth `tanh` switches in the stand-ins |
| 1b | none | measurement failed on cycle 0 | the ring starts at the first REF edge, so cycle 0 has too few edges to fit a phase. Fix: phase errors from the cycle before the first pulse on |
| 1c | none | `locked = 1`, spur -37.4 dBc | the pointer walked from 5 to 4 (a detector-valid edge) in 16 cycles, then held |
| 2 | div8, outbuf | stand-in ring too slow to reach 600 MHz | the transistor readers load each ph node with about 4 fF more than the stand-ins did. Fix: the behavioural ring's conductance scaled up; the tune step accepts a band that is too slow to measure |
| 3 | + pg, refbuf | `locked = 1`, spur -35.8 dBc, 0.59 mW | a REF buffer glitch at power-up (uic) gave a false reference instant at 0.09 ns. Fix: reference instants are taken after the first REF edge |
| 4 | + ppi, bbpd | see the README's record of runs | |
| 5 | + ring, bias (all transistors) | see the README's record of runs | the tune step read 551 MHz at a code the ring bench puts near 580 MHz: the bias was still settling behind its filter (fast low). Fix: the loop presets the bias outputs, the bias core and the ring's rails from the tune run, and the logic asserts reset at 10 ps so bias and ring are on from the start |
