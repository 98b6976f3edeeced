# loop bench: a corner took over 30 minutes (closed)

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

**Two-run form (run l8).** The loop bench now runs the specification's two-run form. The model,
fitted from the model bench's block decks in the same run (1061 to 1083 s of CPU a corner),
runs the loop's register writes with 12, 20 and 24 cycles; the transistor run keeps 6 to
settle, the 20-period integer window that the spur's measurement needs, and 10 after the mean
step, 55 periods in all, without the start pass (doc/notes/loop-ref-align.md). It took 1581,
1426 and 1803 s of simulation at tt, ss and ff, and the bench 2984, 2815 and 3243 s in all,
three corners side by side with the model bench beside them. That is still over the budget:
the model run alone is 18 minutes, because the model needs every parameter of its file and so
the whole block set, and the transistor run costs 25 to 35 s a reference period. The row
stays open.

**Model run from the loop's own tune (runs l9 and l10).** The model of the comparison now
takes its ring from the loop's tune and start check and its PRC from ring_inject.sp at the
loop's band and code (9 points, 223 to 274 s of CPU), and no longer runs the model bench's
block set (R25). Run l10 (the tune's fine codes in runs of their own) took 2558, 2258 and
2727 s at tt, ss and ff, of which the transistor run 1831, 1468 and 1977 s, three corners side
by side with two helpers' benches on the same eight cores (seven to nine processes). Run l9
took 2408, 2109 and 2527 s. About 1 s of CPU a nanosecond is spent whether the ring runs or
is held (a copy of the l8 deck stopped at 240 ns, before the ring's release, took 243 s),
because the 25 ps maximum step sets the step count. The bench is still over 25 minutes a
corner on a loaded machine, and the row stays open. In CI run C3 (commit 1af9899) it took 3024, 2802 and 3076 s, the transistor run 2081, 1811
and 2308 s.


**CPU time, not wall time (run b1).** The bench now prints `loop_cpu_s`, the CPU time of
every simulation it waited for plus its own, beside `loop_run_s` (wall). Run b1 (commit
4538ea8, three corners side by side with two helpers' decks on the same eight cores) took
777, 757 and 860 s of CPU at tt, ss and ff (700, 677 and 772 s of wall time); the transistor
run was 548, 510 and 620 s of that. The model comparison (PRC deck and model) now runs beside
the transistor run, since it needs nothing from it. The 47 to 51 minutes of CI run C3 were
wall time on a machine that ran every corner's benches at once, where each process got far
less than a core; its CPU time was not printed. The kick deck of the agreement's third
attempt (benches/blocks/ring_kick.sp, about 265 s of CPU) runs in the comparison's thread,
so it adds CPU but no wall time while the transistor run is the longer of the two.

In CI run C4 (commit 5923fe0, the kick deck included) the bench took 1241, 1191 and 1268 s
of CPU at tt, ss and ff (20.7, 19.9 and 21.1 minutes) and 1030, 1003 and 1054 s of wall
time, the transistor run 690, 638 and 828 s. That is within the 25-minute budget on one
core, and the row is closed.

In CI run C7 (commit c5f0b68, C6's code, on another machine of the same kind) the bench took
1442, 1317 and 1488 s of CPU at tt, ss and ff (24.0, 22.0 and 24.8 minutes) and 1227, 1125
and 1255 s of wall time, every figure as in C4: within 25 minutes, with under a minute to
spare at ff on this machine.

**Reopened (run C8).** CI run C8 (commit 148286d, the same benches) took 1610, 1477 and 1676 s
of CPU at tt, ss and ff (26.8, 24.6 and 27.9 minutes) and 1356, 1240 and 1411 s of wall time:
over the 25-minute budget at tt and ff, within the 30-minute mark. The work is the same as in
C4 (every figure alike), so the CPU time of one deck moves by a third with what else the eight
cores run at once (CI runs every corner's benches together). The budget is not met with margin,
and the row is open again (`loop_runtime`); the transistor run's 55 periods are the bulk of it.

**The settled start (runs n1 and C10).** With the tune of R32 (three settled runs in sequence)
and the 59-period transistor run, the bench took 3709, 3417 and 3997 s of CPU at tt, ss and
ff in CI run C10 (commit 3522b6e) and 3086, 2847 and 3316 s of wall time, the transistor run
2312, 2079 and 2494 s of it. Run n1, two corners side by side on a nearly idle machine, took
2815 and 2802 s of CPU at ss and fs (1804 and 1846 s of wall time): the tune's runs about
450 s, the transistor run 1333 and 1386 s, and the comparison's ring_inject.sp and
ring_kick.sp about 850 s beside it. The bench is over 30 minutes even on an idle machine, so
the row stays open. A 33 ps time step instead of 25 ps gave the tune deck 985 time points
for 30 ns at tt against 1255, with more iterations each, and 23.0 s of simulation alone
against 26.0 s at 25 ps with one other run beside it, so under an eighth of the time; it was
not taken.
