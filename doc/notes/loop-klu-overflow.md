# loop bench: a rescued operating point voided two KLU tune runs at typical

**Failure.** In CI runs C18 and C21 the loop bench at tt_025C_1v80 ran tune_coarse.sp and
tune_fine_a.sp twice. The first run, with KLU, printed "Error: 6.90908e+221, 2 out of range
for ^" (tune_fine_a: 1.14552e+210), the bench took the line as a failure and ran the deck
again with the default solver. In C21 the two reruns took 389 and 858 s of wall time against
about 250 s for the other fine runs, on the tt loop bench's path, the longest of the spec
check.

**Cause.** The error comes from the operating point, not from the transient. With KLU one
Newton iterate overflows the x^2 term of a kit poly resistor's B source (`brbody` of a PG
resistor), the direct solution fails and ngspice finds the point by dynamic gmin stepping,
then runs the whole transient. tune_coarse.sp from C21's folder, run alone with KLU and the
kit's ngspice init, printed the same error, completed, and took 78 s of CPU. Its eight
frequencies equal those of C21's rerun without KLU to the last printed digit (324.009 to
798.199 MHz). tune_fine_a.sp, run the same way, printed its own overflow, completed in 117 s
of CPU, and its 69 rising crossings of ph0 over ph4 lie within 0.00001 ps of the rerun's.

**Fix.** The bench's log check (`ngspice_failures` in benches/loop.py) drops this one error
when the log shows gmin stepping completed. Any other error, an abort, a time step too small,
or the same overflow without the rescue, still voids the run, and a voided KLU run is still
run once more with the default solver (tests in tests/test_loop_script.py).
