# rtl: d_cosim library scrambled the 33-bit input vector

**Failure.** `benches/blocks/cosim_smoke.sp` on a library built by the stock
`ngspice vlnggen` never acquired: no pointer load, no pulses, no figures printed.

**Cause.** ngspice 45's Verilator shim (`scripts/src/verilator_shim.cpp`) sets and reads port
bits with an `int` shift, `1 << (msb - index)` and `1 << i`. For a port wider than 31 bits
the shift is undefined; on x86 the count wraps at 32, so `din[32]` (reg_we) was written into
bit 0 (ref_clk), bit 31 set bits 63..31, and `dout[38:32]` were read from bits 6..0. The
wrapper's two vectors (din[32:0], dout[38:0]) are wider than 31 bits by design: one input
and one output vector keep vlnggen's port order out of the way.

**Fix.** `rtl/Makefile` (target `cosim`) builds with a copy of the shim in
`build/rtl/Vl/shim/` in which both shifts are `1ULL <<`, placed first on ngspice's
`sourcepath` by a `.spiceinit` in the build folder; the build stops if the substitution did
not take. The installed ngspice is not touched. With it the smoke deck acquires pointer 3 on
cycle 12, walks to edge 4 and steps in spread mode (figures in the deck's log).
