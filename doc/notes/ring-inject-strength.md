# ring: first injector sizes realigned too hard

**Failure.** With the injection switch and cascode at NMOS 1.5 um / PMOS 3 um (L 0.15),
ring_inject.sp at typical gave a stable PRC zero 2.66 edges before the pulse centre with a
slope of -0.68 there (beta 0.68), against the 0.4 to 0.5 that the loop bandwidth and the
spread-jitter budget assume; the PRC peaked at 1.4 edges.

**Fix.** NMOS 1.25 um, PMOS 2.5 um (switch and cascode alike). The same deck then gives the
figures in the ring report (beta about 0.5 at typical); 1.1/2.2 um gave 0.38 on the 0.5-edge grid. The PG's
gate load per pulse input is one of these devices.
