# pg: NOR3 pulse gate never reached the rail

**Failure.** The first cut formed the pulse as p0 = NOR3(refb, ref-delayed, sel-bar) and fed
p0 to the single-to-differential stage. In the first scratch transient at tt, p0 rose only to
0.6 V and injn/injp never moved: no pulse at any trim.

**Cause.** p0 was pulled up through three PMOS in series (w 1.5 each) and loaded by the pass
gate into the cross-coupled pair n1/p1, which held its old state against that weak pull-up.

**Fix.** The gate is now a NAND3 of ref, NOT ref-delayed and the latched sel (q, active low):
the pulse start is the NMOS stack (three w 1.5, ref on top, the last to switch), the end a
single PMOS (w 2); the S/D stage then takes q. The pass-gate latch became non-inverting (2
devices instead of the C2MOS 4). Deck pg_width.sp: pulses at every trim, skew under 4 ps.
