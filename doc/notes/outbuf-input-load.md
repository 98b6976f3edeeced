# outbuf: inp loaded 1 fF more than inn

**Seen.** `benches/blocks/outbuf_duty.sp` on the first cut: cin_inp_ff 2.60, cin_inn_ff 1.58 at
tt (2.59 / 1.74 at ss, 2.66 / 1.51 at ff). The ring's edges are spaced by the loads of its ph
nodes, so one ring pair loaded unevenly skews its two edges.

**Cause.** The inp pair drives na, which swings rail to rail: its gate-drain capacitance is
multiplied by the Miller effect. The inn pair's drain nb is the self-bias node and barely moves.

**Fix.** Two MOS capacitors on inn (nfet 0.42/0.15 with source and drain at vss, pfet
0.42/0.15 at vdd), one on for each half of the swing. Same deck afterwards: inp / inn =
2.60 / 2.57 fF (tt), 2.59 / 2.71 (ss), 2.66 / 2.52 (ff).
