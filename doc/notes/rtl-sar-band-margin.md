# rtl: the SAR kept a band that ran above 600 MHz at code 256

**Failure.** On the typical parameter set (tests/cases/model_tt.txt) five logic-bench
cases calibrated to codes 237 to 240, below code 256. Band 3 runs at 602.5 MHz at code 256,
so its 64-cycle count (6.25 MHz a count) reads 96 or 97 by the ring's phase against REF.

**Cause.** The band decision kept a band whose count at code 256 was not above the target
(96 for N = 12). A count equal to the target covers 593.75 to 606.25 MHz, so a kept band could
run above 600 MHz at code 256, and the code then landed below 256.

**Fix.** A band is kept only when its count at code 256 is at least one below the target.
A kept band then runs below 600 MHz at code 256, and the band above it runs above
593.75 MHz there. Because the bands are spaced by half the DAC span, 600 MHz lands at codes
256 to 768 + 6.25 MHz / LSB (about 820 at the typical LSB of 0.12 MHz), inside the 128 to
895 that the K measurement over +/-128 codes needs. The SAR's time is unchanged.

The logic bench's code check was 256..767, the range of an exact decision, which no count
on a 64-cycle window can make. It now checks 256..895. A sweep of band 3 at code 256 from
593 to 601 MHz in 0.5 MHz steps, two ring phases each (typical set, model), calibrated to
codes 281..310 in band 3 or 762..808 in band 2, and every K_ff within 6% of the ring's.
Eight ring phases at the typical set gave codes 747..752.
