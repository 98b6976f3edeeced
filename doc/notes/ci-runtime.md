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
- The ring deck skips its unused PRC run in the model bench (`prc_run = 0`), which takes
  about 30 % of its time steps away; every figure the model reads is unchanged.
- The ring's start-up runs (latched state, supply ramp) are benches/ring_start.sp, a bench
  at the three corners only. benches/ring.sp then took 125 s at tt_025C_1v80 against 290 s
  (run.sh, loaded machine). signoff runs no bench that no row reads, so CI run C3 left
  ring_start out altogether ("not run, as no row uses them"); its check of the ring's start
  now runs by hand and in `make crossings` only, which stands in signoff/pending as
  ring_start_ci. The right depth for this fix is a row that reads the start figures, which
  the project has not added.

The loop bench's transistor run is unchanged (55 periods, about 1 s of CPU a nanosecond
whether the ring runs or is held, because the 25 ps maximum step sets the step count).

**Result.** The fresh-clone run C3 (commit 1af9899) took 5636 s for `make test` here: the main
phase 3231 s, with the loop bench at 2802 to 3076 s a corner and the model bench at 1001 to
1055 s of CPU, and the faults 2290 s, two rounds of the model bench under the detector-clock
fault. That is still over CI's 45-minute aim.

**Tried in a copy and not taken.** Passing ring_inject.sp the ring deck's band alone (its
code then searched in that band by the same secant steps) gave bit-identical figures at the
three corners for 9 % fewer time steps, and refbuf_edge.sp's edge at 0.5 ns instead of 2 ns
gave an identical refbuf_edge_jitter_fs; neither was taken, because no whole CI run was left
to show them. Passing the ring deck's code as well moved prc_zero_ps by up to 3.4 ps at
ff_n40C_1v89, which det_align.sp adds one for one (about 27 ps against the 25 ps limit), and
ten kicks in rj_budget.py's ISF instead of twenty moved rj_integer_ps by under 0.2 %, but the
ISF is taken from 20 to 50 kicks, so neither was taken. The same copy showed that ff's
det_align margin (1.1 ps in run M4) is smaller than its spread with the code at which the
PRC is taken: the search's code runs at 601.3 MHz and the map's at 598.6 MHz, and at exactly
600 MHz det_align would read about 25.6 ps.

**After C3.** The model bench now runs its six decks that need no other deck's figures three
at a time (each a single-threaded ngspice with its own folder and its own CPU count), then
det_align.sp and the random-jitter budget. Run m6 at tt_025C_1v80 and ss_125C_1v71, side by
side: 677 and 660 s of wall time for 1116 and 1070 s of CPU, against 1120 and 1099 s of wall
time in run m5 (ss, ff; the decks one after another), with every figure at ss the same as in
m5. This shortens the fault phase, where the bench runs two corners at a time, and leaves the
CPU time as it was; no whole CI run was made with it. Under `signoff sim signoff/tiavo.toml model` at tt_025C_1v80 on the
otherwise idle machine the bench took 791 s of CPU in 489 s, with every figure as in C3.


**Run C4.** `bash .ci/run` in a fresh clone with an empty HOME, commit 5923fe0, took 1850 s
for `make test` on this 8-core machine (exit 0, `SIGNOFF OPEN`): the spec check 1094 s and
the faults 700 s. The loop bench took 1003 to 1054 s of wall time a corner, its comparison's
decks and model running beside the transistor run, and the model bench 462 to 496 s. Run C3's
5636 s was made on the machine of an earlier session, where the same transistor deck took
2081 s of wall time at tt against 690 s in C4, and the landing's CI took 4329 s on CI's own
machine; the times of different machines are not a like-for-like measure of the cuts. C4 is
within the 45-minute mark and just over the 30-minute aim, and the row is closed. On a
machine with two cores the same work would take about four times as long.

**Run C7.** The same code (commit c5f0b68) in a fresh clone with an empty HOME on another
machine of the same kind took 2112 s for `make test` (exit 0, `SIGNOFF OPEN`): the spec check
1294 s and the faults 761 s, every figure as in C4.

