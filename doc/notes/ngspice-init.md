# Hand runs without the kit's ngspice init

**Failure.** The model bench by hand (run m10) read det_align 6.54, 30.82 and 24.51 ps at tt,
ss and ff on the extracted ring, where CI runs C16 and C17 read 6.28, 25.37 and 20.58 ps. The
ss figure decides whether the row is met, and the difference had stood unexplained.

**Cause.** Under signoff every ngspice run reads an init that sets `ngbehavior=hsa`, as the
kit's own `libs.tech/ngspice/spinit` asks ("BSIM compatibility mode with nf vs. W"). The hand
paths (`benches/blocks/run.sh`, `benches/crossings.sh`, and `benches/model.py`,
`benches/loop.py` and `model/rj_budget.py` outside signoff) ran ngspice with no init at all,
as HOME held none, so every multi-finger device was read another way. The logs show it: the
signoff runs print "Compatibility modes selected: hs a", the hand runs "No compatibility
mode selected" and a stream of BSIM warnings.

Separated on one deck: signoff's own det_align folder of C17 at ss_125C_1v71, run again by
hand in a copy, read 29.82 ps; the same deck with the init read 25.37 ps, as in CI. With the
init, `run.sh` gives det_align.sp's figures at tt, ss and ff to the last digit of C17's
(6.28133, 25.3697, 20.5763 ps).

**Fix.** `spice/spiceinit` holds the settings (HSPICE compatibility, no model check, one
thread, the printing of signoff's runs) and every hand run copies it into its folder as
`.spiceinit`, which ngspice reads before the one in HOME. Under signoff nothing is written and
signoff's own init is read.

**What it leaves open.** A hand run reads the init only if the machine's HOME happens to hold
one, and the runs table does not record whether it did. Run m10 shows it did not there, and
the hand runs of the same days (q1 to q3, the loop at ss; j1, beta at ss in copies) were made
the same way, so their figures are not compared with CI's figures. The attempts they record
stand as attempts; where a row's best figure came from such a run, signoff/pending gives the
CI figure beside it. CI runs are not affected.
