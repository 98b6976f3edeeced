# bias: the ring's start kicked vbn/vbp for tens of ns

**Failure.** The ring deck read fmax = 919 MHz where ring_tune.sp read 846 MHz at the same
code (typical). The difference was the bias, not the ring: starting the ring moves its rails
by a few hundred mV, and the mirror legs' drain-gate capacitance couples that into vbn/vbp.
With 8 unit cells in the bias diodes (1/gm of several kohm against several pF of mirror
gates) vbn sat 10 mV high and recovered over 50 ns or more, so f over 5 to 20 ns after a
start read up to 8% high. A start that forced all eight ph nodes to the rails (.ic) kicked
hardest.

**Fix.** (1) The bias core is four times wider at the same current density (32 U diode, 128 U
degenerated device, RB 4.2 um x 1.41 um res_high_po): 1/gm a quarter, bias 0.21 mW.
(2) Decks set only stage 0 in .ic (the operating point carries the state down the ring) and
read f from 20 ns on. What is left: at full scale f still drifts about 0.7% between 20 and
75 ns at typical, so fmax from ring.sp is about 1% above its settled value. With fast = 0 in
the loop the MIM filter takes these kicks instead of the core.
