# loop bench: the transistor run started in lock

**Failure.** The transistor run simulated 59 reference cycles: 20 before the first pulse, for
the bias to shed the ring's release from a held operating point, then 6 to settle, 20 in
integer mode and 10 after the mean step (R42). At 25 to 40 s of CPU a cycle it set CI's
longest path, and `make test` took 4930 s in CI run C10. Starting the run from the held
ring's operating point also meant the logic's first writes (band 2, code 512 and `fast` high
after reset) reached the core before its own code did (R46).

**Fix.** The run now starts in lock, in the specification's two-run form.

- The tune's third run (REF running, `fast` falling at 111 ns, band and code as the loop
  keeps them) runs on to 155.15 ns, 5 ns after a fall of REF, and writes every node voltage
  there with ngspice's `wrnodev`. Its 456 core nodes are the transistor run's `.ic`, and REF's
  first rise is put 5 ns into the run, where the third run's next rise would have come.
- The logic still starts from reset, with rst_n released on REF's first fall, and takes its
  writes on edges 3 to 7 (control, band and code, pointer, feed-forward gain, arming). Until
  6.75 cycles the bench holds the core's band, code, `fast`, sel and width inputs at the third
  run's levels, then passes the logic's own lines through. The logic's lines are checked at
  6.70 cycles and the run stops there when one differs.
- The run stops once at 7.75 cycles, after the REF fall that loads the pointer and sel, times
  the ring and delays REF so that the first pulse (edge 8) meets the ring a quarter edge past
  its expected lock point. Ten cycles in integer mode and ten after the mean step follow, with
  two spare: 30 in all (`loop_tr_cycles`).
- The lock verdict, `spur_dbc`, power and duty are read over the ten periods from the first
  pulse. `spur_dbc` now takes ten periods at least, with its tests run at ten and at 21 or 22.
- The loop keeps the third run's code (R49). What is left of 600 MHz there goes to the
  tracking: 600.41 MHz at the stop at tt.

**Runs.** All at tt_025C_1v80 on the schematic core, alone on the machine apart from one
other bench.

| run | change | init_err, edges | offset from lock point | spur, dBc | step_err_pct | transistor run, s | bench CPU, s |
|---|---|---|---|---|---|---|---|
| s20 | first form, stop at 7.3 cycles, aimed 0.25 edge early on the detector's pair | 0.095 | -0.149 | -34.05 | 17.7 | 478 | 1332 |
| s21 | stop at 7.75 cycles, after sel and the PPI switch on | 0.186 | -0.067 | -34.01 | 20.5 | 496 | 1254 |
| s22 | aimed a quarter edge past the expected lock point, with the REF-loss watchdog and the kick deck's two steps as two decks | 0.430 | +0.165 | -33.92 | 21.8 | 471 | 1337 |

Every run locked (transistors and model), with power 2.644 mW and duty 51.34 to 51.35 %.
The logic drove the held levels at the hand-over in each. The first correction had the right
sign in each (+0.082, +0.037 and -0.101 edge). In s22 the model's kick time constant read
971 ns from the split kick decks against 767 ns from the single one in s20 and s21
(`doc/notes/ring-kick-split.md`), and step_err_pct moved from 20.5 to 21.8 %.

In s20 the first pulse met the ring 0.155 edge later than aimed. The stop came before the
arming write's REF fall, which loads sel and turns the PPI on, and their load moves the ring
before the first pulse. With the stop after that fall (s21) the miss fell to 0.064 edge. Both
runs also showed that the loop holds the ring 0.244 and 0.253 edge early on the detector's
pair, so an aim of a quarter edge on the pair put the first pulse almost on the lock point.
The aim was then a quarter edge past a fixed lock point of 0.25 edge. In s22 it met the ring
0.165 edge (34 ps) past the lock point, 0.064 edge short of the aim as in s21, and 0.430 edge
early on the pair. In CI run C12 the same aim met the ring 0.200, 0.446 and -0.089 edge from
the lock point at tt, ss and ff, because the lock point moved with the corner (0.233, -0.004
and 0.522 edge). The lock verdict allows 0.5 edge from the window's median, so ss kept only
0.054 edge of margin.

The loop holds the ring where the injection's pull takes out the ring's drift a cycle, d
(edges a reference cycle, from the ring's period at the stop), so the lock point is about
z + d / beta. Less d / beta, C12's lock points read z = 0.138, 0.043 and 0.253 edge at tt, ss
and ff. The bench now aims a quarter edge past `LOCK_Z` + d / `LOCK_BETA`, with 0.14 edge and
0.46, and prints the estimate (`lock_est_edges`). Run s23 at ss read 0.146 edge for it
against a lock point of 0.007, so the first pulse met the ring 0.330 edge from the lock point
(0.446 in C12), locked, with a first correction of -0.200 edge. What is left follows the
injection's PRC zero over corners (2.532, 2.415 and 2.604 edges at tt, ss and ff in C12),
which the comparison's PRC deck reads only while the transistor run is on its way.

| run | corner | lock_est_edges | lock point | init_offset_edges | first_correction_edges | spur, dBc | step_err_pct | bench CPU, s |
|---|---|---|---|---|---|---|---|---|
| s23 | ss_125C_1v71 | 0.146 | 0.007 | 0.330 | -0.200 | -35.43 | 36.9 | 1371 |
| C13 | tt_025C_1v80 | 0.238 | 0.232 | 0.181 | -0.103 | -34.34 | 19.0 | 1449 |
| C13 | ss_125C_1v71 | 0.096 | -0.006 | 0.290 | -0.171 | -35.52 | 25.5 | 1326 |
| C13 | ff_n40C_1v89 | 0.416 | 0.529 | 0.071 | -0.044 | -31.79 | 57.6 | 1475 |

C13 ran under signoff's own corner header, where ss tunes to code 310 (299 by hand in s23).
Every corner locked, transistors and model, and the first correction had the right sign at
each.
