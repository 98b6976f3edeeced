# rj: the kick train could not see the ISF's mean

**Failure.** The first ring_isf.sp run (24 kicks of 4 fC on ph0, two periods apart, ring
started from its operating point) gave an ISF whose mean was about 80% of its rms
(-6.4e12 rad/C against 8.0e12), and whose samples left a sixth of the cycle uncovered.

**Cause.** A kick train spaced evenly in time shifts every later crossing, so a constant
part of the ISF looks exactly like a longer period. The fit could only tell them apart
through the few crossings before the first kick and after the last. Meanwhile the starved
rails (vtop, vbot, 0.5 pF of MIM between them) were still settling after the start: the
period drifted by 1.3% over the first 40 ns, which the fit read as part of the mean and
which moved the kick phases off their plan.

**Fix.** The ISF's mean is measured on its own, as the frequency change for a steady 10 uA
into ph0 against a nominal run of the same length and start (the drift cancels), and the
kick fit is held to it. Every ring run starts with its rails at the mean of the previous
run's last periods, which leaves a drift of about 0.1%, and the kick phases sweep 1.2
cycles so that a 0.5% period error leaves no gap. tests/test_rj_budget.py recovers a known
ISF with and without a quadratic drift.
