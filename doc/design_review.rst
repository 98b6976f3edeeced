Tiavo: cases from a second reading of the plan
==============================================

Three cases were found by reading the plan and the specification again, without simulation.
Each held for the plan as written. The first review's faults R1 to R12 and their tests are in
``doc/review.md``; these cases extend it. Each case below says where it stands; every one
that is not closed stands in ``signoff/pending`` under the key given.

1. The lock rule cannot see a slipping ring
-------------------------------------------

A slip moves the ring by one period, an eighth of a DIV8 count. The window rule (each
256-cycle window within one count of its expected value) lets through a ring that slips once
every 64 reference cycles (half a count a window), and in integer mode a ring 0.2 MHz off
that injection no longer holds (about half a count over four windows). The flag stays high
while the output phase walks away. A model assertion written as "locked implies the window
rule" inherits the same blind spot.

Rule for the lock detector (not built yet): the PPI keeps sampling after acquisition; in
lock, its decoded edge must stay within two edges of the pointer's expected edge, and
repeated larger differences count as loss of lock, beside the window counts. The logic bench
gets a slipping-ring case (integer and spread). Pending key: ``lock_detector``.

2. A count-based LSB is too coarse for the spread feed-forward
--------------------------------------------------------------

One DIV8 count over a 256-cycle window is 1.56 MHz. Codes +/-16 apart differ by about
3.2 MHz at a 0.1 MHz LSB, so their counts can differ by one instead of two: K reads half its
true value and K_ff doubles, an error of about 3 MHz at the bottom of the profile, more than
tracking can take up. The outcome depends on the counter's starting phase.

Rule for the SAR's K measurement (not built yet): measure K over at least +/-128 codes, or
over windows long enough for the same resolution within the lock-time budget; the logic
bench runs the worst counter phases at the smallest LSB. The loop bench's tuning step,
which stands in for calibration now, takes K from simulated ring periods over +/-48 codes,
not from counts. Pending key: ``sar``.

3. "Against the ideal clock" leaves the agreement row blind
-----------------------------------------------------------

If the error e of the agreement row is taken against a fixed 600 MHz clock, the mean step of
-0.48 edge adds a common ramp of 14.4 edges over 30 cycles to both the model and the
transistors; the 20% limit then admits nearly three edges of difference, and a model with
half the true injection strength passes.

Rule for the agreement figure (``step_err_pct``, waiting for the model): e is the ring's
phase against the commanded mean phase, which advances 96 + m edges (12 + m/8 ring periods)
each reference cycle, so the common ramp cancels; the transistor side is measured on the same
MASH sequence as the model. Pending key: ``tiavo:spec:agreement``.
