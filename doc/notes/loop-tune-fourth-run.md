# loop: the tune left the drawn ring 64 LSB off at ss

**Failure.** In CI run C15 the transistor loop at ss_125C_1v71 started 5.1 MHz under
600 MHz (start_off_lsb -63.77, start_f_mhz 594.948), the ring held 2.2 edges from the
expected lock point (err_median -2.21 edges, err_dev 0.82) and the run was not locked.

**Cause.** The tune's coarse pass reads each band 12 ns after its step, inside the band
step's kick (doc/notes/ring-model-band-kick.md): band 4 code 256 read 410.2 MHz and band 5
code 256 605.6 MHz, where the settled figures are about 539 and 582 MHz. The fine pair then
sat at band 4 codes 705 and 801 (571.0 and 578.6 MHz in run q2 below, 0.079 MHz a code),
and the pair's slope carried 283 codes to band 5 code 559 read 593.8 MHz: the drawn ring's
gain falls with the code at ss (0.057 MHz a code from the pair to the third run).

**Fix.** Where the third run, read fast low as the loop starts, misses 600 MHz by more than
24 of the pair's LSB (TUNE_TOL_LSB; C15's tt run started 10 LSB off and held lock), a fourth
run at the secant's code through the third reading and the nearer of the pair takes its
place, aimed so that its fast-low reading lands on 600 MHz; the loop's K (feed-forward gain
and the model's slope) is then the slope between the third and fourth readings, the two
nearest the loop's code. tests/test_loop_script.py runs the choice on a linear ring (no
fourth run), on a ring whose gain falls with the current and whose coarse pass reads 2 %
low (a fourth run, landing within the tolerance), and on a ring with a dead spot at the
third code (the bench fails).

Hand runs of benches/loop.py at ss_125C_1v71 on the extracted ring:

| run | change | tune | start_off_lsb | K, MHz a code | locked (T, M) |
|---|---|---|---|---|---|
| q1 | fourth run aimed fast high, K the pair-to-third secant | b5/c559 593.8, then b5/c670 601.5 (fast low 602.1) | +51.4 | 0.0561 | 0, 1 |
| q2 | aimed fast low, K between the third and fourth runs | b5/c662 601.0 (fast low 601.6) | +32.6 | 0.0704 | 0, 1 |
| q3 | aimed at 600 MHz less the start's shift (START_SHIFT_HZ, 0.72 MHz) | b5/c649 600.1 (fast low 600.7) | +19.6 | 0.0705 | 0, 1 |

The transistor run starts 0.69 to 0.75 MHz above the third run's fast-low reading at every
corner (C15 at tt and ff, q1 and q2 at ss), from the preset and REF's first edges, so q3
aims the fourth run at 600 MHz less that shift. The fourth run still lands above its aim,
as the gain keeps falling along the secant.

In q1 the integer window held (err_dev 0.44 edge), but the step window's first period read
94.65 edges against 96 (step_epc_dev 1.35), before the pointer's first move; q2 and q3 read
1.41 and 1.28 there, with the integer window holding (err_dev 0.38 and 0.29 edge) and the
model locked in each. The spur at ss went from -21.48 (q1) to -22.90 (q2) and -25.82 dBc
(q3), against -30. So lock_corners and ref_spur at ss stay unmet on the extracted ring after
these three attempts; their rows in signoff/pending carry q3 as the best figure. The short
period comes as CTRL.spread is written, a cycle before the pointer moves; the feed-forward's
first code step and its bias kick, at beta 0.36, are the candidate, not separated yet.
