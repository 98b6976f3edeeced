# ppi: NMOS sampling switches broke the decode

**Failure.** The first tiavo_ppi (strong-arm flops on the ring nodes, clocked through a
NAND2 clock gate and driver) decoded correctly but late: ppi_decode.sp showed each q pattern
equal to the ideal comparison one to two sample steps (139 ps each) after the clk port edge.
To pull the sampling instant to the clk edge, an NMOS switch (regular, then low-Vt,
w = 0.42 um) was put in front of each input, opened by the clock gate's output. With the
low-Vt switches ppi_decode.sp printed patterns that are not runs of four (76, 224, 193 at
tt_025C_1v80), and some bits never toggled.

**Cause.** As in bbpd-nmos-switch.md: a lone NMOS does not pass the upper half of a
0.3-1.5 V swing and tracks the crossing slowly, and the floating hold node takes the tail's
kickback, so the held pair no longer carries the ring's phase. A transmission gate would fix
the tracking, but two of them per ring node cost about 2 fF more than the 2 fF a flop may
put on the node.

**Fix.** Back to the strong-arm straight on the ring nodes (0.5 fF a flop). Its latency of
about one edge (ppi_lag_min/max_edges in ppi_decode.sp) is a property the model carries; the
PPI's resolution is one edge and its decode tolerates one bubble.
