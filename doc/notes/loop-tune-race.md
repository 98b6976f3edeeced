# loop bench: the tune's fine pair read each other's data (CI run C11)

**Failure.** In CI run C11 (commit 3fe02fc) the loop bench stopped at ss_125C_1v71 in its
tune, so the spec check gave no lock, spur, duty or agreement figure there and `signoff run`
ended in SIGNOFF FAIL (the spec check in error there). The log shows fine_a at code 512 reading 581.555 MHz, which is the
frequency that fine_b's code 608 gave in CI run C10 (fine_a read 573.291 MHz there), and
fine_b then failing because its data file was gone.

**Cause.** The tune's two fine reads run side by side in the bench's one folder, and every
tune deck wrote its waveforms to the same file, tune.dat, which each thread renamed after its
run. When both runs ended close together, the first thread renamed the other run's file,
read its data as its own, and left the second thread nothing to rename. The same race could
have let a run read the other code's data silently. Runs C9 and C10 and run n1 read distinct
frequencies at distinct codes, so their pairs were read correctly.

**Fix.** Each tune deck writes its own file (tune_coarse.dat, tune_fine_a.dat and so on),
which is removed before the run, so a run that writes nothing is never read. Two tests in
tests/test_loop_script.py check that the two fine decks name different files and that an
earlier file is removed.

**Check.** The tune alone at ss_125C_1v71 after the fix (run t1, `choose_code` through
`benches/loop.py`'s own functions, corner header from benches/corner_header.py): fine_a 574.162 MHz at code 511, fine_b 582.432 MHz at code 607, the third run 600.398 MHz settled and 599.624 MHz after the fall of fast at band 5, code 299, and the code 303, each as in run n1, with the four data files tune_coarse.dat, tune_fine_a.dat, tune_fine_b.dat and tune_fine_c.dat.
The whole loop bench at ss_125C_1v71 after the fix (run t2, `benches/loop.py --tag t2`) chose
the same band 5 and code 303 through the same three readings, with fine_b ending 2 s before
fine_a, and ran through: locked = 1, spur -35.14 dBc, 3.213 mW, duty 50.81 %, step_err_pct
28.3 %, every figure as in run n1 (1560 s of wall time, 2398 s of CPU, nearly alone on the
machine). No whole CI run was made with
the fix before this record.
