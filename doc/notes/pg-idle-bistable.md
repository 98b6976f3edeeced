# pg: a second idle state with both injectors on (R31)

**Failure.** benches/blocks/pg_idle.sp starts the core's eight PGs with q low, n1 low, p1
high, injn high and injp low, with REF held low, and requires injn low and injp high after
3 ns and at the DC operating point. With the PG as it stood (q straight into the
single-to-differential stage) it printed pg_idle_ok = 0 at sf_n40C_1v89: injn stayed at
1.89 V and injp at 0 V to the end of the run, and the operating point landed in the same
state (pg_idle_injn_max_v 1.89, pg_idle_op_injn_max_v 1.89, schematic, 15 s of CPU). Every
injector of that edge stays on for as long as REF is low.

**Cause.** With REF low, q is held high only by the NAND3's ref PMOS and, when s is low, its
s PMOS, both 0.42 um. The pass gate ties q to n1, and the cross-coupled pair pulls n1 low
through its 0.42 um NMOS once p1 is high. At sf and -40 °C that NMOS wins against the
pull-ups, so q sits near 0.45 V and the stage holds itself.

**Fix.** q drives two inverters (N 0.84 / P 0.84, then N 0.84 / P 1.68) and the stage takes
their output qd. The pair can reach qd only through the pass gate, against a 1.68 um PMOS,
and cannot reach q at all. pg_idle.sp with the new PG at sf_n40C_1v89: pg_idle_ok = 1, injn
at most 1.2 uV and injp at 1.89 V after 3 ns (16 s of CPU). With the final sizes it reads
pg_idle_ok = 1 at tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89, sf_n40C_1v89 and fs_125C_1v71
(worst injn 0.14 mV at fs, 8 to 16 s of CPU a corner), and the model bench prints it.

**Side effect, pulse width.** The buffer lengthened the pulse at the slow corners more than
at the fast ones. With a 0.42 um NMOS in the first inverter, det_align.sp read the injn width
at trim 11 as 533.3 ps at ss_125C_1v71, exactly 0.32 T. A 0.84 um NMOS there (faster pulse
end) brought it to 493.2 ps, and a wider i4 and db pull-up took trim 00 at ff_n40C_1v89 to
285.8 ps, under 0.18 T, so that change was undone. The line resistor went from l 3.8 to 3.9
um, which put trim 00 at ff_n40C_1v89 at 300.8 ps and trim 11 at ss_125C_1v71 at 497.7 ps
(det_align.sp, schematic). pg_width.sp at every corner is in doc/crossings.md.

**Open.** pg_width.sp at fs_125C_1v71 reads an injn/injp skew of 10.11 ps on the pulse start
(injp falls late: p1 rises through the stage's 1.28 um PMOS, slow at fs), against the 4 ps
the stage was sized for, and 4.84 ps on the pulse end at ss_125C_1v71. It reads 3.14, 2.29
and 2.66 ps at tt_025C_1v80, ff_n40C_1v89 and sf_n40C_1v89. Trim 00 at ff_n40C_1v89 is 300.1
ps, 0.1 ps above 0.18 T. Neither is mended (doc/crossings.md, section 7).

An attempt on the ss skew, not kept (run S1, schematic): the stage's inverter NMOS went from
0.64 to 0.56 um in the PG and in the reference buffer's copy, so that p1 falls later at the
pulse end. pg_width.sp read a skew of 2.1, 2.8, 2.06 and 9.8 ps at tt_025C_1v80,
ss_125C_1v71, ff_n40C_1v89 and fs_125C_1v71 (the fs figure on the pulse start, which this
device does not set), every width within 0.18 to 0.32 T (trim 00 at ff 303.3 ps, trim 11 at
ss 503.3 ps), 249 to 305 s of CPU a corner. The later pulse end moves the pulse centre, and
det_align.sp read 21.54 ps at ss and 17.61 ps at ff against 18.44 and 19.43 ps (119 and 118 s),
so the change would need the detector's lead set again. sf_n40C_1v89 and tt's det_align were
not run.

Two more attempts on the skew, each in a copy of the PG alone (runs S2 and S3, schematic,
`benches/blocks/pg_width.sp` and `pg_idle.sp` through `benches/blocks/run.sh`, four runs at a
time). The reference buffer's copy of the stage was not changed and det_align was not run.

The table gives the worst skew (nominal trim, both edges) and the widths of trims 00 and 11
beside those of run P1.

| corner        | P1: skew (widths, ps)   | S2: pair at 0.84 um     | S3: inverter PMOS 1.68 um |
|---------------|-------------------------|-------------------------|---------------------------|
| tt_025C_1v80  | 3.14                    | 5.01, 379.1 to 488.9    | 3.63, 354.3 to 464.1      |
| ss_125C_1v71  | 4.84                    | 9.39, 416.5 to 531.6    | 3.84, 390.7 to 505.8      |
| ff_n40C_1v89  | 2.29, 300.1 at trim 00  | 3.19, 339.3 to 438.0    | 3.14, 305.7 to 404.4      |
| sf_n40C_1v89  | 2.66, 388.3 to 519.9    | 2.43, 438.8 to 570.5    | 4.48, 394.9 to 526.6      |
| fs_125C_1v71  | 10.11, 315.9 to 403.0   | 12.64, 359.4 to 446.5   | 4.63, 322.0 to 409.1      |

S2 doubled the cross-coupled pair. The stronger pair holds both nodes back, so the skew grew
at ss and fs and trim 11 at sf went past 0.32 T (570.5 ps against 533.3). It is not kept.
S3 widened the stage's inverter PMOS from 1.28 to 1.68 um, so p1 rises sooner at the pulse
start where the PMOS is slow. The worst skew falls from 10.11 to 4.63 ps (fs, injp still
late) and flips sign at sf (-4.48 ps), and every width stays inside 0.18 to 0.32 T. No width
of this PMOS gives both fs and sf under 4 ps, since fs only falls to 4.63 ps while sf has
already passed -4 ps. pg_idle.sp returned every PG at sf and ss in both attempts. S3 is the
best figure and is not adopted yet, because the reference buffer's copy must follow it and
det_align and the loop then need their runs at every corner.
