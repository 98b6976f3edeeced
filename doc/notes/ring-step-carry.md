# ring: the one-code step at a carry is the DAC's own step, not a slow tail

**Failure.** benches/blocks/ring_step.sp read a one-code step across the carry at code 768
as -1.97 MHz up and +2.47 MHz down at tt_025C_1v80, where one LSB is about +0.136 MHz, and
the up and down steps did not mirror. The figures were taken as unsettled, with charge from
the bit switches held on the filtered vbn and vbp as the suspected cause.

**Cause.** Two effects were mixed in a 150 ns window. The deck let fast fall 250 ns before
the first step and subtracted a held run, so the filter's tail after the fall and the
previous step's response both entered each reading. Measured in one transient, fast low,
with the steps 140 to 460 ns after the fall and each read in three windows up to the next
step (benches/blocks/ring_model.sp, run 2, schematic, model bench run and block runs of
20 December), every step settles within about 25 ns and the up and down steps mirror. The
table gives f in the last window minus f before the step, in MHz.

| corner | band, carry m | m-1 -> m+23 | m+23 -> m-1 | m-1 -> m | m -> m-1 | LSB |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2, 704 | +3.238 | -3.240 | -0.325 | +0.339 | 0.137 |
| ss_125C_1v71 | 4, 384 | +2.348 | -2.353 | -0.358 | +0.355 | 0.106 |
| ff_n40C_1v89 | 1, 768 | +4.173 | -4.173 | -0.333 | +0.346 | 0.179 |

The 63% times are 1.9 to 5.0 ns. The one-code step across the carry is negative because
the DAC's step there is short by 3 to 4.4 LSB (a static differential nonlinearity), not
because of a tail. Where the three windows resolved a decay its part was at most 0.1 MHz
with a time constant of 8 to 40 ns (the largest, ff up, read -0.333 and fitted -0.236),
and an earlier run of the deck with 300 ns windows at tt found no decay above 0.015 MHz.
With fast high (the filter bypassed) a code step does leave a slow part: 4 to 6% of the
step at the map's reading, with fitted time constants of 23 to 108 ns, and a component
near 110 ns in a 400 ns hold of band 2 code 768 at tt (599.8 MHz at its end against
601.3 MHz over its first 20 ns).

These figures were taken with spice/tiavo_bias.sp as it stood before its filter was
changed for noise at 23:42 on 20 December. A block run of the same deck at tt_025C_1v80
with the changed bias read 703 -> 704 as -2.279 MHz and 704 -> 703 as +2.471 MHz, the
24-code steps as +3.716 and -3.851 MHz, and the fall of fast as -0.707 MHz (fitted -0.717,
65 ns): the large one-code step returns with the new filter, and whether it is the DAC's
step or charge on the filtered lines was not settled.

**Fix.** The model takes the 63% times and phase kicks of the 24-code and one-code steps
from the ring deck at the corner's own carry, fast low. The step size still comes from the
f table, which is linear between codes 256, 512 and 768 and so carries no carry
nonlinearity: a model with a carry term (the measured step1 frequency in place of one LSB
at each multiple of 64) needs a new parameter in model/tiavo_ring_model.sv, which was not
added here. Still open: the step at carries other than the one next to the 600 MHz code (at
ff that carry is 768, where the step of -0.333 MHz is close to the 64-code carries at tt
and ss), and the slow part with fast high, which one exponential does not describe.
