# loop bench at ss: the spur follows the start's offset, and a 128-code carry slips the ring

**Failure.** The transistor loop at ss_125C_1v71 reads ref_spur -26.31 dBc against -30 (CI
runs C18 and C21, extracted ring). The tune's fourth run (fine_d, band 5 code 658) leaves
the start 18.2 LSB fast, about 1.28 MHz, within the bench's tolerance of 24 LSB. With beta
near 0.39 at this corner, the 20-cycle integer window then holds a pre-injection error of
0.50 to 0.61 edge that grows by about 0.01 edge a cycle (C21's phase_errors.csv), which is
the spur.

**Attempt (run s1, not adopted).** The tune's tolerance was cut to 6 LSB and a fifth run
(fine_e) allowed, a secant through the fourth and fifth readings, limited to two secant runs
(unit tests of both cases). At ss it took fine_e at band 5 code 640, which left the start
0.8 LSB from 600 MHz (start_off_lsb -0.18 in the transistor run). The table compares the run
with C21 (`python3 benches/loop.py --corner ss_125C_1v71 --tag s1`, extracted ring, logic of
commit 034b2f2).

| figure                         | C21     | s1      |
|--------------------------------|---------|---------|
| start code                     | 658     | 640     |
| start_off_lsb                  | -18.2   | -0.18   |
| pre-injection error, cycles 10 to 16 | 0.51 to 0.59 edge | 0.16 to 0.25 edge |
| spur_dbc                       | -26.31  | -32.71  |
| locked                         | 1       | 0       |
| step_err_pct                   | 117.7   | 102.1   |
| loop_cpu_s                     | 1806    | 2126    |

The spur meets its limit once the start is near 600 MHz. The run still failed its lock
check, on the integer window's edges per cycle (int_epc_dev 0.888 at cycle 17). There the
tracking took its first step, 640 to 639 on the REF low near 356 ns, and the ring lost 0.89
edge in that period and gained 0.48 and 0.26 back in the next two. The same step from 658 to
657 in C21 moved nothing. 640 to 639 is a carry across 128 codes (d7 off, d0 to d6 on), so
a single fine step switches 255 units against each other. 0.89 edge in one period is what
128 LSB of error would give over about 13 ns (an estimate from the LSB of 0.0685 MHz, not a
reading of the DAC's current). The loop bench's own kick deck
saw the same carry. ring_kick.sp at the loop's code (carry_code 640, 648 to 624) read
-3.58 MHz over the first 30 ns against -1.81 MHz for 24 codes at K (0.0754 MHz a code),
-1.34 MHz at its end (gain_end 0.74), and lag_edges 0.92. The model takes the slow share
of that step (carry -0.281 of K a code) but not the first 30 ns.

**What follows.** The tune's tolerance stays at 24 LSB, so CI's loop at ss keeps its start
at code 658, where no carry lies within the window's tracking steps, and its spur misses.
That start does not hide the fault: the carry is a property of the ring's DAC, which the
tracking will cross in lock wherever it lands. It stands in signoff/pending as
`dac_carry_ss`: the carry's first 30 ns must come down to the size of a code step, on the
extracted ring at ss, before the tune's tolerance can be cut.
