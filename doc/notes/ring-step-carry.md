# ring: the one-code step at a carry is the DAC's own step, not a slow tail

**Failure.** benches/blocks/ring_step.sp read a one-code step across the carry at code 768
as -1.97 MHz up and +2.47 MHz down at tt_025C_1v80, where one LSB is about +0.136 MHz, and
the up and down steps did not mirror. The figures were taken as unsettled, with charge from
the bit switches held on the filtered vbn and vbp as the suspected cause.

**Cause.** Two effects were mixed in a 150 ns window. The deck let fast fall 250 ns before
the first step and subtracted a held run, so the filter's tail after the fall and the
previous step's response both entered each reading. Measured in one transient with the
steps 390 to 560 ns after the fall (benches/blocks/ring_model.sp, run 2, tt_025C_1v80,
band 2, carry 704, schematic), every step with fast low settles within about 25 ns and the
steps mirror:

| step | f at the end of the window (MHz) | fitted final value (MHz) | 63% time (ns) |
|---|---|---|---|
| 703 -> 727 | +3.237 | none resolved | 1.8 |
| 727 -> 703 | -3.237 | -3.236 | 3.1 |
| 703 -> 704 | -0.315 | -0.301 | 5.2 |
| 704 -> 703 | +0.317 | +0.316 | 3.0 |

The one-code step across the carry is negative because the DAC's step there is short by
about 3.3 LSB (a static differential nonlinearity), not because of a tail: no decay above
0.015 MHz was found in 150 ns windows, nor in 300 ns windows of an earlier run of the same
deck. With fast high (the filter bypassed) a code step does leave a slow part, about 4% of
the step with a 38 ns fit over 40 to 124 ns after it, and a longer one near 110 ns in a
400 ns hold of band 2 code 768 (599.8 MHz at the end against 601.3 MHz over its first 20 ns).

**Fix.** The model takes the 63% times and phase kicks of the 24-code and one-code steps
from the ring deck at the corner's own carry, fast low. The step size still comes from the
f table, which is linear between codes 256, 512 and 768 and so carries no carry
nonlinearity: a model with a carry term (the measured step1 frequency in place of one LSB
at each multiple of 64) needs a new parameter in model/tiavo_ring_model.sv, which was not
added here. Still open: the nonlinearity at the 128, 256 and 512 carries (ring_step.sp's
-1.97 MHz at 768 suggests it grows with the carry), and ss and ff, which were not run.
