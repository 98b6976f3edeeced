# model bench: the spread fit found the mirror profile

**Failure.** The spread figure fits the ring phase with a line plus a triangle profile of the
known period, searching the profile's start. A down-spread triangle and an up-spread triangle
half a period later differ only in the line, so the fit returned a depth of -0.24 edge at the
wrong start for a synthetic 0.24-edge down-spread (tests/test_model_spectrum.py).

**Fix.** The fit is turned to the solution with a positive depth, and the spread is taken
from the profile's bottom against 96 edges a cycle, not from the depth alone. A ring running
fast by half the depth then reads half the spread, and an up-spread reads none.