**CI run C9 (commit 549a507): the settled start and the R38/R41 ring doubled the time.**
`bash .ci/run` in a fresh clone with an empty HOME exited 0 (`SIGNOFF OPEN`) after 5453 s for
`make test`, against 2323 s in C8. The main phase took 3537 s: the ring bench ended after
about 7 minutes, then the loop bench ran 2973 to 3370 s of wall time (3560 to 4065 s of CPU)
beside the model bench (1984 to 2028 s of wall time, 2823 to 3059 s of CPU). The faults took
1823 s, the refbuf_lead_unit fault's model bench at three corners. In the loop bench at tt
the tune took 192 s (coarse) and 289, 337 and 374 s (its three settled runs of 110 ns), the
transistor run 2248 s, and the model thread ring_inject.sp 258 s and ring_kick.sp 902 s; in
the model bench ring_kick.sp took 1128 s, ring_inject.sp 680 s (its runs at codes 256 and 767
among them), ring_model 477 s. Alone on the quiet machine ring_kick.sp took 623 s at tt, so
CI's load inflates CPU times about 1.8 times. The ring gained 40 devices (R38 dumps, R41
reference copies), 219 to 259. Not mended yet: the row ci_time in signoff/pending.

**After C9.** Two changes that leave every figure as it was:
- The model bench runs det_align.sp and the random-jitter budget while the kick deck, which
  neither needs, still runs (it had waited for it); ring_kick.sp now starts first. Run m9
  (`benches/loop.py --bench model --tag m9` at tt, alone on the machine): 761 s of wall time
  for 2035 s of CPU (ring_kick.sp 718 s, ring_inject.sp 559 s, rj_budget 107 s), every figure
  as in C9's model bench at tt but jitter_spread_ps 35.57 against 35.97 and track_bw 0.231
  against 0.197 (not separated: the hand run takes the bench's own corner header, signoff
  its own; both rows are met either way). That run printed the budget's CPU as 831 s: it was taken from the bench's finished
  children, the kick deck among them; it is now the budget's own process's.
- signoff/tiavo.toml lists the loop and model benches before the ring bench, so that they
  start first.

**CI run C10 (commit 3522b6e): the reordering and the model bench's overlap.** `bash .ci/run`
in a fresh clone with an empty HOME exited 0 (`SIGNOFF OPEN`) after 4930 s for
`make test`: the spec check 3442 s and the faults 1398 s (1823 s in C9). The model bench took 1645 to
1670 s of wall time a corner (about 2000 s in C9). The loop bench took 2847, 3086 and 3316 s
of wall time at ss, tt and ff (3417, 3709 and 3997 s of CPU). Its tune took 256 to 303 s for
each fine pair and 321 to 339 s for the third run, and its transistor run 2079 to 2494 s.
The loop bench sets the spec check's length, so starting it first gained under two minutes.

**What the benches cost on a quiet machine.** Eight copies of one 30 ns tune deck, started
together on this 8-core machine, took 71 to 79 s of CPU each against 50 to 54 s with two at once, so
eight busy cores do the work of about 5.5 idle ones. With about fifteen runs at once, as in
the spec check, a deck took 1.7 to 2 times its quiet CPU time (the loop's transistor run:
1333 to 1386 s in run n1, two corners side by side, against 2079 to 2494 s in C10). Run n1
also gives the loop bench alone: 1804 to 1846 s of wall time a corner, of which the tune's
three runs in sequence are about 450 s and the transistor run about 1350 s. The faults rerun
the model bench at three corners, whose longest path alone is about 760 s (run m9).

**Analysis.** Even with a core for every run and nothing else on the machine, `make test`
needs the loop bench's own path (about 1800 s), then the model bench under the detector
fault (at least 760 s), plus about 150 s of build, tests and the logic bench: about 2700 s,
the whole 45 minutes, with no load at all. With the load that three corners of every bench
put on eight cores it was 4930 s in C10. No ordering or slot count can meet 45 minutes with
this work. Four attempts are recorded above (C3's cuts to the model and ring decks, the model
bench's three decks at a time, the model bench's overlap of det_align and the budget with
the kick deck, the loop and model benches listed first). What would meet it is less
simulation on the longest path: a transistor run shorter than its 59 reference cycles (the
spur's 20-period window and the mean step's 10 cycles are most of it), a tune with fewer
runs in sequence, and a detector fault that needs less than the whole model bench. Each of
these changes a measured figure or its window, so none was made here. The row `ci_time`
stays in signoff/pending with these figures.

**CI run C11 (commit 3fe02fc).** `signoff run` ended in SIGNOFF FAIL, its spec check in error: the
loop bench stopped at ss_125C_1v71 in its tune (doc/notes/loop-tune-race.md). Its spec check
took 3177 s with one loop corner ending early, and the faults 1584 s (3 of 3 caught). The mend (commit 7fd902c) was not run through a whole CI run
before this record.

