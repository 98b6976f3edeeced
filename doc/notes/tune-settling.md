# loop bench: the tune step read the ring before it had settled

**Failure.** The loop bench's tune step chose code 945 in band 1 at typical for 600 MHz
(cal_f_mhz 599.98), but that code held for 300 ns (10 ps step, as that tune ran) settled at 594.75 MHz: the ring ran 0.9%
slow, about 0.84 edge a reference cycle, and the drift tracking spent the settle window
walking the DAC up. At ss_125C_1v71 the second fine pass read only 0.08 MHz across 32 codes,
its extrapolation clamped the code to 0, and the loop did not lock (spur +7.6 dBc). The
tune's segments were 12 and 14 ns long; after start-up the ring's frequency falls by about
5 MHz with a tail of about 25 ns at typical (40 ns at ss), and after a 32-code step it jumps
by the full step and then gives back about 0.8 MHz over a similar tail (the starved rails and
the bias core, as in doc/notes/bias-ring-kick.md). A second cause: the tune ran at a 10 ps
time step and the loop at 25 ps, and the simulated ring is 0.67 MHz slower at 25 ps
(typical, code 989: 599.96 MHz at 10 ps, 599.29 MHz at 25 ps, 200 ns runs).

**Fix.** The tune keeps the coarse pass and a short pass for a first code, then runs a settled
pass: 160 ns at that code and 80 ns at 32 codes above, each measured over its last 24 ns.
Their slope is K and one step along it gives the code. Every tune deck runs at the loop's
25 ps step. Chosen codes: 994 (tt, K 0.121 MHz), 904 in band 2 (ss, K 0.086 MHz), 417
(ff, K 0.157 MHz); held for 200 ns, code 994 at typical settles at 599.89 MHz and code 904
at ss at 599.92 MHz (schematic, 25 ps step).
