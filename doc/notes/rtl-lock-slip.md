# rtl: the lock detector did not see a slipping ring

**Failure.** In the logic bench's slip cases the ring was pushed to twice the injection's
hold range (10.8 MHz at typical) for 200 cycles. The pulse landed more than two edges off
the lock point on 12 of 16 cycles (a model assertion), but `locked` stayed high and LOSS
did not count, in integer and in spread mode.

**Cause.** The PPI check flagged a loss only on four misses in a row. The decoded edge is
known mod 8 only, so a ring slipping 1.7 edges a cycle is back within two edges of the
pointer on five cycles of eight, and its misses never ran longer than two. The window
counts did not see it either, because 200 cycles of slips split over two windows can leave
one of them within a count.

**Fix.** Misses are also counted over each 256-cycle window, and the fourth miss in one
window is a loss at once, beside four in a row and two windows out of count. A ring in lock
showed no miss in any logic-bench case (decoded edge within one of the pointer's in spread,
equal in integer mode, also with PPI bubbles). A sweep of the push (typical set, model)
gave no loss at 0.3, 0.6 and 0.9 times the hold range over 3000 cycles, and a loss 6 to 15
cycles after the push at 1.1 to 5 times, in integer and in spread mode. The smoke bench
drives the detector alone with a slipping ring's pattern of misses, which the old detector
passed.