**CI run C12 (commit 3bb5dd0): the transistor run started in lock.** The loop bench's
transistor run now starts from the tune's third run and simulates 30 reference cycles
(`doc/notes/loop-start-in-lock.md`), and `ring_kick.sp` runs its two steps as two decks side
by side, in the model bench and beside the PRC deck in the loop bench's comparison
(`doc/notes/ring-kick-split.md`). `bash .ci/run` in a fresh clone with an empty HOME on this
8-core machine exited 0 (`SIGNOFF OPEN`) after 2743 s for `make test`, against 4930 s in C10.
The CPU of every process that `make test` waited for summed to 15445 s.

The table gives the phases against the budget of the plan (section 6).

| phase | C10, s | C12, s | budget, s |
|---|---|---|---|
| build and tests, before `signoff run` | about 90 | 87 | 90 |
| spec check | 3442 | 1820 | 1800 |
| faults (3 of 3 caught) | 1398 | 836 | 700 |
| `make test` | 4930 | 2743 | 2700 |

The loop bench at each corner under CI's load is listed below.

| corner | tune: coarse, pair, third, s | transistor run, s | loop_run_s | loop_cpu_s | loop_tr_cycles |
|---|---|---|---|---|---|
| tt_025C_1v80 | 124, 235, 311 | 955 | 1626 | 1950 | 30 |
| ss_125C_1v71 | 127, 224, 293 | 843 | 1487 | 1782 | 30 |
| ff_n40C_1v89 | 159, 245, 360 | 988 | 1753 | 2074 | 30 |

The model bench took 1067 to 1097 s of wall time a corner (1645 to 1670 s in C10). The loop
bench at ff still sets the spec check, and its tune's three runs in sequence are 40 % of it.
The fault phase is the model bench at three corners under the detector-clock fault.

**What is left.** `make test` is 43 s over 45 minutes, the spec check 20 s over its budget
and the fault phase 136 s over. There is no room yet for the analog configuration and the
flow: with R44's 1.3 times for the extracted ring in the ring, model and loop benches, the
spec check alone would take about 2370 s. On a machine with two cores the summed CPU,
15445 s, would take about 7700 s, over CI's 120 minutes. The next cuts are these:
- the tune's path (644 to 764 s under load): the fine pair starts from the ring's start and
  waits 110 ns for the bias to shed it, and the coarse pass reads every band; both could
  start from a settled state as the transistor run now does;
- the fault phase: `refbuf_lead_unit` reruns the whole model bench at three corners to move
  `det_align`, whose own decks (ring_inject.sp, bbpd_sign.sp, det_align.sp) took 386 of the
  bench's 1607 s of CPU at tt in C12, against 710 s for the kick pair that it does not need;
- the summed CPU: the model bench's 17-point PRC and the loop bench's comparison run the same
  ring_inject.sp and ring_kick.sp decks at nearby codes at each corner.

**CI run C13 (commit 00cc38e): the same work on a quieter machine.** C13 differs from C12 only
in the loop bench's aim of the first pulse, which costs no simulation. `bash .ci/run` in a
fresh clone with an empty HOME exited 0 (`SIGNOFF OPEN`) after 2053 s for `make test`, with
11863 s of CPU summed over its processes.

| phase | C12, s | C13, s | budget, s |
|---|---|---|---|
| build and tests, before `signoff run` | 87 | 62 | 90 |
| spec check | 1820 | 1267 | 1800 |
| faults (3 of 3 caught) | 836 | 724 | 700 |
| `make test` | 2743 | 2053 | 2700 |

| corner | tune: coarse, pair, third, s | transistor run, s | loop_run_s | loop_cpu_s | loop_tr_cycles |
|---|---|---|---|---|---|
| tt_025C_1v80 | 73, 206, 222 | 704 | 1205 | 1449 | 30 |
| ss_125C_1v71 | 76, 203, 218 | 638 | 1136 | 1326 | 30 |
| ff_n40C_1v89 | 74, 210, 242 | 696 | 1223 | 1475 | 30 |

The model bench took 833 to 849 s of wall time a corner. The same decks took 1.3 to 1.4
times as long in C12, and the summed CPU was 1.3 times C13's, so the machine's own load
(other work on its cores) moves these times by about a third between runs. C13 meets 45
minutes and the loop bench's 25 minutes a corner; the fault phase stays 24 s over its
budget, and C12 shows that the margins are within that spread. Room for the analog
configuration and the flow: with R44's 1.3 times on the ring, model and loop benches, C13's
spec check would take about 1650 s, inside 1800, the fault phase about 940 s, and the whole
about 2650 s before the flow;
on two cores the summed CPU (about 15400 s with the extracted ring) would take about
7700 s, over 120 minutes. The cuts named after C12 stand as the next ones.

