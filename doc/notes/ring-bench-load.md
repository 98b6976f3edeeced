# ring: block benches loaded the ring lighter than the core

**Failure.** ring_tune.sp put 600 MHz at code 630 (typical) while the transistor loop found
it at code 994, about 45 MHz apart at one code. Every ring deck hung one small inverter gate
and 2 fF on each ph node, whereas tiavo_core hangs two PPI flop inputs, a bbpd tracking
switch with its hold node, a div8 input inverter, an outbuf input pair, their equal-loading
copies and 4 fF of tap wire on every node. PRC, beta and the tuning curve were all taken on
the lighter ring.

**Fix.** spice/tiavo_ring_load.sp holds the core's load on ph0..ph7 device for device (real
reader inputs where tiavo_core has them, its dummies elsewhere). benches/ring.sp and the ring
block decks use it in place of their own load, and every ring deck finds the corner's own
600 MHz code (band by SAR at code 256, code by secant steps) before it measures there.
