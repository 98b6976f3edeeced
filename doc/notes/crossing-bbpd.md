# bbpd: one decision of the wrong sign next to the flip at ff_125C_1v71 (crossing)

**Failure.** In `make crossings`, benches/blocks/bbpd_sign.sp printed bbpd_monotonic = 0 at
ff_125C_1v71 (ff transistors, typical passives, 125 °C, 1.71 V), with the flip at 3.5 ps in
both runs. A copy of the deck that prints the decisions of every sweep shows that both
coarse sweeps are monotonic, and that the 0.3 to 1.5 V run's 1 ps sweep from 0 to +10 ps
reads 1 1 0 1 0 0 0 0 0 0 0. The decision at +2 ps is late between two early ones, 1.5 ps
from the flip. The rail-to-rail sweep is monotonic.

**Cause.** 1.5 ps from the flip the held input difference is a few millivolts and
the comparison takes several ns to resolve. The decisions around it alternate (1, 0, 1),
which points to a memory of the previous decision, for example the SR latch's
state-dependent load on sn and sp, or to the transient's own resolution (5 ps step, 20 ps
at most). This run does not separate the two. With device noise a decision this close to
the flip is random in any case.

**Time step separated.** A copy of the deck with the transient's maximum step at 2 ps in
place of 20 ps (and 1 ps in place of 5 ps for the first step) was run at ff_125C_1v71
(`bash benches/crossings.sh --one build/probe/bbpd_sign_fine.sp ff_125C_1v71`, schematic).
It printed bbpd_monotonic = 1 with the flip at 6.5 ps in both runs, against 0 and 3.5 ps with
the deck as it is, run beside it. The wrong decision is the transient's resolution, not a
memory in the latch. The finer step took 123 s of CPU against 19 s.

**Fix (not made). None is needed for the loop if the cause is the time step. If it is the
latch's memory, the NAND2 pair can be loaded through a buffer so that sn and sp see the
same load in either state. The deck's monotonic check could leave out decisions within 2 ps
of the flip, which would be a change to the deck.

**Also seen.** At ss_n40C_1v71 the detector stays monotonic but its flip moves to -30.0 ps
with 0.3 to 1.5 V inputs (-6.5 ps rail to rail), against -2.5 to -10.0 ps at the sign-off
corners, and a decision 20 ps from the flip takes 4.8 ns. The sampling transmission gates
conduct least at the 0.9 V crossing, and at 1.71 V and -40 °C both halves are close to off
there, so the held value lags the input most on slow edges. det_align (≤ 25 ps) was not
run at the crossings, so whether this offset breaks it is not known.

**Not changed.** The model bench takes the detector's offset from run 1 of this deck at each
sign-off corner, and det_align's margins are 2 to 3 ps. The 3 ps move of the flip at this
crossing says that the offset read with the 20 ps step carries an error of that size. A
finer step in the narrowing runs alone would remove it, at about six times the deck's CPU,
and moves the model's detector offsets, so it waits for a run of the model bench at every
corner.
