# loop bench: a corner takes over 30 minutes

**Failure.** The specification allows the transistor loop 30 minutes a corner before its
two-run form serves. Loop bench run t2 (all blocks on transistors, schematic, 25 ps maximum
step, about 116 reference cycles: 18 before the first pulse, 36 to settle, 30 integer, 30
after the mean step, plus the tune passes) took 2155 s at tt_025C_1v80, 1948 s at
ss_125C_1v71 and 2518 s at ff_n40C_1v89, the three run side by side on eight cores; the
tune passes are about 4 minutes of that. In the last CI sign-off run the corners took 2397 s (tt),
2239 s (ss) and 2772 s (ff), and `bash .ci/run` 47 min 36 s in all.

**Cause.** About 1,000 BSIM4 devices and the logic in d_cosim at a 25 ps step cost about
15 to 20 s a reference cycle; the settle window is 36 cycles because the pointer's walk to a
detector-valid edge takes up to two steps of 16 cycles.

**What follows.** The two-run form (a settling run with behavioural oscillator and dividers
fitted to their block benches at the corner, then ten reference cycles on transistors started
in lock) needs the model, which is not built yet; until then the loop bench runs whole at each
corner and the item stands in signoff/pending as loop_runtime.
