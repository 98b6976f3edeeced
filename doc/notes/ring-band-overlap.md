# ring: two band bits left 600 MHz at the edge of a band

**Failure.** With band steps of 104 units against a DAC span of 128, the bands overlapped by
24 units only. On the core's load 600 MHz fell at band 1, code 994 at typical, 3.5 MHz below
the band's top, so tracking had almost no room upward, and a corner whose 600 MHz fell in a
gap could not be calibrated. The top (band 3, code 1023) ran 726 MHz at ss on the light bench
load, which left nothing for the layout's wiring, and a faster top would have let 800 MHz
(N = 16) lock at ss, where the logic bench expects cal_fail.

**Fix.** Three band bits of 64, 128 and 256 units, half the DAC span a step, over the same
144-unit base (720 units at full scale). The SAR decides the band at code 256, so 600 MHz
lands at codes 256..767 of the chosen band at every corner, with at least a quarter of the
DAC span of headroom either way. With tiavo_ring_load the range runs from fmin at ff
(band 0, code 0) below 420 MHz to fmax at ss (band 7, code 1023) between 700 and 780 MHz
(benches/ring.sp prints both).
