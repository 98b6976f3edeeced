# Tiavo

Tiavo is a 600 MHz spread-spectrum clock generator IP for SKY130 (1.8 V ± 5%, -40 to
125 °C). A four-stage pseudo-differential ring oscillator is subharmonically injection-locked
to a 50 MHz crystal reference (N = 12). Each reference cycle a pointer accumulator, stepped by
a MASH 1-1 modulator, picks which of the ring's eight edges takes the injection pulse, so a
reference period spans 12 + i/8 ring periods: i = 0 is integer mode (600 MHz), and a
31.25 kHz triangle of the mean step down to -0.48 edge gives 0.5% down-spread (597 MHz at the
bottom). The technique is delta-sigma-steered injection locking (thesis "Injection-locking
techniques for multi-channel energy efficient transmitter", sections 4.2 and 4.5). The
circuits are hand-written SPICE on the sky130A kit, the logic is synthesisable SystemVerilog
(run in ngspice through d_cosim with Verilator, and in Icarus), and the real-number model of
the analog blocks wraps the real logic.

```
REF 50 MHz ─► refbuf ─┬─► pg[0..7] ──inj──► ring (4 pseudo-diff stages, 3-bit band, 10-bit DAC) ─ph[0..7]─┬─► outbuf ─► CLK_OUT
                      ├─► ppi (8 SA flops) ◄──────────────────────────────────────────────────────────────┤
                      └─► bbpd (strong-arm) ◄─────────────────────────────────────────────────────────────┤
bias (kit R, MIM C) ─► vbn/vbp                                                                          └─► div8 (TSPC) ─► DIV8
logic @REF: regs · sequencer · SAR · Gray counter · lock det · drift track + profile feed-forward · MASH 1-1 · pointer ─► band, dac, sel
logic @DIV8: Gray counter · REF-loss watchdog ─► locked
```

## 1. Results

The ring is drawn (`layout/tiavo_ring.tcl`, `doc/notes/layout-ring-compact.md`) and every
bench simulates its flattened, merged extraction ("extracted" below); the other blocks are
simulated from their schematics, and the model as its source column says. The runs are named in section 2. Random jitter is an
estimate from .noise and the ring's impulse sensitivity function, not from a transient.

| row | limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | run | source |
|---|---|---|---|---|---|---|
| free-running f, band 0 code 0 | ≤ 450 MHz | 271.2 | 252.1 | 301.0 | A2 | extracted |
| free-running f, band 7 code 1023 | ≥ 650 MHz (665 to 790 at ss, R43) | 787.9 | 686.9 | 904.4 | A2 | extracted |
| edge spacing error at the 600 MHz code | ≤ 20 ps | 3.64 | 2.03 | 4.12 | A2 | extracted |
| ring area (`tiavo_ring.area_um2`) | | 60 432 µm² (109.07 x 554.07 µm) | | | A2 | layout |
| fine LSB near 600 MHz (the loop's tune) | ≤ 0.2 MHz (plan) | 0.1006 | 0.0709 | 0.1444 | C23 | extracted |
| supply sensitivity at the 600 MHz code | ≤ about 24 MHz/V (R27) | 256.3 | 232.1 | 294.4 | C18 (144.8, 138.4, 163.7 on the schematic in C9) | extracted (not met) |
| ring start from the latched state, supply ramp | oscillates | 278.5, 286.3 MHz | 257.6, 224.9 MHz | 310.3, 324.8 MHz | C13 | schematic |
| injection strength beta at the 600 MHz code (codes 256, 767) | 0.45 to 0.5 (R41) | 0.489 (0.449, 0.494) | 0.389 (0.382, 0.400) | 0.509 (0.473, 0.512) | C23 (codes 256 and 767: C16, C18) | extracted (not met at ss: `ring_beta_ss`) |
| detector against the PRC zero, worst trim (det_align) | ≤ 25 ps | 8.03 | 22.79 | 21.85 | C23 (1.87 at sf_n40C_1v89, 21.86 at fs_125C_1v71 in run u2) | extracted |
| random jitter, integer mode, 10 kHz to 25 MHz | ≤ 10 ps rms | 5.41 | 5.02 | 6.36 | C23 and rj4 (11.65, 10.39, 13.79 with the 300 kHz filter in C18) | estimate from .noise and the ISF, extracted |
| jitter, spread mode, profile removed | ≤ 50 ps rms | 38.10 | 46.52 | 34.61 | C23 | model of the extracted ring |
| spread deviation | 0.45 to 0.55 % down | 0.5001 | 0.4995 | 0.4999 | C23 | model of the extracted ring |
| peak reduction, 100 kHz RBW | ≥ 10 dB | 11.94 | 11.83 | 11.92 | C23 | model of the extracted ring |
| lock from reset | ≤ 150 µs | 104.8 | 104.8 | 105.2 | C23 | model of the extracted ring |
| drift-tracking bandwidth | ≤ 5 MHz | 0.18 | 0.28 | 0.21 | C23 | model of the extracted ring |
| logic bench | 0 failures, ≥ 8 cases | 1 of 20 fails (supply_step) | | | C23 | model and logic |
| unknown outputs after reset | 0 | 0 | | | C23 | Icarus |
| loop: lock, transistor run started in lock (10 integer, 10 after the mean step) | 1 | 1 | 1 | 1 | C23 (0 at ss in C18, before the feed-forward's timing mend) | extracted |
| loop: lock, model run (12 to settle, 20 integer, 24 after the mean step) | 1 | 1 | 1 | 1 | C23 | model of the extracted ring |
| loop: first pulse from the lock point, its correction | right sign | +0.089, -0.069 edge | +0.254, -0.220 edge | +0.050, -0.034 edge | C23 | extracted |
| loop: reference spur, integer mode | ≤ -30 dBc | -34.68 | -26.62 | -32.82 | C23 (-32.71 at ss in run s1, not kept) | extracted (not met at ss) |
| loop: analog power | ≤ 12 mW (typical) | 3.378 | 3.374 | 2.829 | C23 | extracted |
| loop: CLK_OUT duty into 200 fF | 45 to 55 % | 51.12 | 51.15 | 51.04 | C23 | extracted |
| loop: largest phase kick at a tracking step | (R18) | 0.026 edge | 0.020 edge | 0.020 edge | C10 (C12's ten integer cycles hold no tracking step) | schematic |
| model against transistors on the mean step (step_err_pct) | ≤ 20 % | 13.8 | 62.5 | 26.1 | C23 (19.5, 45.1, 22.8 in run a1 before the vbn filter; 104.8, 126.8, 32.8 in C18 before the ring's phase share of a code step) | model and extracted (not met at ss and ff) |
| the same, best reading | ≤ 20 % | 11.0 | 14.0 | 10.9 | x2 (tt, ss: the model on loop run b1's transistor run), C10 (ff, the 59-cycle run); 17.0 at tt in C12 | model and schematic |
| loop bench CPU time | ≤ 25 min (plan), 30 at most | 37.7 | 35.2 | 39.3 | C23, the machine shared by seven benches (20.5, 19.1, 21.6 in C14 on the schematic ring) | extracted, model (not met) |
| loop bench, reference cycles on transistors (loop_tr_cycles) | ≤ 30 | 30 | 30 | 30 | C23 | extracted |
| logic flow: route and antenna violations | 0 | 0, 0 | | | C23 | routed flow, sky130hd |
| logic flow: setup and hold slack at slow (ss_100C_1v60), 5 % derate | ≥ 0 | 0.862, 0.259 ns | | | C23 | routed flow, sky130hd |
| logic flow: setup and hold slack at fast (ff_n40C_1v95), 5 % derate | ≥ 0 | 4.183, 0.106 ns | | | C23 | routed flow, sky130hd |
| logic power at typical, simulated activity | ≤ 12 mW | 4.376 mW | | | C23 | routed flow, sky130hd |
| total power, analog and logic (goal) | | 7.75 mW | | | C23 | extracted and flow |
| `make test` in a fresh clone, 8 cores | ≤ 45 min | 43.9 min (spec 2348 s, faults 162 s, 17233 s of CPU) | | | C24, alone on the machine (46.0 in C23 with a hand bench beside it, 37.4 in C20) | |

The loop bench runs the specification's two-run form: a transistor run of the whole core
with the logic in d_cosim, started in lock, and beside it the model on the same register
writes, its ring taken from the same run's tune, its PRC from `ring_inject.sp` and the
filtered bias's and the ring's own shares of a code step from `ring_kick.sp`, both at the
loop's band and code
(the model bench's other figures enter it as fixed typical values). The model settles from
a phase error over the full windows (12 cycles, 20 in integer mode, 24 after the mean step).
The transistor run starts from every node voltage at the end of the tune's third run (REF
running, `fast` low, at the loop's own band and code), holds the core's band, code, `fast`,
sel and width inputs until the logic drives the same levels, and simulates 30 reference
cycles: 8 before the first pulse, 10 in integer mode, 10 after the mean step and 2 spare
(`doc/notes/loop-start-in-lock.md`). Both runs locked at every corner in CI run C13, and the
first pulse, aimed a quarter edge past the lock point that the ring's drift gives, met the
ring 0.07 to 0.29 edge from it, with a correction of the right sign at each. On the mean
step the model and the extracted ring's transistors agree at tt (19.5 % in run a1) and differ
by more than the 20 % allowed at ss (45.1 %) and ff (22.8 %). The drawn ring dips 60 to 75 MHz
for a few ns after the feed-forward's code step crosses a carry of the DAC, which the model now
takes from the kick deck at the loop's code. At ss the transistors then recover from it faster
than the model's PRC allows, a difference not separated yet (`doc/notes/agreement-step.md`
holds the four attempts). The
random-jitter estimate misses its limit at every corner (three attempts in
`doc/notes/rj-bias-noise.md`). The ring moves 138 to 164 MHz/V with its supply, so a 50 mV
step slips it; three cascode attempts did
not come near the 24 MHz/V needed (`doc/notes/ring-supply-sensitivity.md`), and
`make supply-step` on transistors at typical shows -50 mV slipping one ring period in 14
cycles while +50 mV holds.

**Since CI run C8.** The ring's DAC bits d6 to d9 now steer into dumps (R38), the injection
reference follows the DAC's high bits (R41), the PG buffers q and ref_det comes from a copy of
the whole PG (R31, R39), calibration hands its code to tracking without a jump (R37), and the
loop bench starts from the settled ring (R32). The loop bench numbers REF's edges by their
time (`doc/notes/loop-ref-edge-count.md`), and its tune moves one band when the code would
fall outside 256 to 767 (ss now runs at band 5, code 316, where it ran at band 4, code 815,
with 0.46 mW more analog power; `doc/notes/loop-settled-start.md`). After a loss in spread the
sequencer holds `fast` high over the restore of the saved code (`doc/notes/rtl-spread-restore.md`),
and the logic bench has an 18th case for it. Runs by hand, schematic: the loop bench at fs_125C_1v71 and sf_n40C_1v89 (run i1,
measured again: locked = 1, spur -33.19 and -34.04 dBc, power 3.10 and 2.81 mW, step_err_pct
67.9 and 22.1 %; run n1 at fs with the band move: band 5, code 277, locked = 1, spur
-33.16 dBc, 3.63 mW, step_err_pct 88.4 %); det_align.sp 5.05, 18.44 and 19.43 ps at tt, ss
and ff and 31.07 ps at fs (run D1, `doc/notes/refbuf-det-lead-r41.md`); pg_idle.sp returns
every PG at all five corners (run P1); bias_step.sp within 1.23 LSB
(`doc/notes/ring-dac-carry-kick.md`). C10 took 4930 s for `make test`.
Each generator in `doc/plots/` takes the run's name and folders and needs matplotlib, which
CI does not install.

**Since CI run C10.** The transistor run starts in lock (R42, R46, R47, R49), `spur_dbc` takes
ten reference periods at least, `ring_kick.sp` runs its two steps as two decks side by side
(R48, `doc/notes/ring-kick-split.md`), and the logic has a REF-loss watchdog in the DIV8 domain
that drops `locked`, sets STATUS.ref_lost and counts the outage (R51,
`doc/notes/rtl-ref-loss.md`), with two logic-bench cases. C14 took 1831 s for `make test`
(spec check 1126 s, faults 647 s, against budgets of 1800 and 700 s), and C13 and C12, on
the same simulations under more load, 2053 and 2743 s (`doc/notes/ci-runtime.md`). The
loop figures in the table are C13's, which C14 read again to the last digit.

**Since CI run C16.** Runs outside signoff now read the kit's ngspice init (HSPICE
compatibility, which sets how BSIM4 reads w against nf) from `spice/spiceinit`; without it
the model bench by hand had read det_align 5.45 ps apart from CI at ss
(`doc/notes/ngspice-init.md`). The reference buffer's lead trim units were lengthened to
centre det_align on the drawn ring, which now meets 25 ps at tt, ss, ff, sf and fs
(`doc/notes/refbuf-det-centre.md`). The refbuf_lead_unit fault is judged by `make
det-check`, the det_align deck alone at typical against the row's 25 ps, in place of three
model benches; `make test` took 2320 s in C18 with all four faults caught. After C18 the logic's feed-forward takes the profile one REF cycle
late, so the code moves after the pulse that carries the pointer's step; by hand (run f1)
the loop then locks at tt, ss and ff on the extracted ring (`doc/notes/loop-ff-timing.md`).

**Since CI run C20.** The flow bench's time-out is 100 minutes (CI run C21 stopped it at
signoff's default 30 on a loaded machine). The logic registers the PPI decode a full period
after its sample, so the flow meets setup at its slow corner (0.862 ns,
`doc/notes/flow-setup-retime.md`). The bias's vbn filter sits near 7 kHz, and the model
carries the bias as two RC states, so the random-jitter estimate meets 10 ps at every corner
(attempt 4 in `doc/notes/rj-bias-noise.md`). The model takes the drawn ring's own phase dip
after a code step from the kick deck, which brings the agreement within 20 % at typical
(attempt 4 in `doc/notes/agreement-step.md`). The loop bench no longer reruns a KLU deck whose
operating point gmin stepping rescued (`doc/notes/loop-klu-overflow.md`). A tune that started
the ss loop within 1 LSB met the spur but showed a slip at a 128-code carry
(`doc/notes/loop-ss-start.md`), so that tune was not kept.

The plots below are from CI run C23 on the extracted ring: the transistor loop's lock at
each corner, the model's lock from reset at typical, the settled tuning map of every band at
each corner, and the random-jitter estimate by source (`doc/datasheet.md` section 9).

![lock](doc/plots/lock.png) ![lock from reset, model](doc/plots/lock_model.png)
![tuning](doc/plots/tuning.png)
![phase noise by source](doc/plots/phase_noise_by_source.png)

## 2. Runs

The table lists the runs behind the figures. CPU seconds are of one core.

| run | what | where |
|---|---|---|
| R2 | `benches/ring.sp` at each corner (`benches/blocks/run.sh`), ring with its bias and the core's load (`tiavo_ring_load`), after the hold and DAC changes | schematic |
| M3 | the model bench (`benches/loop.py --bench model`) at each corner: block decks, then the model around the real logic; 1540 to 1660 s of CPU a corner | schematic decks, model |
| M4 | the model bench at each corner after the model runner took the corner's supply (`doc/notes/model-run-vdd.md`), three side by side with run l8: 1165 to 1201 s a corner | schematic decks, model |
| L | `bash benches/logic.sh`: the logic bench in Verilator and the reset test in Icarus | model, logic |
| l6 | `benches/loop.py` at each corner, three side by side: tune, start pass, then 75 periods of the whole core with the logic in d_cosim | schematic |
| l8 | `benches/loop.py` at each corner, three side by side with run M4: the model run (block decks and model, 1061 to 1083 s of CPU), tune, start check, then 55 periods of the whole core with the logic in d_cosim (1426 to 1803 s) | schematic, model |
| M5 | the model bench at ss and ff after the small decks' cut and the model's carry-only kicks: every model row met but rj_integer (det_align 23.29 and 23.88 ps), 1097 and 1117 s of CPU | schematic decks, model |
| M6 | the model bench at tt and ss, side by side, its first six decks three at a time: 677 and 660 s of wall time for 1116 and 1070 s of CPU, the figures at ss as in M5 | schematic decks, model |
| l9 | `benches/loop.py` at each corner, three side by side with two helpers' benches: the model on the loop's own tune and a 9-point PRC (223 to 274 s of CPU), tune, start check, 55 periods of the whole core (1428 to 1796 s); 2109 to 2527 s a corner | schematic, model |
| l10 | as l9, with the tune's fine codes read in runs of their own: 2258 to 2727 s a corner, the transistor run 1468 to 1977 s | schematic, model |
| SS | `make supply-step`: the transistor run at tt in integer mode through a -50 mV and a +50 mV step of both supplies, two runs side by side (1906 and 1939 s) | schematic |
| X | `make crossings`: each block's shortest deck at four corner crossings (`doc/crossings.md`), before the ring's hold and DAC changes | schematic |
| C1 | `bash .ci/run` in a fresh clone with an empty HOME, commit 81f61e9 (the code of run l6): 5001 s. `SIGNOFF FAIL`: the model bench stopped at every corner on an empty SIGNOFF_SEED (mended afterwards, `doc/notes/model-bench-seed.md`), so no model row had a figure and the detector-clock fault caught nothing. Its loop bench gave locked = 1 at tt, ss and ff, spur -33.96, -33.71 and -34.31 dBc, 4089, 3504 and 3972 s a corner | schematic |
| S1 | `signoff sim signoff/tiavo.toml model` at each corner after that mend: every model row met but rj_integer (det_align 11.82, 22.85, 23.13 ps; rj_integer 12.79, 12.03, 15.81 ps at tt, ss, ff) | schematic decks, model |
| C2 | `bash .ci/run` in a fresh clone with an empty HOME, commit c77dee0 (the code of runs l8, m4 and SS): exit 0, `SIGNOFF OPEN`, 7323 s for `make test` on this 8-core machine, over CI's 45-minute aim and over 120 minutes. Loop bench under signoff's own header: locked = 1 at tt, ss and ff (transistors and model), spur -34.63, -31.99 and -34.19 dBc, step_err_pct 56.5, 112.4 and 39.7 %, 3776, 3748 and 4072 s a corner; model bench det_align 11.82, 22.85, 23.13 ps; the three faults caught (2839 s) | schematic, model |
| C3 | `bash .ci/run` in a fresh clone with an empty HOME, commit 1af9899 (the code of run l10, the model's carry-only kicks and the cut model bench): exit 0, `SIGNOFF OPEN`, 5636 s for `make test` (main phase 3231 s, faults 2290 s). Loop bench: locked = 1 at tt, ss and ff (transistors and model), spur -34.66, -34.00 and -34.19 dBc, step_err_pct 67.3, 50.8 and 48.7 %, 3024, 2802 and 3076 s a corner; model bench det_align 11.84, 22.78 and 23.15 ps, 1001 to 1055 s of CPU a corner; the three faults caught | schematic, model |
| b1 | `benches/loop.py` at each corner, three side by side, with the comparison beside the transistor run: locked = 1 everywhere, step_err_pct 67.7, 93.6 and 35.3 % without the bias share, 757 to 860 s of CPU a corner | schematic, model |
| x2 | the model of the comparison run again on run b1's tune, start check, PRC and transistor waveforms, with the filtered bias's share of each code step from `ring_kick.sp` at the loop's code: step_err_pct 11.0, 14.0 and 28.5 % | schematic, model |
| K | `benches/blocks/ring_kick.sp` alone at tt, and a one-microsecond form of it at each corner (700 to 760 s of CPU each): the share of a -24-code step with `fast` low, 0.83 to 0.85 of 24 K at 60 ns inside a group and 1.76 to 1.80 across a carry, decaying in 0.6 to 0.9 us | schematic |
| H | three cascode attempts on a copy of the ring and bias, `benches/ring.sp` at tt: 108.7, 97.2 and 234.4 MHz/V (`doc/notes/ring-supply-sensitivity.md`) | schematic |
| m8 | the model bench at each corner with the kick and start-up decks: every model row met but rj_integer, 789 to 840 s of CPU, 379 to 409 s of wall time | schematic decks, model |
| C4 | `bash .ci/run` in a fresh clone with an empty HOME, commit 5923fe0: exit 0, `SIGNOFF OPEN`, 1850 s for `make test` (spec 1094 s, faults 700 s). Loop bench: locked = 1 at tt, ss and ff (transistors and model), spur -34.66, -34.00 and -34.19 dBc, step_err_pct 8.4, 84.5 and 48.8 %, loop_run_s 1030, 1003 and 1054 s (wall) and loop_cpu_s 1241, 1191 and 1268 s a corner; model bench: every model row met but rj_integer, 736 to 785 s of CPU; the three faults caught | schematic, model |
| C5 | `bash .ci/run` in a fresh clone with an empty HOME, commit 202eab2 (C4's code with review mends to comments, imports and one unused model variable): exit 0, `SIGNOFF OPEN`, 1772 s for `make test`; every figure as in C4; loop bench 1127, 1077 and 1171 s of CPU at tt, ss and ff; the three faults caught | schematic, model |
| C6 | `bash .ci/run` in a fresh clone with an empty HOME, commit 49fa963 (the review's mends: the model bench's load include, the model's dump-group width, import order): exit 0, `SIGNOFF OPEN`, 1913 s for `make test`; every figure as in C4; loop_run_s 1091, 992 and 1054 s, loop_cpu_s 1299, 1182 and 1281 s at tt, ss and ff; the three faults caught | schematic, model |
| C7 | `bash .ci/run` in a fresh clone with an empty HOME, commit c5f0b68 (C6's code with notes and README only), on a new machine of the same kind: exit 0, `SIGNOFF OPEN`, 2112 s for `make test` (spec 1294 s, faults 761 s); every figure as in C4; loop_run_s 1227, 1125 and 1255 s, loop_cpu_s 1442, 1317 and 1488 s at tt, ss and ff; the three faults caught | schematic, model |
| C8 | `bash .ci/run` in a fresh clone with an empty HOME, commit 148286d (C7's code with the model's kick figures made required): exit 0, `SIGNOFF OPEN`, 2323 s for `make test` (spec 1458 s, faults 799 s); every figure as in C4; loop_run_s 1356, 1240 and 1411 s, loop_cpu_s 1610, 1477 and 1676 s at tt, ss and ff (over the 25-minute budget at tt and ff, within 30); the three faults caught | schematic, model |
| C9 | `bash .ci/run` in a fresh clone with an empty HOME, commit 549a507 (R30 to R41): exit 0, `SIGNOFF OPEN`, 5453 s for `make test` (spec 3537 s, faults 1823 s); loop bench locked = 1 at tt, ss and ff, loop_run_s 3172, 2973 and 3370 s, loop_cpu_s 3821, 3560 and 4065 s; no step_err_pct (edges counted one early, mended after); model bench 2823 to 3059 s of CPU a corner; the three faults caught | schematic, model |
| i1 | `benches/loop.py --tag i1` at tt, ss, ff, fs_125C_1v71 and sf_n40C_1v89, side by side, on the code of C9 but the refbuf before run D1; measured again (`--remeasure`) after the edge numbering's mend | schematic, model |
| n1 | `benches/loop.py` at ss_125C_1v71 and fs_125C_1v71, side by side, with the tune's band move (run folders `*_b1`): band 5, codes 303 and 277, locked = 1, spur -35.14 and -33.16 dBc, power 3.21 and 3.63 mW, step_err_pct 28.3 and 88.4 %, 2815 and 2802 s of CPU (`doc/notes/loop-settled-start.md`) | schematic, model |
| C10 | `bash .ci/run` in a fresh clone with an empty HOME, commit 3522b6e (run n1's band move, the sequencer's bypass over the restore after a loss in spread): exit 0, `SIGNOFF OPEN`, 4930 s for `make test` (spec 3442 s, faults 1398 s); loop bench locked = 1 at tt, ss and ff, step_err_pct 21.9, 39.9 and 10.9 %, loop_run_s 3086, 2847 and 3316 s, loop_cpu_s 3709, 3417 and 3997 s; model bench 1645 to 1670 s of wall time a corner; the three faults caught | schematic, model |
| X2 | `make crossings` whole at commit 92116ce: 10 decks at the six crossings, 60 runs, 2121 s of wall time, every run completed; misses as listed in signoff/pending, and a latched start at ff_025C_1v80_rchigh that the deck's 36 ns window cut (243.6 MHz over 48 ns; `doc/crossings.md` section 8) | schematic |
| C11 | `bash .ci/run` in a fresh clone with an empty HOME, commit 3fe02fc (ring_start.sp's 48 ns latched run; a layout job in Magic on one or two cores beside its first minutes): `SIGNOFF FAIL` (the spec check in error at ss, the faults 3 of 3 caught in 1584 s). The loop bench stopped at ss_125C_1v71 in its tune, where the fine pair, run side by side, read each other's data file (`doc/notes/loop-tune-race.md`, mended in commit 7fd902c, not yet run in CI); at tt and ff every figure as in C10 (loop_cpu_s 3425 and 3737 s), the model bench as in C10 at all three corners with latch_start 278.5, 257.6 and 310.3 MHz, spec phase 3177 s | schematic, model |
| landing | CI's run of the landing of commit dfe16f2 (the tune race's mend, 7fd902c, and C11's records) on CI's own machine: passed, 5033 s; its figures were not kept | schematic, model |
| s20 | `benches/loop.py --tag s20` at tt, the transistor run started in lock (30 cycles), stop at 7.3 cycles: locked = 1, spur -34.05 dBc, step_err_pct 17.7 %, 1332 s of CPU (`doc/notes/loop-start-in-lock.md`) | schematic, model |
| s21 | as s20 with the stop at 7.75 cycles: locked = 1, spur -34.01 dBc, step_err_pct 20.5 %, 1254 s of CPU | schematic, model |
| s22 | as s21, aimed a quarter edge past the expected lock point, with the REF-loss watchdog and the kick deck's two steps as two decks: locked = 1, first pulse 0.165 edge past the lock point, correction -0.101 edge, spur -33.92 dBc, power 2.644 mW, duty 51.35 %, step_err_pct 21.8 %, 726 s of wall time for 1337 s of CPU | schematic, model |
| k1, k2 | `benches/blocks/ring_kick.sp` at tt, ss and ff through `model.run_deck`: whole (k1) and as its two steps in two decks side by side (k2); group figures the same, kick_tau_ns 749 to 956, 879 to 1155 and 654 to 864 ns (`doc/notes/ring-kick-split.md`) | schematic |
| L2 | `make logic` and `make -C rtl reset-test` with the REF-loss watchdog: 1 of 20 cases fails (supply_step), unknown_outputs 0 (`doc/notes/rtl-ref-loss.md`) | model, logic |
| C12 | `bash .ci/run` in a fresh clone with an empty HOME, commit 3bb5dd0 (the code of run s22): exit 0, `SIGNOFF OPEN`, 2743 s for `make test` (spec 1820 s, faults 836 s), 15445 s of CPU summed over its processes; loop bench locked = 1 at tt, ss and ff (transistors and model), bands and codes 3/570, 5/310 and 2/480, spur -34.38, -35.52 and -31.90 dBc, step_err_pct 17.0, 24.6 and 58.1 %, loop_tr_cycles 30, loop_run_s 1626, 1487 and 1753 s, loop_cpu_s 1950, 1782 and 2074 s; model bench 1067 to 1097 s of wall time a corner, jitter_spread_ps 35.58, 37.11 and 36.11 and track_bw_mhz 0.1965, 0.146 and 0.3003, the other model rows as in C10; the three faults caught | schematic, model |
| s23 | `benches/loop.py --tag s23` at ss after C12, the first pulse aimed a quarter edge past LOCK_Z + d / LOCK_BETA: band 5, code 299, lock estimate 0.146 edge against a lock point of 0.007, first pulse 0.330 edge from it, correction -0.200 edge, locked = 1, spur -35.43 dBc, step_err_pct 36.9 %, 1371 s of CPU (`doc/notes/loop-start-in-lock.md`) | schematic, model |
| C13 | `bash .ci/run` in a fresh clone with an empty HOME, commit 00cc38e (run s23's aim): exit 0, `SIGNOFF OPEN`, 2053 s for `make test` (spec 1267 s, faults 724 s), 11863 s of CPU summed over its processes; loop bench locked = 1 at tt, ss and ff (transistors and model), bands and codes as in C12, first pulse +0.181, +0.290 and +0.071 edge from the lock point, spur -34.34, -35.52 and -31.79 dBc, step_err_pct 19.0, 25.5 and 57.6 %, loop_tr_cycles 30, loop_run_s 1205, 1136 and 1223 s, loop_cpu_s 1449, 1326 and 1475 s; model bench 833 to 849 s of wall time a corner, every model row as in C12; the three faults caught | schematic, model |
| C14 | `bash .ci/run` in a fresh clone with an empty HOME, commit 91d33a0 (the review's mends: the tune's code range and the held enables checked): exit 0, `SIGNOFF OPEN`, 1831 s for `make test` (spec 1126 s, faults 647 s), 10398 s of CPU summed; every loop and model figure as in C13, loop_tr_cycles 30, loop_run_s 1034, 960 and 1083 s, loop_cpu_s 1231, 1147 and 1296 s; model bench 725 to 743 s of wall time a corner; the three faults caught | schematic, model |
| T3 | `benches/blocks/det_align.sp`, `pg_width.sp` and `pg_idle.sp` at tt, ss, ff, sf_n40C_1v89 and fs_125C_1v71 with the PG's stage S3 and the reference buffer's copy re-set (`doc/notes/refbuf-det-tracking.md`): det_align 7.44, 20.81, 21.78, 8.33 and 26.72 ps, pg_skew 4.62 ps worst | schematic |
| A2 | `signoff run signoff/tiavo_ring.toml` on commit c81c34d: `SIGNOFF PASS` in 99 s (DRC, LVS, pex, the three drawn rows at tt, ss and ff, the layout fault caught) | extracted |
| e1 | `benches/loop.py` at tt, ss and ff on the extracted ring (commit c81c34d), three side by side: at tt locked = 1 (transistors and model), band 4 code 281, first pulse +0.073 edge from the lock point with a correction of -0.062, spur -33.55 dBc, power 3.376 mW, duty 51.36 %, step_err_pct 106.0 %, loop_run_s 726, loop_cpu_s 1353; at ss and ff the comparison's kick deck stopped on a carry share that did not fall (mended in caceaf2) | extracted, model |
| C15 | `bash .ci/run` in a fresh clone with an empty HOME, commit caceaf2 (the extracted ring in every bench): `SIGNOFF FAIL` for tiavo (about 43 minutes from start to verdict; spec 1420 s, faults 769 s), `SIGNOFF PASS` for tiavo_ring. Loop locked at tt and ff, lost at ss (spur -21.59 dBc); model beta 0.489, 0.389 and 0.509, det_align 25.37 ps at ss; the model bench stopped at tt on its spread window; faults bias_rb_short and regs_wtrim_reset caught, refbuf_lead_unit unjudged as det_align fails without it (`doc/notes/loop-drawn-ring.md`) | extracted, model |
| m1 | `benches/loop.py --tag m1 --stop-cycle 9` at tt with the hand-over check of the enables: the logic drove every held level and both enables at 1.8 V; the bench then stopped on its integer window, past the 9 cycles simulated, as it must | schematic |
| j1 | `benches/blocks/ring_inject.sp` (17 PRC points, no edge map) at ss_125C_1v71, band 5 code 570, on copies of the extraction with the injector's devices scaled: beta 0.378 as drawn, 0.390 with the band 0 copy 2x, 0.389 with the limits 1.5x, 0.430 with the switches 2x (ring 3.6 % slower), 0.449 with both; 0.518 at tt and 0.508 at ff as drawn (`doc/notes/ring-inject-drawn-ss.md`) | extracted |
| m10 | `benches/model.py` at tt, ss and ff (commit 9fd66a5: the f map past each band step's kick, codes 256, 768, 512 a band): lock in the spread window at every corner, jitter_spread 37.6, 42.35 and 36.65 ps, det_align 6.54, 30.82 and 24.51 ps, beta 0.489, 0.388 and 0.508, rj_integer 11.65, 10.28 and 13.92 ps (estimate), 2061, 2159 and 2052 s of CPU (`doc/notes/ring-model-band-kick.md`) | extracted, model |
| q1 to q3 | `benches/loop.py` at ss_125C_1v71 with the tune's fourth fine run (commits 9fd66a5 and c504f0f): start 51.4, 32.6 and 19.6 LSB over 600 MHz; integer window held, model locked, transistors not locked (the step window's first period 1.35, 1.41 and 1.28 edges short); spur -21.48, -22.90 and -25.82 dBc (`doc/notes/loop-tune-fourth-run.md`) | extracted, model |
| C16 | `bash .ci/run` in a fresh clone with an empty HOME, commit c504f0f (the f map past each band step's kick, the tune's fourth fine run): exit 0, `SIGNOFF OPEN` for tiavo, `SIGNOFF PASS` for tiavo_ring, 4565 s for `make test` (spec 2438 s, faults 2027 s, 24872 s of CPU). Loop locked at tt and ff, not at ss (step window; spur -26.27 dBc); the model bench holds lock at every corner; faults bias_rb_short, regs_wtrim_reset and layout_ring_a2_half caught, refbuf_lead_unit unjudged (`doc/notes/loop-tune-fourth-run.md`, `doc/notes/ci-runtime.md`) | extracted, model |
| C17 | `bash .ci/run` in a fresh clone with an empty HOME, commit 040af7d (the f map in closed form): spec check about 2150 s, every spec figure as in C16; stopped by hand in its fault phase, where refbuf_lead_unit reran the model bench at three corners, once `make det-check` had replaced that rerun | extracted, model |
| u1 | `benches/blocks/det_align.sp` at tt, ss and ff with C17's zeros and detector offsets, the lead trim units at l 1.20, 1.26 and 1.32 um in copies: det_align 6.28, 25.37, 20.58 / 8.06, 22.72, 21.86 / 9.83, 20.04, 23.15 ps; 1.26 kept (`doc/notes/refbuf-det-centre.md`) | extracted |
| u2 | `benches/model.py --params-only` at sf_n40C_1v89 and fs_125C_1v71 with the kept lead units: det_align 1.87 and 21.86 ps, beta 0.539 and 0.439 (`doc/notes/refbuf-det-centre.md`) | extracted |
| C18 | `bash .ci/run` in a fresh clone with an empty HOME, commit fa22db9 (the kit's ngspice init in hand runs, the centred lead units, the refbuf fault judged by `make det-check`): exit 0, `SIGNOFF OPEN` for tiavo, `SIGNOFF PASS` for tiavo_ring, 2320 s for `make test` (spec 2052 s, faults 139 s, 14040 s of CPU). det_align 8.06, 22.72 and 21.86 ps; loop locked at tt and ff, not at ss (spur -26.31 dBc), loop_run_s 1955, 1698 and 1812 s; all four faults caught (`doc/notes/ci-runtime.md`) | extracted, model |
| f1 | `benches/loop.py --tag f1` at tt, ss and ff with the feed-forward a cycle late: locked = 1 at every corner (transistors and model), step_epc_dev 0.56, 0.66 and 0.47, spur -33.59, -26.32 and -35.02 dBc, step_err_pct 126.2, 117.7 and 31.7 %, loop_run_s 989, 807 and 843 s (`doc/notes/loop-ff-timing.md`) | extracted, model |
| C19 | `bash .ci/run` in a fresh clone with an empty HOME, commit dbec56d (run f1's logic): exit 0, `SIGNOFF OPEN` for tiavo (19 of 30 spec items), `SIGNOFF PASS` for tiavo_ring, 2529 s for `make test` (spec 2280 s, faults 134 s, 13311 s of CPU; the flow's first runs on two cores beside it). The loop locked at tt, ss and ff (transistors and model), loop_run_s 2065, 1943 and 2159 s; spur -26.32 dBc at ss; all four faults caught | extracted, model |
| C20 | `bash .ci/run` in a fresh clone with an empty HOME, commit 3d007c2 (the logic's flow bench in the sign-off): exit 0, `SIGNOFF OPEN` for tiavo (25 of 30 spec items, goals passed: power_total_mw 7.74 mW), `SIGNOFF PASS` for tiavo_ring, 2245 s for `make test` (spec 2018 s, faults 124 s, 14367 s of CPU). Flow: 0 route and antenna violations, setup slack -3.155 ns at slow and 4.178 ns at fast, hold 0.378 and 0.146 ns, logic 4.359 mW; loop locked at tt, ss and ff, loop_run_s 1812, 1731 and 1924 s; all four faults caught | extracted, model, flow |
| C21 | `bash .ci/run` in a fresh clone with an empty HOME, commit 3129ae1, beside two helpers' hand benches (load average near 20 on eight cores): `SIGNOFF FAIL` for tiavo, exit 2. The flow bench had not finished after signoff's default 30 minutes, so the seven flow rows gave no value; every other row as in C20 (`doc/notes/ci-runtime.md`) | extracted, model, flow |
| r2 | `make flow` on the retimed logic (commit 034b2f2): route and antenna violations 0, setup slack 0.862 ns at slow and 4.183 ns at fast, hold 0.259 and 0.106 ns, logic 4.376 mW; 814 s of wall time, 1264 s of CPU (`doc/notes/flow-setup-retime.md`) | flow |
| rel | `signoff run signoff/tiavo.toml --release -j 3` on commit 034b2f2 in a fresh clone: `SIGNOFF FAIL`, spec 26 of 30 items (ref_spur -26.35 dBc at ss, agreement 127.2 %, rj_integer 13.79 ps, logic_failures 1), goals passed (power_total_mw 7.75), faults 3 of 3 | extracted, model, flow |
| s1 | `benches/loop.py --tag s1` at ss with the tune brought within 6 LSB by a fifth secant run (not kept): start 0.18 LSB off, spur -32.71 dBc, but locked = 0 after a one-code tracking step across the 128-code carry at 640 (`doc/notes/loop-ss-start.md`) | extracted, model |
| C22 | `bash .ci/run` in a fresh clone with an empty HOME, commit bbe6db7 (run rj4's bias merged): exit 2 in `make test` before the sign-off, at the Icarus smoke testbench, whose acquisition checks read the pointer one cycle before the registered decode loads it (`doc/notes/flow-setup-retime.md`) | logic |
| C23 | `bash .ci/run` in a fresh clone with an empty HOME, commit 104e856 (the vbn filter, the model's two bias states and phase share, the retimed logic, the KLU log check), with a hand loop bench beside it for its first 30 minutes: exit 0, `SIGNOFF OPEN` for tiavo (27 of 30 spec items; rj_integer 5.41, 5.02 and 6.36 ps, estimate; setup slack at slow 0.862 ns), `SIGNOFF PASS` for tiavo_ring, 2761 s for `make test` (spec 2496 s, faults 154 s, 17101 s of CPU). Loop locked at tt, ss and ff, spur -34.68, -26.62 and -32.82 dBc, step_err_pct 13.8, 62.5 and 26.1 %, loop_run_s 2287, 2261 and 2376 s; model bench 2351 to 2491 s of CPU a corner; all four faults caught | extracted, model, flow |
| C24 | `bash .ci/run` in a fresh clone with an empty HOME, commit 0848ac7 (C23's code with docs), alone on the machine: exit 0, `SIGNOFF OPEN` for tiavo (27 of 30 spec items), `SIGNOFF PASS` for tiavo_ring, 2636 s for `make test` (spec 2348 s, faults 162 s, 17233 s of CPU). Loop locked at tt, ss and ff, spur -34.70, -26.70 and -32.83 dBc, step_err_pct 14.5, 61.2 and 25.5 %, loop_run_s 2161, 2136 and 2223 s; rj_integer as in C23; all four faults caught | extracted, model, flow |
| rj4 | the vbn filter near 7 kHz (attempt 4) and the model's two bias states, by hand on the extracted ring: `benches/model.py` at tt, ss and ff (rj_integer 5.41, 5.02 and 6.36 ps, estimate; lock_us 104.8, 104.8 and 105.1; jitter_spread 38.25, 46.52 and 34.91 ps), `benches/loop.py --tag rj4` at tt, ss and ff (locked = 1 at every corner, spur -34.66, -26.60 and -32.80 dBc, step_err_pct 135.7, 121.6 and 38.8 %), ring bench and ring_fast.sp through run.sh (`doc/notes/rj-bias-noise.md`) | extracted, model |
| a1 | `benches/loop.py --tag a1` at tt, ss and ff, one at a time, with the ring's phase share of each code step from the kick deck's first window in the model: locked = 1 at every corner (transistors and model), spur -33.58, -26.31 and -34.99 dBc, power 3.377, 3.373 and 2.827 mW, duty 51.08, 51.14 and 50.96 %, step_err_pct 19.5, 45.1 and 22.8 %, loop_run_s 1042, 996 and 1167 s (`doc/notes/agreement-step.md`, attempt 4) | extracted, model |
| d40, d60 | `benches/loop.py --ref-duty 40` and `--ref-duty 60` at tt, the tune, transistor run and model at that REF duty: locked = 1 and 1, spur -31.81 and -36.14 dBc, step_err_pct 17.4 and 13.2 %, loop_run_s 1252 and 1311 s | extracted, model |
| y1 | the model of run f1's comparison run again on that run's tune, PRC and kick decks, with the phase shares and the variants of attempt 4 (a faster ring, a 17-point PRC, a stronger PRC): step_err_pct 20.2, 45.3 and 23.0 % with the shares alone | extracted, model |
| p17 | `benches/blocks/ring_inject.sp` with 17 PRC points at run f1's band and code at tt (4, 281) and ss (5, 658): beta 0.518 and 0.377, the 9-point PRC's values at the shared offsets | extracted |

## 3. Commands

```
make run       # sets up, builds the model and runs it from reset through calibration,
               # lock and spread at typical (about a minute)
make test      # sets up, runs the measurement tests, the logic's smoke, reset and logic
               # benches, `signoff run` on each configuration in signoff/, and prints the
               # list of what is not met yet
```

Both commands install their pinned Python packages (`requirements.txt`) first. `bash .ci/run`
installs what the project uses and runs `make test`. `make loop CORNER=ss_125C_1v71` runs the
loop bench (model run and transistor run) at a corner, `make bias-step` the bias after one-code steps at three corners, `make supply-step` the transistor loop
through a 50 mV supply step at typical, `python3 benches/loop.py --bench model --corner C` the whole
model bench, `make crossings` each block's shortest deck at the six corner crossings
(outside CI, results in `doc/crossings.md`), and `make layout` the ring's layout with Magic's
DRC, Netgen's LVS and the merged extraction that every bench simulates (output in
build/layout/; `make test` runs it first).

The project needs these tools on PATH: ngspice 45 (with d_cosim), Verilator, Icarus Verilog,
Magic, Netgen, KLayout, Python 3, and `signoff`, the project's sign-off command. Two
configurations are signed off side by side: `signoff/tiavo.toml` (every row of the
specification) and `signoff/tiavo_ring.toml` (the drawn ring alone, kind analog). `signoff` judges every row of the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`signoff run signoff/tiavo.toml --release`, whose bars let no item stay open, was tried once,
on commit 034b2f2 with `-j 3` (run rel, 4356 s for its spec check). It gave `SIGNOFF FAIL
tiavo`: the spec check passed 26 of 30 items and failed the four then pending (ref_spur at
ss, agreement, rj_integer and logic_failures), the goal power_total_mw passed at 7.75 mW and
the three faults were caught. The IP is therefore not signed off.

## 4. Registers

The register bus is clocked by REF. A write is taken on a rising edge of REF and a read is
combinational. A write outside a register's range is refused, leaves every register as it
was and sets STATUS.refused, which the next accepted write clears. Writes to addresses 11 to
15 are always refused. The table lists the registers.

| address | name | bits | reset | accepted writes |
|---|---|---|---|---|
| 0 | CTRL | 11:0, below | 0x581 | bits 15:12 zero |
| 1 | PRESET | 9:0 code, 12:10 band, 13 start from PRESET instead of calibration | 0x0a00 | bits 15:14 zero |
| 2 | MSTEP | mean step by hand, 1/4096 edge, signed | 0 | -4095 to 0 |
| 3 | KFF | feed-forward gain in manual mode and from PRESET, 1/16 code per edge | 0 | any |
| 4 | TRACK | 3:0 tracking threshold, detector decisions a step | 8 | 1 to 15 |
| 5 | PTR | 2:0 PPI offset, 5:3 P_det | 0x06 | bits 15:6 zero |
| 6 | W | 1:0 pulse width trim | 2 | bits 15:2 zero |
| 7 | N | division ratio, reads 12 or 16 | 12 | 12 or 16 |
| 8 | DEPTH | 11:0 spread depth, 1/4096 edge | 1966 | up to 4095 |
| 9 | PERIOD | spread period, REF cycles | 1600 | even, 64 or more |
| 10 | BWAIT | time in BIAS, REF cycles | 500 | not 0 |
| 11 | LOSS | losses of lock and REF outages, saturating | 0 | read only |
| 12 | CAL | 9:0 calibrated code, 12:10 band | 0 | read only |
| 13 | KMEAS | K_ff measured by calibration, 1/16 code per edge | 0 | read only |
| 14 | TCODE | 9:0 tracking code | 512 | read only |
| 15 | STATUS | below | | read only |

The CTRL bits are listed below. Bits 0 to 7 and 11 act only with CTRL.auto clear (manual
mode). With it set the sequencer drives the blocks.

| bit | name | function |
|---|---|---|
| 0 | run | ring and bias on |
| 1 | inj | injection pulses |
| 2 | track | drift tracking |
| 3 | ff | profile feed-forward |
| 4 | acq | pointer acquisition from the PPI |
| 5 | spread | MSTEP in use |
| 6 | dither | MASH dither |
| 7 | fast | bias filter bypassed |
| 8 | auto | sequencer |
| 9 | spread_on | spread once locked (auto) |
| 10 | lms | LMS trim of K_ff (auto) |
| 11 | preset | pointer loaded with P_det, without a PPI sample |

The STATUS bits are listed below. ref_lost is sticky. It is cleared by reset and when
CTRL.auto is cleared and set again, which clears cal_fail and ring_dead too (cal_fail also
clears on a new N, ring_dead on the next calibration that counts). The three read 0 in
manual mode.

| bit | name | meaning |
|---|---|---|
| 0 | refused | the last write was refused |
| 1 | acquired | the pointer holds an acquired edge |
| 2 | locked | as the `locked` output |
| 3 | cal_fail | calibration could not reach the target, N falls back to 12 |
| 4 | ring_dead | calibration counted no DIV8 edge in a window |
| 7:5 | state | sequencer: 0 BIAS, 1 CAL, 2 ACQ, 3 TRACK, 4 LOCKED, 5 STOP, 6 IDLE or manual mode |
| 10:8 | pointer | pointer p, the edge that takes the pulse |
| 11 | ref_lost | the watchdog saw REF stop from ACQ to STOP |
| 14:12 | step | pointer step i, two's complement |
| 15 | spread | spread active |

`locked` and STATUS.locked fall as soon as the watchdog sees REF stop, while the REF-clocked
logic is still frozen. On REF's return the outage is counted in LOSS once and the sequencer
acquires again.

## 5. What is built, and what is not

Built: the eight analog blocks (`spice/`) and their wiring (`spice/tiavo_analog.sp`), the
core's ring load for benches (`spice/tiavo_ring_load.sp`), block decks (`benches/blocks/`),
the ring bench, the model bench and the loop bench in the two-run form (one script,
`benches/loop.py`, with `benches/model.py` and `benches/measure.py`), the transistor
supply-step run (`make supply-step`), the logic (`rtl/`:
registers, sequencer, SAR, Gray counter, lock detector, REF-loss watchdog, profile with its
stop sequence, MASH 1-1, pointer, tracking with feed-forward and LMS), its smoke and reset benches in Icarus, the
real-number model (`model/`) with the self-checking logic bench (`tb/tiavo_logic_tb.sv`), the
random-jitter budget (`model/rj_budget.py`), the ring's layout (`layout/tiavo_ring.tcl`) with
its configuration of kind analog, four planted faults (`tests/faults/`, one judged by
`make det-check`), the logic's OpenROAD flow (`flow/run.sh`, `make flow`), the datasheet
(`doc/datasheet.md`) and the corner-crossing run (`benches/crossings.sh`).

Not met, each in `signoff/pending` with its figures and reasons: the reference spur at ss,
the model's agreement with the transistors on the mean step at ss and ff (met at tt in hand
run a1, attempt 4 in `doc/notes/agreement-step.md`), and the ring's supply sensitivity with
the logic bench's supply-step case, which has three recorded attempts and waits for a
regulated ring supply. The spur at ss follows the transistor run's start offset with beta
near 0.39. A start within 1 LSB met it (run s1, -32.71 dBc) but a one-code tracking step
across the 128-code carry then slipped the ring (`doc/notes/loop-ss-start.md`, row
`dac_carry_ss`). ring_fast.sp misses its 2 LSB at ss on the extracted ring with either bias
filter, because it lets `fast` fall before the bias has recovered from the ring's start
(`doc/notes/ring-fast-ss.md`). `make test` took 43.9 minutes in CI run C24 (46.0 in C23 with a
hand bench beside it), within the 45-minute aim, but its 17233 s of CPU would take about
144 minutes on two cores (`ci_time`);
the loop bench takes 35 to 39 minutes of CPU a corner against 30 (`loop_runtime`).
The misses found at the corner crossings are listed there too.

Design failures met on the way, with cause and fix, are in `doc/notes/`. The design review's
faults R1 to R51 and cases C1 to C3, with the test or run that covers each, are in
`doc/design_review.rst`.

## 6. Repository

`spice/` blocks · `benches/` decks and bench scripts · `rtl/` logic · `model/` model and
budget · `tb/` logic benches · `tests/` measurement tests, cases and faults · `signoff/` the
locked limits, the configuration and the pending list · `doc/` review table, notes and plots.
