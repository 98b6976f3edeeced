# Loop bench: register writes never reached the logic

**Seen.** In the first behavioural loop run the logic never acquired the pointer: the DAC code
stayed at its reset value. The register bus from the `d_source` stimulus read as unknown
(0.9 V through a `dac_bridge`) for the whole run, although the same file drove a small deck
correctly.

**Cause.** The loop deck's DC operating point needed source stepping (the run log says
"Starting source stepping"). After that, ngspice 45 left the `d_source` outputs unknown.
A small deck whose operating point converges at once does not show it.

**Fix.** The loop deck runs its transient with `uic` (no operating point): the core powers
up from zero, the ring held by `en` until the logic's reset values arrive at the first REF
edge. The bench fails with "the logic never acquired the pointer" if the bus is ever lost
again.
