# agreement: model and transistors differ on the mean step (met at tt, open at ss and ff)

**Failure.** Loop bench run l8 (schematic transistor run and the model fitted in the same run
at the same corner) printed step_err_pct = 57.7 (tt_025C_1v80), 117.0 (ss_125C_1v71) and
69.6 (ff_n40C_1v89) against 20: 100 max|e_model - e_tr| / max|e_tr| over the 10 cycles after
the mean step, e the ring's phase against the commanded mean phase (96 + m edges a cycle),
both sides on the same MASH sequence (checked: the same pointer moves, first move two cycles
after the step) and each from its own lock point. Both sides locked.

| corner       | max abs e, transistors | largest difference | shape of the difference            |
|--------------|------------------------|--------------------|------------------------------------|
| tt_025C_1v80 | 0.39 edge              | 0.23 edge          | transistors 0.07 to 0.23 below     |
| ss_125C_1v71 | 1.38 edge              | 1.61 edges         | transistors drift about 0.15 edge a cycle below |
| ff_n40C_1v89 | 0.31 edge              | 0.21 edge          | transistors 0.15 to 0.21 above from the third cycle |

At tt and ff the two follow the same cycle-to-cycle pattern of the MASH sequence, shifted;
at ss the transistor side drifts away (the figures are printed by the bench, run l8).

**Cause (not separated).** Two candidates are seen in the run's own figures; neither has
been shown by a run that removes it.

1. The transistor run's feed-forward gain comes from its tune, whose second reading is taken
   14 ns after a step of 96 codes with the bias filter bypassed; the bypassed bias sheds a
   code step's kick with a time constant of about 40 ns (doc/notes/loop-preset-step.md). The
   tune's K was 0.1054, 0.0659 and 0.1493 MHz a code at tt, ss and ff (run l8), against 0.118,
   0.089 and 0.153 from the ring bench (run R2) and 0.12 and 0.086 from the model's own ring
   table at tt and ss: 12 and 26 % low at tt and ss, 3 % at ff. A K read low makes the
   feed-forward step too large, the ring too slow and e negative, which is the sign seen at
   tt and ss, and the larger the shortfall the larger the drift.
2. At ss the feed-forward's step took the DAC from 797 to 751 (run l8, the logic's DAC
   lines), across a 64-code boundary: the four high bits, which are not steered to the dump,
   changed and kicked the filtered bias, which holds such a kick for microseconds
   (doc/notes/bias-dac-kick.md, ring-dac-dump.md). The model applies the ring's own step
   response and kick to each code change (R23) but has no term for the filtered bias. At tt
   (559 to 531) and ff (476 to 456) the step stayed inside one 64-code group.

At ff, where the two readings of K agree within 3 %, the transistors sit 0.15 to 0.21 edge
above the model, for a reason this run does not show. With max|e_tr| near 0.3 edge, 20 % is
0.06 edge, about 12 ps (R23).

