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
