# loop bench: the preset bias collapsed before the logic's first output

**Failure.** The first runs of the loop bench with the ring released half an edge off and the
bias filter in use (runs l1 and l2 at tt_025C_1v80, schematic) never locked. In l1 the ring
ran at 21 to 71 edges a reference cycle and the analog power was 0.70 mW. In l2 it ran 0.3 to
0.9% slow for the first 15 cycles after its release, slipped a period and then drifted by
0.04 edge a cycle (spur -27.7 dBc, locked = 0).

**Cause.** Two faults of the bench. With `uic`, a node without an initial condition starts at
0 V, so the filter capacitor from vbp to vdda jumped with the supply (vbp read 2.55 V at
t = 0 in l1); only four bias nodes were preset. And the logic in d_cosim puts out nothing
until its first REF edges: the bias enable it drives stayed at 0 for at least the first
30 ns (short runs of the l2 deck), so the preset bias core collapsed (vbnc from 0.73 V to
0.005 V within 5 ns) and restarted behind its filter while the ring was released.

**Fix.** Every bias node and both supplies are preset from the tune's start pass, and the
bench keeps the bias enabled from t = 0 through the core's enable buffer, as it holds the
ring until its release; the logic's own bias_en is not connected in the loop deck.
