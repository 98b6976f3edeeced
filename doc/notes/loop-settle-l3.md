# loop bench: lock at typical missed with the bias filter in use (run l3)

**Failure.** Run l3 at tt_025C_1v80 (loop bench as committed with this note, schematic, ring
released half an edge early, bias filter in use) gave locked = 0: every period of the
integer window held 96 edges within 0.27, and the mean step held its counts within 0.75 edge,
but the pre-injection error wandered 0.81 edge from its median (limit 0.5), and the spur was
-27.65 dBc. The first pulse met an error of 0.99 edge, not 0.5: the start pass read the ring
at 602.2 MHz just after its release. In lock the error sits near -1.4 edges against the
detector's pair and moves by up to 0.5 edge at each tracking step of the DAC, with a slower
excursion of about 1 edge over 8 cycles after one of them (cycles 23 to 30).

**Cause (not yet shown by a run).** With `fast` low each DAC step of the tracking moves the
filtered bias as well as the ring's legs, so a one-LSB step kicks the phase (R13, R18); the
settle window of 12 cycles leaves no room for the start's frequency tail (2 MHz over about
30 ns).

**What follows.** Lock at typical and at the other corners is not shown by this bench as it
stands. Next: measure the kick of a tracking step with `fast` low on the ring deck, release
the ring earlier or preset its phase from a settled run, and decide between the filter in use
with a slower tracking step and the bypass in lock.

The same run at ff_n40C_1v89 found no carrier at 600 MHz in the integer window (the largest
tone near it at 592.5 MHz, so the ring was not held), and at ss_125C_1v71 the bench stopped
when the ring's edge order broke 25.7 ns into the run, in the tune's start pass or the loop
deck (not traced); the tune's fine pass at ss had first failed under KLU on an overflow in a
device model and was run again with the default solver.

The cause was shown afterwards: the ring's start with `fast` low left its bias kicked for
microseconds (doc/notes/loop-start-kick.md), and one-code DAC steps kicked the filtered bias
as well (doc/notes/ring-dac-dump.md).
