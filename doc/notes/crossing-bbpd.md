# bbpd: one decision of the wrong sign next to the flip at ff_125C_1v71 (crossing)

**Failure.** In `make crossings`, benches/blocks/bbpd_sign.sp printed bbpd_monotonic = 0 at
ff_125C_1v71 (ff transistors, typical passives, 125 °C, 1.71 V), with the flip at 3.5 ps in
both runs. A copy of the deck that prints the decisions of every sweep shows that both
coarse sweeps are monotonic, and that the 0.3 to 1.5 V run's 1 ps sweep from 0 to +10 ps
reads 1 1 0 1 0 0 0 0 0 0 0. The decision at +2 ps is late between two early ones, 1.5 ps
from the flip. The rail-to-rail sweep is monotonic.

**Cause (likely).** 1.5 ps from the flip the held input difference is a few millivolts and
the comparison takes several ns to resolve. The decisions around it alternate (1, 0, 1),
which points to a memory of the previous decision, for example the SR latch's
state-dependent load on sn and sp, or to the transient's own resolution (5 ps step, 20 ps
at most). This run does not separate the two. With device noise a decision this close to
the flip is random in any case.

**Fix (not made).** None is needed for the loop if the cause is the time step. If it is the
latch's memory, the NAND2 pair can be loaded through a buffer so that sn and sp see the
same load in either state. The deck's monotonic check could leave out decisions within 2 ps
of the flip, which would be a change to the deck.

**Also seen.** At ss_n40C_1v71 the detector stays monotonic but its flip moves to -30.0 ps
with 0.3 to 1.5 V inputs (-6.5 ps rail to rail), against -2.5 to -10.0 ps at the sign-off
corners, and a decision 20 ps from the flip takes 4.8 ns. The sampling transmission gates
conduct least at the 0.9 V crossing, and at 1.71 V and -40 °C both halves are close to off
there, so the held value lags the input most on slow edges. det_align (≤ 25 ps) was not
run at the crossings, so whether this offset breaks it is not known.
