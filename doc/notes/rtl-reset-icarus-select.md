# rtl: the reset test missed an unknown output bit in Icarus

**Failure.** The reset test was checked against a copy of `tiavo_regs.sv` with the reset
of the W register removed. Both bits of `w` read x, but the test flagged only `w[1]` (and
the two `reg_rdata` bits that show W), so `unknown_outputs` came out one short.

**Cause.** The first version compared each bit of the concatenated output wire with
`outs[b] === 1'bx || outs[b] === 1'bz`, `b` an `int` loop index. Icarus 13 returned the
wrong result for one of the bit selects. The exact rule was not isolated.

**Fix.** The test copies the outputs into a variable, forms `o ^ o` (0 where a bit is
known, x where it is x or z) and checks each bit of that against `1'b0`. With the faulty
copy it reports all four bits, and 0 on the real logic.