**Fix (not done; attempt 1 recorded here).** Read the tune's K after the bypassed bias has
settled (or over the SAR's +/-128 codes around the final code, as the logic does), give the
model the filtered bias's response to a step of the non-dumped bits from a deck at the corner
with `fast` low, and compare the two sides' feed-forward gains on the same reading of K. The row stays open in
signoff/pending with these figures.

**Attempt 2 (runs l9 and l10, this bench's two-run form).** Three changes, each with a
physical reason, none fitted to the transistor result:

1. The model's ring is the loop's own tune (every band at code 256, the chosen band at the
   fine codes, the fine K) with the start check's shift for the fall of fast and the running
   REF, and its PRC comes from ring_inject.sp at the loop's band and code; both sides then run
   the same band, code and feed-forward gain (run l9). The model bench's other figures enter
   as fixed typical values (FIXED_PARAMS in benches/loop.py).
2. The tune reads each fine code in a run of its own from the ring's start (run l10). K is then
   0.1204, 0.0871 and 0.1569 MHz a code at tt, ss and ff, within 3 % of the ring bench's LSB.
3. The model kicks the ring's phase only at a code step that changes the DAC's four high bits:
   the six low bits steer their current to a dump, and the ring deck's kicks are of steps
   across such a carry (model/tiavo_ring_model.sv). The logic bench's outcome is unchanged
   (16 of 17 cases pass, supply_step fails as before).

The table gives step_err_pct (100 max|e_model - e_tr| / max|e_tr| over the 10 cycles after
the step). The l10 model figures with the third change were made by running the model again
on run l10's tune, start check and PRC, without a new transistor run.

| run, model                          | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|-------------------------------------|--------------|--------------|--------------|
| l8, model from the model bench's set | 57.7         | 117.0        | 69.6         |
| l9, model from the tune (K one pass) | 22.4         | 94.1         | 44.2         |
| l10, K in separate runs              | 83.8         | 93.2         | 37.3         |
| l10, and kicks at a carry only       | 67.6         | 93.7         | 35.2         |

With K read right the transistors sit 0.15 to 0.2 edge ahead of the model from the third
cycle after the step at tt, which a feed-forward step that moves the ring 0.3 to 0.4 MHz less
than the model's would give; the step stays inside one 64-code group (561 to 536), and the
within-group step response with `fast` low is not measured by any deck. At ss the step (795
to 761) crosses the 768 carry and the transistors drift 0.1 to 0.2 edge a cycle below the
model, the filtered bias's kick, which the model still has no term for. Run l9's 22.4 % at tt
came from the tune's low K offsetting that difference, so it is not kept as the comparison.

In the CI run C3 (commit 1af9899, signoff's own header, the same code as run l10 with the
carry-only kicks in the model) step_err_pct read 67.3, 50.8 and 48.7 % at tt, ss and ff. At
ss the start check put the loop at code 806 instead of 795, so the feed-forward step (806 to
772) stayed inside one 64-code group, and the transistors no longer drifted: they followed
the model's cycle-to-cycle pattern within 0.08 edge from the third cycle on. That separates
the second cause of attempt 1: the drift at ss comes from a step across a carry.

**Attempt 3 (runs b1, x2 and the ring step decks).** A ring deck with `fast` low stepped the
code by -24 inside a 64-code group (m+32 to m+8) and then across the carry (m+8 to m-16),
each read for a microsecond against a run held at the first code (schematic, one run a
corner, 700 to 760 s of CPU each):

| step, fast low                      | tt_025C_1v80  | ss_125C_1v71  | ff_n40C_1v89  |
|-------------------------------------|---------------|---------------|---------------|
| in group: df / (24 K) at 60 ns, 1 us | 0.851, 0.935  | 0.827, 0.921  | 0.854, 0.942  |
| in group: tail at 60 ns, time constant | +0.389 MHz, 901 ns | +0.270 MHz, 769 ns | +0.459 MHz, 632 ns |
| across the carry: df / (24 K) at 60 ns, 1 us | 1.799, 1.249 | 1.778, 1.284 | 1.760, 1.184 |
| across the carry: tail, time constant | -2.25 MHz, 716 ns | -1.60 MHz, 810 ns | -2.84 MHz, 610 ns |
| vbn at 85 ns, in group / carry      | +78 / -498 uV | +90 / -519 uV | +81 / -496 uV |

Both are charge on the filtered bias. A dumped bit's leg stays in saturation, but its drain
swings between the ring's rail and the dump, and the swing couples through Cgd onto vbn and
vbp against the step (the ring moves 15 % short of 24 K at first). A high bit's leg is
switched, its drain collapses, and the kick adds to the step (1.8 times 24 K at first). Both
decay through the bias filter in 0.6 to 0.9 us, far beyond the ten cycles the comparison
reads; with the filter settled the step is worth its codes times the fast = 1 K (fitted
final 0.96 to 1.04 of it).

The model now carries this share: at each DAC step with `fast` low the filtered bias adds
K (carry_kick x the high part's change - dump_kick x the low six bits' change), decaying with
kick_tau_ns (model/tiavo_ring_model.sv). The three figures come from
benches/blocks/ring_kick.sp, the same two steps read for 0.44 us each (about 275 s of CPU):
the share at each step is a line through log|df - 24 K| over the windows from 80 ns, and the
model bench runs it at the corner's 600 MHz code, the loop bench at its own band and code.
At tt the short deck gives dump_kick 0.159, carry_kick 0.231 and 859 ns against 0.157, 0.230
and 907 ns from the microsecond deck. Nothing in the three figures is taken from a loop run.

The table gives step_err_pct with the model run again on run b1's tune, start check, PRC and
transistor waveforms (run x2, schematic; the transistor run itself is unchanged):

| run, model                                   | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|----------------------------------------------|--------------|--------------|--------------|
| b1, as C3 (no bias share)                    | 67.7         | 93.6         | 35.3         |
| x2, with the bias share from ring_kick.sp    | 11.0         | 14.0         | 28.5         |

Run b1's ss step (795 to 761) crossed the 768 carry again, and the model now follows the
drift to within 0.14 edge. At ff (479 to 460, inside a group) the model sits 0.07 to 0.08
edge above the transistors from the third cycle after the step.

In CI run C4 (commit 5923fe0, signoff's own header, the kick deck run by the loop bench at
its own code) step_err_pct read 8.4, 84.5 and 48.8 % at tt, ss and ff. At tt the two sides
now agree within 0.03 edge cycle by cycle. At ss the start check put the loop at code 806
again, so the step (806 to 772) stayed inside a group, and the model ran 0.18 to 0.20 edge
ahead of the transistors from the third cycle; at ff (476 to 457, inside a group) it ran
about 0.1 edge ahead. So the dumped bits' share that the ring deck measures at the corner's
600 MHz code moves the locked ring less than the model gives it at ss and ff, while it is
right at tt and right for the carry step at ss. Why is not separated (the ring is injected in
the loop and free in the deck, and the tracking's own one-code steps add their share).

After three recorded attempts the row stays open, with 8.4, 84.5 and 48.8 % from CI run C4
and 11.0, 14.0 and 28.5 % as the best reading (run x2).

**With the transistor run started in lock (CI runs C12 and C13).** The transistor run now
has 10 integer cycles from a start in lock before the mean step, against 26 from half an edge
off before, and the model's kick time constant comes from the kick deck's two steps run apart
(`doc/notes/ring-kick-split.md`). step_err_pct read 17.0, 24.6 and 58.1 % in C12 and 19.0,
25.5 and 57.6 % in C13 at tt, ss and ff (21.9, 39.9 and 10.9 % in C10). At ff (code 480 to
about 461, inside a group) the transistors' error falls 0.084 and 0.144 edge below its lock
point in the step window's first two cycles (C12), before the pointer's first move, where
the model's falls 0.005 and 0.014. The ring at ff ran 0.57 MHz faster at the alignment stop
than the tune's third run read 20 to 40 ns after `fast` fell (600.80 against 600.22 MHz), so
the bias was still recovering from the fall through the run, which the model's step of fast
does not carry. This is the likeliest cause, but no run separated it. The figures are not an
attempt at the row, which stays open.

**Attempt 4 (runs a1, d40, d60, y1 and p17, extracted ring).**

*What differs.* In run f1 the two sides agree within 0.08 edge up to the period that carries the
feed-forward's code step, and the transistors lose 0.92 edge (tt) and 1.12 edges (ss) more
than the model in that period, which the injection then works off over the next three. The
first table compares that period and the ones around it, cycle by cycle from the mean step
(edges a period, 96 plus the pointer's move when they agree). The model's own tracking parks
it a few codes from the transistors' (284 to 254 at tt, 656 to 614 at ss).

| corner, cycle after the step | pointer | DAC code, transistors | edges, transistors | edges, model in f1 | edges, model now (a1) |
|------------------------------|---------|-----------------------|--------------------|--------------------|-----------------------|
| tt, 1                        | 0       | 282                   | 95.991             | 96.003             | 96.003                |
| tt, 2 (code step)            | 7       | 282 to 252            | 94.455             | 95.371             | 94.531                |
| tt, 3                        | 7       | 252                   | 96.033             | 95.687             | 95.911                |
| tt, 4                        | 7       | 252                   | 96.016             | 95.777             | 95.924                |
| ss, 1                        | 0       | 657                   | 95.713             | 96.000             | 96.000                |
| ss, 2 (code step)            | 7       | 657 to 614            | 94.335             | 95.219             | 94.048                |
| ss, 3                        | 7       | 614                   | 96.168             | 95.561             | 95.962                |
| ss, 4                        | 7       | 614                   | 96.141             | 95.787             | 95.966                |

Read edge by edge (run f1 at tt), the ring holds its period for about 1 ns after the DAC
lines move (282 to 252 at 416.7 ns), falls to 539 MHz and stays under 570 MHz for about
2.5 ns, and is back within 5 MHz of its new frequency about 5 ns after the step. Every bit
moves within the same picosecond at the core's pins, so this is the ring's own response to
the carry, where legs d6 and d7 turn on and d8 turns off. At ss (657 to 614, across the
640 carry) the dip is the same in kind and reaches 527 MHz. At ff the step (688 to 667)
stays inside a group of 64 codes and shows none. The kick deck, which the loop bench
already runs at its own band and code, sees the same dip: its carry step at tt (264 to
240, the same 256 carry) reads 2.74 MHz below the held run over its first 60 ns and
0.96 MHz from 60 ns on. The model took its own kick at a carry from the
ring deck's figures on the schematic at tt (FIXED_PARAMS, -0.136 edge for 24 codes down), a
seventh of the drawn ring's dip.

*Change.* `model.kick_phase` reads the phase that each of the kick deck's two steps loses
over its first window (36 periods, 60 ns) beyond the settled step, the bias share that
`kick_tail` fits from 80 ns on, and the model's own first-order response at `tau_dn_ns`.
With the vbn filter near 7 kHz (attempt 4 in doc/notes/rj-bias-noise.md) the bias share is
the two RC states of `kick_shares`, each averaged over the first window with its own time
constant; runs a1, d40 and d60 below used the one-state fit, and CI runs C23 and C24 the
two-state one.
The group step gives `dump_phase_edges` and the carry step `carry_phase_edges`, edges a code
of each group, in the same split as the bias share. With the filter in use the model moves
the ring's phase by them at every code step, in place of the ring deck's carry kick. An up
step takes the same shares with the other sign, because the deck measures steps down only.
The loop bench passes them, and the model bench, which does not, is unchanged. At tt the
shares are 0.0045 and 0.0177 edge a code, which give the feed-forward's step (34 dumped codes
up, 64 high codes down) -0.98 edge. The loop bench also takes `--ref-duty PCT` (hand runs
only), which sets REF's duty in the tune, the transistor run and the model's REF alike. The
logic moves the DAC on REF's fall, so a model on a 50 % REF would step at another instant.

*Candidates removed.* Each was tried on run f1's transistor waveforms with the model of the
comparison run again on that run's own tune, PRC and kick decks (run y1, no new transistor
run, extracted ring), the phase shares in. The second table gives step_err_pct.

| model                                                             | tt   | ss   | ff   |
|-------------------------------------------------------------------|------|------|------|
| as in run f1                                                      | 126.2 | 117.7 | 31.7 |
| with the phase shares (this change)                               | 20.2 | 45.3 | 23.0 |
| and the loop's band 0.72 MHz faster (the tune's start shift, R32, R33) | 27.0 | 39.7 | 36.0 |
| and the loop's band 1.4 MHz faster                                | 26.6 | 29.0 | 30.4 |
| and the PRC from 17 points in place of 9 (ring_inject.sp at the loop's code, run p17) | 20.5 | 56.1 | not run |
| and the PRC 1.4 times as strong everywhere                        | 46.3 | 38.2 | 46.0 |

A faster ring (the transistor run starts 0.7 MHz above the tune's reading) helps at ss and
harms at tt and ff, so the start transient and the K that the tune reads do not account for
what is left. The 17-point PRC holds the 9-point one's values at the shared offsets and
bends little between them, so the PRC's resolution is not the cause either.

*What is left.* At ss the transistors recover 0.19 edge a period faster than the model in the
two periods after the dip (96.17 and 96.14 edges against 95.96 and 95.97), about 0.95 edge
behind the lock point. Between pulses (8 to 19 ns after each) their ring runs 2.1 MHz below its
frequency before the step, as the model's does (within 0.1 MHz), so the difference is the
injection's pull at that offset. The loop pulls harder on the retarded side than
`ring_inject.sp`'s PRC gives (bias filter bypassed, an ideal pulse through an inv_4, read
5 ns after the pulse), while a PRC made stronger everywhere makes the pointer's moves retard
too far. The difference therefore depends on the offset, and it was not separated. At tt the
same shows as 0.09 and 0.12 edge in the two periods after the dip. At ff, where the step
stays inside a group, the largest difference is 0.105 edge, in the tenth cycle.

*Runs.* The loop bench by hand with the kit's ngspice init, one run at a time, extracted ring.
The third table gives the figures that the runs printed.

| run | corner       | REF duty | locked (T, M) | spur_dbc | power_mw | duty_pct | step_err_pct |
|-----|--------------|----------|---------------|----------|----------|----------|--------------|
| a1  | tt_025C_1v80 | 50 %     | 1, 1          | -33.58   | 3.377    | 51.08    | 19.5         |
| a1  | ss_125C_1v71 | 50 %     | 1, 1          | -26.31   | 3.373    | 51.14    | 45.1         |
| a1  | ff_n40C_1v89 | 50 %     | 1, 1          | -34.99   | 2.827    | 50.96    | 22.8         |
| d40 | tt_025C_1v80 | 40 %     | 1, 1          | -31.81   | 3.377    | 51.07    | 17.4         |
| d60 | tt_025C_1v80 | 60 %     | 1, 1          | -36.14   | 3.378    | 51.10    | 13.2         |

The row meets at tt at all three REF duties and stays open at ss and ff, where 45.1 and
22.8 % remain. Lock at every corner, the spur at tt and ff, the power and the CLK_OUT duty
meet as before (the spur at ss is the integer-mode figure of `ref_spur`, -26.31 dBc, which
this change does not touch). At ff the first pulse met the ring at its lock point (0.000
edge), so the bench could not read the sign of its correction (`correction_sign_ok` 0,
+0.012 edge off in CI run C18). Nothing on the transistor side changed from run f1.

On the extracted ring the duty moves the figure by up to 6 % (17.4, 19.5 and 13.2 % at
40, 50 and 60 %). Run again on run d40's transistor run, the model reads 15.1 % with its REF
left at 50 % and 122.4 % at 40 % without the phase shares, so the carry's dip outweighs the
duty by far. The model keeps the bench's duty because the logic steps the DAC on REF's fall
on both sides, not for its figure. R34's move on the schematic (8.4 to 72.5 %) was not run
again. The row stays open after four attempts. loop_run_s was 1042, 996 and 1167 s for a1
at tt, ss and ff, 1252 s for d40 and 1311 s for d60, with no other loop bench on the machine.
