# ring: multi-finger unit cells fell into the wrong model bin

**Failure.** The bias and DAC unit cells were first written as one device with nf fingers
(e.g. nfet_01v8 w=3.36 l=0.5 nf=8, 0.42 um a finger). ngspice stopped with
`Fatal: Dsub ... is negative` / `u0 ... is not positive` for some finger counts (nf=8 and
nf=10 at l=0.5), and where it ran, nf=4 w=2 carried 1.09 uA against 1.68 uA for four separate
0.5 um devices (nf=32 w=16: 11.0 against 13.4 uA), measured by a DC deck in build/ at
typical. The kit's bins are selected on the device's total width while the finger width sets
the physics, so the same unit gave a different current at each finger count.

**Fix.** Unit cells and folded devices are written nf=1 with m=k and mult=k (mult scales the
kit's mismatch to the whole area); junction areas are those of the k-finger layout divided by
k (the file headers give the rule). A unit cell now carries the same current in every leg.