**CI run C14 (commit 91d33a0): the review's mends.** C14 differs from C13 in two checks of
the loop bench (the tune's code range fails the bench, the hand-over check covers the held
enables) and comments. `bash .ci/run` in a fresh clone with an empty HOME exited 0
(`SIGNOFF OPEN`) after 1831 s for `make test`: spec check 1126 s, faults 647 s (3 of 3
caught), 10398 s of CPU summed. Every loop and model figure read as in C13.

| corner | tune: coarse, pair, third, s | transistor run, s | loop_run_s | loop_cpu_s | loop_tr_cycles |
|---|---|---|---|---|---|
| tt_025C_1v80 | 54, 155, 203 | 621 | 1034 | 1231 | 30 |
| ss_125C_1v71 | 38, 157, 162 | 603 | 960 | 1147 | 30 |
| ff_n40C_1v89 | 43, 168, 176 | 696 | 1083 | 1296 | 30 |

The model bench took 725 to 743 s of wall time a corner. Over C12, C13 and C14, on the same
simulations, `make test` took 2743, 2053 and 1831 s and the fault phase 836, 724 and 647 s,
so the machine's load alone moves them by half. C14 meets every budget of the plan; the fault
phase meets its 700 s in C14 only, and stays in signoff/pending.

## C15: the extracted ring

CI run C15 (commit caceaf2) ran both configurations side by side, the extracted ring in every
bench. The main configuration's spec check took 1420 s and its faults 769 s, and the ring's
own configuration ended in about two minutes beside it, so `make test` took about 43 minutes
from start to the last verdict. `.ci/run` stopped on the failed verdict before it printed its
time and summed CPU. Loop bench: loop_cpu_s 1553, 1403 and 1585 s, loop_run_s 1338, 1131 and
1272 s at tt, ss and ff, against 1231, 1147 and 1296 s of CPU in C14.

## C16: the mended f map and the tune's fourth run

