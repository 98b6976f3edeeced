Tiavo measure test case: a small wrdata file with known answers
* Writes wrdata_small.txt (tests/test_measure.py reads it); run: ngspice -b wrdata_small.sp
* ph0/ph4: complementary 600 MHz clocks, 100 ps edges, first rising 50% point at 0.25 ns,
* 0.7 ns high of 1.6667 ns (duty (0.7 + 0.1) / 1.6667 = 48.0 %).
* vdd: 1.8 V into 1.8 kohm, so i(vdd) = -1 mA and the delivered power is 1.8 mW.
vph0 ph0 0 pulse(0 1.8 0.2n 0.1n 0.1n 0.7n 1.66667n)
vph4 ph4 0 pulse(1.8 0 0.2n 0.1n 0.1n 0.7n 1.66667n)
vdd vdd 0 1.8
rl vdd 0 1.8k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 4n
wrdata wrdata_small.txt v(ph0) v(ph4) i(vdd)
.endc
.end
