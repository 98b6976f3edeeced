.. ===========================================================================
.. design_review.rst : review faults and the runs that cover them
.. ===========================================================================

Tiavo design review
===================

1. Scope
--------

The plan was reviewed before any circuit (R1 to R12, and cases C1 to C3 from a second
reading), after the first transistor loop (R13 to R21 and R27 to R29), after the revision
that followed (R22 to R26), after the logic, model and corners had landed (R30 to R41), and before the ring is drawn (R42 to R51). Each entry below gives the failing case in short, its
severity, the fix, and the deck, bench or test that covers it. Severity is *high* where the
case breaks lock or a binding row, *medium* where it removes the margin of a row, and *low*
where it costs run time or clarity. Every entry that is not closed also stands in
``signoff/pending`` under the key given in its state.

2. Faults of the plan (R1 to R12)
---------------------------------

The table lists the faults found before any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - entry
     - failing case
     - severity
     - fix
     - covered by, state
   * - R1
     - The detector clocked at the pulse start reads early at the true lock point, and
       tracking pulls the ring 1.8 to 4.8 MHz off (spur -29 to -20 dBc).
     - high
     - The detector senses one fixed pair (ph2, ph6), clocked by ``ref_det`` at the PRC zero.
     - ``benches/blocks/det_align.sp`` (detector instant against each corner's PRC zero, all
       four trims); ``det_align_ps`` from the model bench. Met at typical in the model bench
       run (17.9 ps), see R15.
   * - R2
     - "PG k to stage k mod 4" injects odd edges four edges away.
     - high
     - Edge k is defined once by port order in ``tiavo_ring.sp``.
     - ``ring_inject.sp`` fires each edge alone (``edge_k_ok``); ``ring.sp`` gives
       ``edge_err_ps`` in port order; ``measure.edge_events`` fails on a break in the
       order. Closed.
   * - R3
     - Tracking follows the spread ramp only through a phase offset (27 to 43 ps rms).
     - high
     - Profile feed-forward ``dac = track_code + round(m K_ff)``, K from calibration,
       sign-sign LMS trim.
     - ``rtl/tiavo_track.sv``, LMS in ``rtl/tiavo_ctrl.sv``; the model's spread run and the
       logic bench's ``spread_on_off`` case. Built; the tracking-lag budget line is the
       model's ``jitter_spread_ps``.
   * - R4
     - An exact count cannot be the lock rule in spread or at a synchroniser's aperture.
     - high
     - Integer: 4-window total within 1536 +/- 1; spread: each window within 1 of
       384 + sum(i)/64; the PPI within two edges (C1).
     - ``rtl/tiavo_lock.sv``; model assertion ``locked implies the lock rule``; logic bench.
       Closed.
   * - R5
     - SAR bits decided at 6.25 MHz resolution are never undone.
     - high
     - Band on 64-cycle windows kept only one count below target, 10 fine bits on 256, one
       redundant step, PPI fine step.
     - ``rtl/tiavo_cal.sv``; logic bench ``sar_threshold`` (band at the keep limit) and
       ``counter_phases_0..3``. Closed.
   * - R6
     - Switching spread off leaves the pointer off the detector's edges.
     - high
     - At m = 0 clear both accumulators and the dither, force i = 0, walk to a valid edge;
       on a loss restore the code saved at m = 0.
     - ``rtl/tiavo_profile.sv``, ``rtl/tiavo_seq.sv``; model assertion; logic bench
       ``spread_on_off`` and ``loss_recovery``. The restore and the feed-forward term's fall
       to zero land on the DAC with ``bias_fast`` high, which falls once the restored code is
       on the DAC; logic bench ``slip_spread`` and ``slip_spread_moved`` (a restore that moves
       the DAC by 26 codes) under the DAC-jump assertion, which counts every load of the
       tracking code and every feed-forward step above one REF cycle's profile change
       (``doc/notes/rtl-spread-restore.md``). Closed.
   * - R7
     - The ring latches at power-up; a dead ring reads as unreachable.
     - high
     - Ring ``en`` holds stage 0 apart, cross pair unstable at both code ends; a zero count
       is ``ring_dead``.
     - ``benches/ring_start.sp`` (``latch_start_mhz``, ``ramp_start_mhz`` at every corner:
       278.5 and 286.2 MHz at tt, 258.2 and 225.5 at ss, 309.7 and 324.0 at ff, run by hand
       with ``benches/blocks/run.sh``; in CI the model bench runs it at every corner and
       stops when either figure is missing, run m7 at tt); logic bench ``ring_dead``. The hold devices at w = 1 let the ring run on while held
       at ss_125C_1v71 and were widened four times (``doc/notes/ring-hold-ss.md``). Closed.
   * - R8
     - The PPI sampled two cycles before the first pulse.
     - medium
     - PPI clocked at the detector's instant, result and ``sel`` on the same REF low.
     - ``rtl/tiavo_acq.sv``; model PPI with lag and aperture; logic bench ``ppi_bubbles``.
       Closed.
   * - R9
     - The bias still settling when calibration starts.
     - medium
     - Fast-settle bypass during BIAS; the sequencer waits twice the settling time.
     - ``benches/blocks/bias_settle.sp`` (``bias_settle_us``); BWAIT register; the model's
       bias step. Closed.
   * - R10
     - Spur terms added as powers; LSB too coarse for the range.
     - medium
     - Band plus 10-bit DAC, LSB at most 0.2 MHz; spur terms added as amplitudes (R26).
     - ``ring.sp``/``ring_tune.sp`` print the LSB at every corner; loop bench ``spur_dbc``.
   * - R11
     - The transistor loop ran 25 to 75 min a corner.
     - low
     - Short windows, faults on short benches (R20).
     - Loop bench ``loop_run_s``; see R20.
   * - R12
     - The PRC measured over less range than the loop uses.
     - medium
     - PRC over +/-4 edges.
     - ``ring_inject.sp`` (33 points in 0.25-edge steps at each corner's own code); the
       model takes the table.

3. Cases from the second reading (C1 to C3)
-------------------------------------------

The table lists the cases found by reading the plan again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - entry
     - failing case
     - severity
     - fix
     - covered by, state
   * - C1
     - The window rule lets through a ring that slips once every 64 cycles.
     - high
     - The PPI keeps sampling in lock; its edge must stay within two edges of the pointer;
       four misses in a row or in one window are a loss.
     - ``rtl/tiavo_lock.sv``; logic bench ``slip_integer`` and ``slip_spread`` (a ring at
       twice the hold range for 200 cycles); smoke bench's lock-detector section. Closed.
   * - C2
     - K from counts 32 codes apart reads half its value.
     - high
     - K over +/-128 codes on 256-cycle windows.
     - ``rtl/tiavo_cal.sv``; logic bench ``counter_phases_0..3`` on the slow set (smallest
       LSB). Closed.
   * - C3
     - Error against a fixed clock hides the agreement row.
     - medium
     - e is taken against the commanded mean phase (96 + m edges a cycle), same MASH
       sequence on both sides.
     - ``step_err_pct`` in the loop bench (``measure.mean_phase_error``, with tests): 57.7,
       117.0 and 69.6 % at tt, ss and ff (run l8), 83.8, 93.2 and 37.3 % (run l10, the
       model on the loop's own tune), 11.0, 14.0 and 28.5 % (run x2, the model with the
       filtered bias's share of each code step from ``ring_kick.sp``) and 8.4, 84.5 and
       48.8 % (CI run C4), against 20: met at tt, not at ss and ff; on the extracted ring
       19.5, 45.1 and 22.8 % (run a1, with the ring's phase share of each code step from
       ``ring_kick.sp``'s first window) (``doc/notes/agreement-step.md``, four attempts).
       Open (``tiavo:spec:agreement``).

4. Faults of the first transistor loop (R13 to R21, R27 to R29)
---------------------------------------------------------------

The table lists the faults found in the first loop on transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - entry
     - failing case
     - severity
     - fix
     - covered by, state
   * - R13
     - With ``fast`` low the ring's switching moves vbn by 2% (250 LSB).
     - high
     - Off-state clamps of the bias at L = 1 (their leakage at 125 C), large diodes; the loop
       runs with the filter in use.
     - ``benches/blocks/ring_fast.sp`` (``fast_step_lsb``: -0.43, -0.86, -0.38 LSB at tt, ss,
       ff). The loop bench starts the ring with ``fast`` high, as the sequencer does, and
       writes it low five periods before injection: a start with the filter in use left
       2.7 mV on vbn and the ring 9 MHz fast for microseconds
       (``doc/notes/loop-start-kick.md``). Closed.
   * - R14
     - Injection strength 0.30 to 0.74 over the corners; spur -28 dBc at ff.
     - high
     - Injector current limited by a mirror of the ring's own base and band legs.
     - ``ring_inject.sp`` at each corner's own code: beta 0.465, 0.458, 0.436. Closed.
   * - R15
     - The detector's instant is an open-loop replica, 21 to 37 ps off.
     - high
     - ``ref_det`` from a copy of the PG's width line on the same trim, with a fixed lead.
     - ``det_align.sp``: 9.8, 16.8, 18.4 ps at tt, ss, ff over the four trims. Closed with
       thin margin at ss and ff.
   * - R16
     - The bands barely overlap; 600 MHz at code 994 of 1023.
     - high
     - 3-bit band in steps of half the DAC span, band decided at code 256.
     - ``ring_tune.sp`` and the loop bench print band and code; headroom at the chosen band
       (``ring.sp`` run): 34.6/105.5, 61.5/34.0, 44.2/140.9 MHz up/down. Closed.
   * - R17
     - No range left for the layout.
     - high
     - fmin(ff) at most 420 MHz, fmax(ss) 700 to 780 MHz with the core's load.
     - ``ring.sp`` with ``tiavo_ring_load``: fmin(ff) 343 MHz, fmax(ss) 776 MHz. The drawn
       ring is later work (``layout``).
   * - R18
     - DAC updates kick the phase by 0.08 to 0.30 edge.
     - high
     - DAC and band change on REF low.
     - ``rtl/tiavo_track.sv``; ``ring_step.sp`` measures the code-step response. With the
       filter in use a one-code step still kicked the ring by several LSB through the
       filtered bias; the six low bits now steer their current to a dump instead of
       switching it off (``doc/notes/ring-dac-dump.md``). The loop bench prints
       ``dac_kick_edges``, the largest phase kick at a tracking step.
   * - R19
     - Block benches do not load the ring as the core does.
     - high
     - One ``tiavo_ring_load`` with the core's exact load; decks at each corner's own code.
     - ``spice/tiavo_ring_load.sp`` in ``ring.sp``, ``ring_tune.sp``, ``ring_inject.sp``,
       ``ring_fast.sp``, ``ring_step.sp`` and the budget's decks. Closed.
   * - R20
     - The transistor loop overflows CI (32 to 87 min a corner).
     - high
     - The specification's two-run form: the transistor run with 6 cycles to settle, 20 in
       integer mode and 10 after the mean step, the model run of the same writes with 12, 20
       and 24; no start pass (REF's phase is set in the run, ``doc/notes/loop-ref-align.md``).
     - Loop bench ``loop_run_s``: 2984, 2815 and 3243 s at tt, ss and ff with three corners
       side by side (run l8); ``loop_cpu_s`` 1241, 1191 and 1268 s in CI run C4, whose
       ``make test`` took 1850 s, and 1610, 1477 and 1676 s in CI run C8 (2323 s), the same
       work on a busier machine: within 30 minutes a corner, over 25 at tt and ff. With the
       settled start of R32, 3709, 3417 and 3997 s in CI run C10 (4930 s), over 30. Open
       (``loop_runtime``, ``ci_time``; ``doc/notes/ci-runtime.md``).
   * - R21
     - The README's commands do not set up a fresh machine.
     - medium
     - ``make setup`` (pinned packages) runs first in both commands.
     - ``.ci/run`` from an empty HOME.
   * - R27
     - A 50 mV supply step in lock slips cycles.
     - high
     - The ring's supply sensitivity at most a third of the hold range; tracking that speeds
       up while one-sided.
     - ``ring.sp`` prints ``df_dvdd_mhz_per_v`` (137.4, 136.0 and 152.4 MHz/V at tt, ss and
       ff in CI run C4, against a run without the step; 160 to 171 before, when the bias's
       settling was part of it), about 7 MHz for
       50 mV against a third of the hold range, 1.1 to 1.4 MHz: not met. Three cascode
       attempts in a copy read 108.7, 97.2 and 234.4 MHz/V at tt; the bias's own
       22 %/V and the core PMOS wells on vdd remain. Logic bench ``supply_step`` fails
       (listed); ``make supply-step`` on transistors at tt: -50 mV slips one ring period in
       14 cycles, +50 mV holds (runs supply_dn and supply_up,
       ``doc/notes/ring-supply-sensitivity.md``). Open (``supply_step``), out of reach
       without a new bias and ring supply.
   * - R28
     - The logic in d_cosim took none of its writes in one whole sign-off run.
     - high
     - The build proves the patched shim was compiled, runs the library's smoke deck and
       deletes a library that fails it; the loop bench checks the DAC and band the logic
       drives one cycle before injection and stops there.
     - ``make -C rtl cosim`` (``smoke_failures``); loop bench ``logic_check``. The exact
       cause of the recorded stall is not known (``doc/notes/rtl-cosim-stall.md``). The
       logic in d_cosim puts out nothing before its first REF edges, so the loop bench keeps
       the preset bias enabled itself (``doc/notes/loop-bias-start.md``).
   * - R29
     - The ring's range was held at typical only.
     - medium
     - Rows ``ring_*_corners`` at every corner.
     - ``benches/ring.sp`` under ``signoff run`` at tt, ss and ff. Closed.

5. Faults of the revised plan (R22 to R26)
------------------------------------------

The table lists the faults found in the revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - entry
     - failing case
     - severity
     - fix
     - covered by, state
   * - R22
     - With fmax(ss) above 800 MHz the unreachable case converges.
     - high
     - fmax(ss) within 700 to 780 MHz.
     - ``ring.sp`` at ss (775.6 MHz); logic bench ``unreachable_800`` on the slow set.
       Closed.
   * - R23
     - The model had no code-step response.
     - high
     - The ring deck measures the response and kick of code steps of both signs.
     - ``ring_step.sp``; the model applies them. Its figures are not yet settled values
       (``doc/notes/ring-step-*.md``). With ``fast`` low a step also moves the filtered
       bias for 0.6 to 0.9 us (against it inside a 64-code group, with it across a carry);
       ``ring_kick.sp`` measures that share at every corner and the model carries it
       (``dump_kick``, ``carry_kick``, ``kick_tau_ns``; ``doc/notes/agreement-step.md``).
   * - R24
     - A threshold band decision puts the code in the DAC's upper half.
     - medium
     - Band decided at code 256.
     - ``rtl/tiavo_cal.sv``; logic bench code-range check (256 to 895). Closed.
   * - R25
     - The loop bench could not meet its 25 minutes with the full block set.
     - medium
     - The loop bench measures only what its comparison uses.
     - The loop bench's model takes its ring from the loop's own tune and start check and a
       9-point PRC from ``ring_inject.sp`` at the loop's band and code (223 to 274 s of CPU a
       corner, runs l9 and l10); the model bench's other figures enter as fixed typical
       values (``FIXED_PARAMS``), and the code steps' bias share comes from ``ring_kick.sp``
       at the loop's code. The comparison runs beside the transistor run. Loop bench
       ``loop_cpu_s``: 1241, 1191 and 1268 s of CPU at tt, ss and ff (CI run C4), within
       25 minutes a corner; 1610, 1477 and 1676 s in CI run C8, over 25 at tt and ff; 3709,
       3417 and 3997 s in CI run C10. Open (``loop_runtime``).
   * - R26
     - The spur budget was summed wrongly.
     - medium
     - Terms of -45 dBc each beside the -48 dBc residual, as amplitudes (-33.6 dBc). A
       further term: the detector's sampling switches and the PPI's flops load the ring
       differently in each half of REF (about -36.7 dBc each, opposite in sign, about
       -56 dBc together while the PPI runs; ``doc/notes/spur-ref-load.md``).
     - Loop bench ``spur_dbc`` with ``fast`` low at every corner: -34.71, -32.83 and
       -33.40 dBc at tt, ss and ff (run l8; -33.98, -34.44 and -34.34 in run l6). Closed.

6. Faults after logic, model and corners (R30 to R41)
----------------------------------------------------

The landed tree was read block by block and run again (R30 to R36), and the revision that
answers those faults was read once more (R37 to R41). The table lists both sets. R33, R34
and R40 belong to the work that closes the rows and stand open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - entry
     - failing case
     - severity
     - fix
     - covered by, state
   * - R30
     - ``make cosim`` in a folder whose path holds a capital letter compiled the installed
       shim (ngspice's ``set`` lower-cases the path).
     - medium
     - ``setcs sourcepath``; vlnggen builds in ``build/rtl/Vl/``.
     - Every ``make cosim`` runs through ``build/rtl/Vl/``; with ``set`` the build stops on
       its guard (``doc/notes/rtl-cosim-path-case.md``). Closed.
   * - R31
     - At sf, -40 C, 1.89 V a PG started with q low stays there while REF is low, both
       injectors of its edge on.
     - high
     - q drives two inverters before the single-to-differential stage, so the pair cannot
       drag it.
     - ``benches/blocks/pg_idle.sp`` (old PG at sf: ``pg_idle_ok`` 0; new PG: 1 at tt, ss,
       ff, sf and fs), run by the model bench at every corner and judged by the project's
       own row ``pg_idle`` (``doc/notes/pg-idle-bistable.md``). The injn/injp skew reads
       4.84 ps at ss and 10.11 ps at fs against the stage's 4 ps: open
       (``pg_skew``), three attempts, best 4.63 ps at fs with the inverter PMOS at 1.68 um
       (run S3, the PG alone, not adopted).
   * - R32
     - The loop run released the ring 4.75 cycles before the first pulse with ``fast``
       falling 1.75 cycles after it; the start check moved the code by 22, 56 and 93 codes.
     - high
     - The tune reads the ring settled (110 ns after its start), a third run reads it at
       the chosen code with REF running and after ``fast`` falls; the loop releases the ring
       at edge 6 and lets ``fast`` fall at edge 18; the start check is gone. When the
       fine pair's code falls outside 256 to 767 the third run moves one band (512 codes).
     - Loop bench ``start_off_lsb`` and ``fast_step_lsb`` at every corner, and runs at
       fs_125C_1v71 and sf_n40C_1v89 outside CI (``doc/notes/loop-settled-start.md``);
       run n1 at ss and fs: band 5, codes 303 and 277, both locked.
   * - R33
     - The ring bench and the loop's tune put 600 MHz 65 to 87 codes apart at tt.
     - medium
     - Not yet mended. Settled, the ring with ``tiavo_ring_load`` still runs 8 MHz faster
       than in the core at tt (``doc/notes/loop-settled-start.md``), so the start's kick is
       not the whole cause. The agreement's fourth attempt showed that the tune's K and a
       faster ring do not explain the mean-step error (run y1,
       ``doc/notes/agreement-step.md``), so the code offset was not taken further.
     - Open, with the row-closing work.
   * - R34
     - ``step_err_pct`` reads 8.4 % at 50 % REF duty and 72.5 % at 40 %.
     - high
     - The model takes the ring's phase share of each code step from ``ring_kick.sp``'s
       first window at the loop's code, and the loop bench's ``--ref-duty`` sets the
       duty of the tune, the transistor run and the model's REF alike.
     - Runs a1, d40 and d60 on the extracted ring: 17.4, 19.5 and 13.2 % at tt at 40,
       50 and 60 % duty; 45.1 and 22.8 % at ss and ff (``doc/notes/agreement-step.md``,
       attempt 4); 13.8, 62.5 and 26.1 % at tt, ss and ff in CI run C23 with the vbn
       filter. Open at ss and ff (``tiavo:spec:agreement``).
   * - R35
     - The ring bench read fmin from four crossings in 20 to 36 ns, nothing below 200 MHz.
     - medium
     - fmin is read over the whole periods in 20 to 42 ns.
     - ``benches/ring.sp`` with a slowing load at tt: 101.06 MHz against 100.77 MHz over
       40 to 150 ns (``doc/notes/ring-bench-fmin-window.md``). Closed.
   * - R36
     - The phase-noise and lock plots were older than the figures beside them.
     - low
     - The phase-noise, tuning and lock plots regenerated from the run whose figures stand
       beside them (now CI run C23's model and loop bench folders, with the model's lock
       from reset), each titled with its run, with their generators in ``doc/plots/``.
     - ``doc/plots/lock.py``, ``doc/plots/phase_noise_by_source.py``,
       ``doc/plots/tuning.py`` (matplotlib, outside CI). Closed.
   * - R37
     - At the end of calibration the DAC left the calibrated code for two cycles (about
       100 codes at ff) as acquisition began.
     - high
     - The calibrated code stays on the DAC from the end of calibration; ``fast`` is high
       through calibration and falls once the final code is on the DAC.
     - Logic bench assertion in every case: with ``bias_fast`` low the DAC moves only by
       tracking or feed-forward steps (old logic: 17 jumps a cold start; fixed: none;
       ``doc/notes/rtl-dac-handover.md``). Closed.
   * - R38
     - d6 to d9 switched their legs off, so a step across a 64-code carry left -0.50 mV on
       vbn.
     - high
     - d6 to d9 steer their legs into dumps as d0 to d5 do.
     - ``benches/blocks/bias_step.sp`` (``make bias-step``, outside CI): largest reading
       1.23, 0.76 and 0.79 LSB at tt, ss and ff at 1, 5 and 20 us, against 2 (7.29 at tt
       before). Ring and bias power at the 600 MHz code at tt 1.566 mW before, 2.003 mW
       after (``doc/notes/ring-dac-carry-kick.md``). Closed.
   * - R39
     - A stage added after q delays the pulse but not ref_det, which copied only the PG's
       line and NAND3.
     - high
     - ref_det comes from a copy of the whole PG, stage included, loaded as an injector
       loads a PG.
     - Model bench ``det_align_ps`` at tt, ss and ff, and det_align at sf and fs recorded
       in ``doc/crossings.md`` (``doc/notes/refbuf-det-whole-pg.md``).
   * - R40
     - A 21 us bias kick is not in any deck's window.
     - high
     - The model carries vbn and vbp as two RC states, each time constant from
       ``bias_tau.sp`` and each share from the kick deck's windows; ``make bias-kick-long``
       compares the model with one 40 us ring-and-bias run at tt.
     - Model and loop benches of run rj4 with the vbn filter of attempt 4; open until the
       40 us comparison is recorded (``doc/notes/rj-bias-noise.md``).
   * - R41
     - The injection reference did not follow the DAC, so beta fell with the code (0.399
       at ss).
     - high
     - The reference copies d9 to d6 as it copies the bands, with dumps; the limits have
       four times their fingers.
     - ``ring_inject.sp`` in the model bench prints beta at the corner's code and at codes
       256 and 767 of its band (``doc/notes/ring-inject-dac.md``). Met on the schematic;
       on the extracted ring beta is 0.378 at ss (run j1), open with R43 as
       ``ring_beta_ss``.

7. Faults before the ring is drawn (R42 to R51)
-----------------------------------------------

The loop bench's time, the first drawing of the ring and its extraction were read before
the ring is drawn again (R42 to R45), and the revised plan once more by a reviewer with no
part in it (R46 to R50). R51 was found on the model with the real logic afterwards. R43 to
R45 and R50 belong to the ring's drawing; R44, R45 and R50 are closed with it, and R43
stands open on beta at ss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - entry
     - failing case
     - severity
     - fix
     - covered by, state
   * - R42
     - ``make test`` took 4930 s in C10, with a 59-cycle transistor run.
     - high
     - The transistor run starts in lock from the tune's third run and simulates 30
       reference cycles.
     - Loop bench ``loop_tr_cycles`` (30 at every corner), runs s20 and s21 at tt and CI
       runs C12, C13 and C14: ``make test`` 2743, 2053 and 1831 s
       (``doc/notes/loop-start-in-lock.md``,
       ``doc/notes/ci-runtime.md``). Closed; the fault phase took 139 s in CI run C18,
       within its 700 s, and ``make test`` 2320 s.
   * - R43
     - The first drawing runs at 619 MHz (tt) and 548 MHz (ss) at band 7 code 1023.
     - high
     - A compact core sized for its drawn load.
     - The compact drawing (``doc/notes/layout-ring-compact.md``: 15.8 to 16.4 fF a ph
       node, 109.07 x 554.07 um) read 631.6 MHz at ss; the bias resistor at 2.6 squares
       (``doc/notes/ring-drawn-load.md``) brings run A1 (``signoff/tiavo_ring.toml``,
       extracted) to fmax 686.9 MHz at ss, fmin 301.0 MHz at ff, edges 4.12 ps. Open:
       beta at ss reads 0.378 on the extraction (run j1, 0.389 in the model bench of CI
       run C15), against 0.45; three attempts in ``doc/notes/ring-inject-drawn-ss.md``
       (the one that reaches 0.449 takes fmax at ss under 665 MHz), pending as
       ``ring_beta_ss``. The loop at ss, after the tune's fourth run (runs q1 to q3,
       ``doc/notes/loop-tune-fourth-run.md``), held its integer window but not the step
       window; with the feed-forward a cycle late it locks at every corner (run f1,
       ``doc/notes/loop-ff-timing.md``). The spur at ss stays pending as ``ref_spur``.
   * - R44
     - Magic's extraction holds one transistor a finger and simulates about fifteen times
       slower.
     - high
     - A flattened, merged extraction through the cell's ``extracted`` key.
     - ``make layout`` writes it (259 devices, 1765 capacitors) and both configurations
       sign off on it; ``signoff extract`` writes 4307. CPU in
       ``doc/notes/ring-drawn-load.md``. Closed.
   * - R45
     - det_align rests on thin margins (19.43 ps at ff, 31.07 ps at fs) that the drawn ring
       will move.
     - medium
     - The PG stage of attempt S3 and a ref_det path that tracks the PGs', refit on the
       extracted ring.
     - S3 adopted and the copy re-set (run T3, ``doc/notes/refbuf-det-tracking.md``):
       7.44, 20.81, 21.78, 8.33 and 26.72 ps at tt, ss, ff, sf and fs on the schematic
       ring; the spread over tt, ss and ff is the ring's zero, 35.7 ps. On the extracted
       ring CI run C16 read 6.28, 25.37 and 20.58 ps at tt, ss and ff, the zero at ss moved
       by the weaker injection there (run m10's 30.82 ps at ss was a hand run without the
       kit's ngspice init, ``doc/notes/ngspice-init.md``). The lead trim units at l 1.26 um
       centre the spread (run u1, ``doc/notes/refbuf-det-centre.md``): CI run C18 reads 8.06,
       22.72 and 21.86 ps, and run u2 1.87 and 21.86 ps at sf and fs, all four trims. Closed;
       the margins of about 2 ps stand as ``det_align_margin`` and the PG's skew at sf and fs
       as ``pg_skew``.
   * - R46
     - A run started in lock would wait for the logic's writes, with band 2, code 512 and
       ``fast`` high on the core meanwhile.
     - high
     - The bench holds band, code, ``fast``, sel and width at the third run's levels until
       6.75 cycles and checks that the logic then drives the same.
     - Loop bench ``logic_check`` line (the run ends when it fails), tested in
       ``tests/test_loop_script.py``; runs s20 and s21.
   * - R47
     - Ten integer cycles break ``spur_dbc`` (20 periods at least) and the lock verdict (a
       half-edge preset error reads 0.54 edge from the median).
     - high
     - ``spur_dbc`` takes ten periods at least; the first pulse is aimed a quarter edge
       past the expected lock point; the windows are stated in the bench.
     - ``tests/test_measure.py`` (spur at ten periods, first correction); loop bench
       ``init_offset_edges`` and ``correction_sign_ok`` at every corner.
   * - R48
     - The budget misses 45 minutes on the plan's own figures.
     - high
     - ``ring_kick.sp``'s two steps as two decks side by side, in the model bench and the
       loop bench's comparison, beside the PRC deck.
     - Runs k1 and k2 (``doc/notes/ring-kick-split.md``); CI runs C12 to C14, phases
       against the budget (``doc/notes/ci-runtime.md``): faults 836, 724 and 647 s against
       700 s; 139 s in C18 once ``refbuf_lead_unit`` was judged by ``make det-check``. Closed.
   * - R49
     - A tune of two runs leaves no settled state at the loop's code.
     - high
     - The tune keeps three runs in sequence, each in its own folder; the third is the
       start and its code is the loop's.
     - Loop bench ``cal_code`` at every corner.
   * - R50
     - Drawing the ring silences ``ring_stage2_half``.
     - high
     - A layout fault, and the second circuit fault moved to a block that stays schematic.
     - ``layout_ring_a2_half`` (ph2's main NMOS with two fingers, a patch of
       ``layout/tiavo_ring.tcl``, caught by LVS in 36 s) and ``bias_rb_short`` (the bias
       resistor at half length: ring_fmin_corners 512 MHz at ff). With
       ``refbuf_lead_unit`` (judged by ``make det-check``, the det_align deck at typical
       against 25 ps) and ``regs_wtrim_reset``, all four were caught in CI run C18. Closed.
   * - R51
     - With REF stopped, ``locked`` stays 1 and no loss is counted.
     - high
     - A REF-loss watchdog in the DIV8 domain drops ``locked``, sets STATUS.ref_lost and
       counts a loss; the sequencer acquires again on REF's return.
     - Logic bench cases ``ref_loss_integer`` and ``ref_loss_spread``, reset test
       (``doc/notes/rtl-ref-loss.md``).
