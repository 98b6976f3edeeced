# model: the lock assertion was stricter than the lock rule

**Failure.** The model's first "locked implies the lock rule" assertion demanded that every
256-cycle window seen while `locked` was high hold 256 x 96 edges plus its steps within one
DIV8 period. In the logic bench's loss_recovery case (a 5% frequency error for 1000 cycles,
synthetic parameters) it fired 495 times before the flag fell, about 510 cycles after the
error began. The logic declares a loss after two windows outside the rule, so the flag may
stay up through one bad window and the part of the next.

**Fix.** The assertion follows the rule as the logic must apply it: it fails once three
sliding windows of 256 cycles in a row (so two of the logic's own windows, wherever they sit)
are each more than one DIV8 period off, or once 12 of the last 16 pulses landed more than two
edges from the PRC zero, while `locked` is high. The case then passes, and a detector of the
wrong sign (the pair moved to edge 6) still fails ten cases of the logic bench.