CI run C16 (commit c504f0f, fresh clone, empty HOME) exited 0: `SIGNOFF OPEN` for tiavo,
`SIGNOFF PASS` for tiavo_ring. `make test` took 4565 s (76 minutes) and 24872 s of CPU
summed over its processes, against 45 minutes: spec 2438 s, faults 2027 s. The model bench
took 1983 to 2095 s of wall time and 2844 to 3080 s of CPU a corner (1729 to 2159 s of CPU
in the hand runs m10, alone on the machine with one loop bench), the loop bench loop_run_s
2302, 2058 and 2203 s and loop_cpu_s 2478, 2269 and 2535 s at tt, ss and ff. Two changes grew the work: the f map of
ring_model.sp runs 940 ns of ring where it ran 388 (the band steps' 90 ns holds), and the
loop at ss takes a fourth fine run (about 110 s). The rest is the load: three model benches
of four deck threads each and three loop benches of two run together on eight cores, so
each deck runs slower than alone. The fault phase reruns the model bench at three corners
for refbuf_lead_unit, which signoff cannot judge while det_align misses at ss.

The model bench's logs name the largest part: ring_model.sp took 1072 to 1170 s of CPU a
corner in C16 against 177 s at tt in C15, far more than its 940 ns of ring against 388
explain. Its map's setting came from a sum of 23 comparisons, each through a nested
function, in fourteen B sources at every time point. A closed form of the same schedule
(checked equal to the sum every 0.1 ns over the run) gives the same figures to the last
digit at tt (every f_b, band600, code600, lsb_mhz and the run-2 step figures) in 290 s of
CPU for the whole deck, against about 1100 s, and at ss_125C_1v71 in 317 s with the same
figures as before. That change came after C16 and has not been
through CI yet. Further cuts not made: the refbuf_lead_unit fault could run det_align's deck
alone, and the model bench's decks could run two at a time when the loop benches run beside
it. The row stands in signoff/pending as ci_time.

## C17 and C18: the closed-form map and the fault's own test

CI run C17 (commit 040af7d) took the f map in closed form. Its spec check ended after about
2150 s, every spec figure as in C16, with the model benches' ring_model.sp no longer the
longest deck. Its fault phase then reran the model bench at three corners for
refbuf_lead_unit and was stopped by hand, since that rerun had been replaced by then.

The refbuf_lead_unit fault patches tiavo_refbuf alone, and of the model bench's decks only
det_align.sp simulates it. The fault is now judged by `make det-check` (benches/det_check.py):
det_align.sp at typical on typical's zero and detector offset, against the row's 25 ps. On a
clean copy it reads 8.06 ps and with the patch 127.74 ps, in about 40 s of CPU, where the
model bench took 2000 s of wall time a corner in C16's fault phase. signoff takes the
command's failure and its printed line as the catch.

CI run C18 (commit fa22db9, fresh clone, empty HOME) exited 0: `SIGNOFF OPEN` for tiavo,
`SIGNOFF PASS` for tiavo_ring, 2320 s for `make test` and 14040 s of CPU summed over its
processes, within 45 minutes. The table gives the phases.

| phase           | C16, s | C18, s | budget, s |
|-----------------|--------|--------|-----------|
| spec check      | 2438   | 2052   | 1800      |
| faults          | 2027   | 139    | 700       |
| `make test`     | 4565   | 2320   | 2700      |

The loop bench is now the spec check's longest path: loop_run_s 1955, 1698 and 1812 s and
loop_cpu_s 2216, 1940 and 2228 s at tt, ss and ff. At tt two of the tune's decks
(tune_coarse and tune_fine_a) stopped under KLU on an overflow in a power expression
(in these decks only the kit's poly resistor models hold one, read from the models and not
confirmed by a run) and ran again without it, as in C17, which cost about 600 s of that
corner's path; not mended. On a machine with two cores the 14040 s of CPU would take about
7000 s, under CI's 120 minutes with little room.

CI run C19 (commit dbec56d, the feed-forward a cycle late) exited 0 after 2529 s for `make
test` (spec 2280 s, faults 134 s, 13311 s of CPU), with the logic's flow running on two cores
beside it by hand; loop_run_s 2065, 1943 and 2159 s.

CI run C20 (commit 3d007c2, the flow bench added) exited 0 after 2245 s for `make test` (spec
2018 s, faults 124 s, 14367 s of CPU); the flow ran beside the loop benches inside the spec
check. On two cores the summed CPU would take about 7200 s, at CI's 120 minutes.

## C21: the flow's time-out

CI run C21 (commit 3129ae1, fresh clone, empty HOME) ran beside two hand loop benches and
model benches of other work, with a load average near 20 on eight cores. The flow bench had
not finished detailed routing after signoff's default 30 minutes, so its seven rows gave no
value, the sign-off gave `SIGNOFF FAIL` and `make test` exited 2 after a spec check of
2846 s. Every other row read as in C20, and the fault phase passed. The flow alone takes
about 13.5 minutes on two cores. The CI that took the tree after C20 also ended with the
sign-off target's error, after 2625 s; the part of its output that was read does not name
the failing check, and the flow's time-out is the one failure C21 shows that fits it. The flow bench now carries `minutes = 100`, as the loop bench does.

## C22 and C23: the Icarus testbench, then 46 minutes

CI run C22 (commit bbe6db7) stopped in `make test` before the sign-off, at the Icarus smoke
testbench, which still read the pointer one REF cycle before the registered decode loads it
(doc/notes/flow-setup-retime.md). CI run C23 (commit 104e856, the testbench mended, the vbn
filter and the model's two bias states and phase share merged) exited 0 after 2761 s for
`make test` (spec 2496 s, faults 154 s) and 17101 s of CPU, with a hand loop bench of two
threads beside it for its first 30 minutes. That is one minute over the 45-minute aim.

The CPU grew by 2700 s over C20. The model bench took 2351 to 2491 s a corner against 1730 to
1869 s in C21, and each of its decks took about a fifth more (ring_inject.sp 460 s against
380 s in C18, ring_kick.sp 514 and 522 s against about 420 s, ring_model.sp 546 s against
462 s), with the new bias deck adding 20 s. The loop bench took 2109 to 2357 s against 1806 to
2104 s. The cause is not separated: the bias now holds six resistor segments and four more
transistors, and the load average stood near 22 on eight cores. KLU was tried on ring_kick.sp
alone at typical, outside CI: 291 s of CPU against 330 s, too little to take without a run of
the model bench. On a machine with two cores the 17101 s would take about 8550 s, over CI's
120 minutes.

CI run C24 (commit 0848ac7, C23's code with docs) ran alone on the machine and exited 0
after 2636 s for `make test` (spec 2348 s, faults 162 s) and 17233 s of CPU, within the
45-minute aim. Its loop figures differ from C23's in the last digits at every corner (spur
-26.70 against -26.62 dBc at ss, step_err_pct 14.5, 61.2 and 25.5 % against 13.8, 62.5 and
26.1 %) on the same code; the source of that spread between runs is not separated.
