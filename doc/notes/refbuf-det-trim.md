# refbuf: ref_det did not follow the width trim

**Failure.** ref_det came from a replica of the PG width path fixed at the nominal trim
(w1 w0 = 10). The pulse centre moves by half of every width change (about 17.6 ps a trim
step), so refbuf_tree.sp read det_vs_centre of +35, +18, -1 and -18 ps at trims 00, 01, 10
and 11 at tt (+37 to -19 at ss_125C_1v71, +32 to -17 at ff_n40C_1v89). With the 25 ps
det_align limit at every trim, trim 00 failed on this offset alone.

**Cause.** tiavo_refbuf had no trim inputs, so its replica carried the nominal capacitance
whatever the PGs were set to.

**Fix.** tiavo_refbuf now takes w0 w1 (ports vdd vss ref_in ref_pg ref_det w0 w1) and copies
the PG's width line on them: two of each PG trim unit on a line of R/4.5, so that each step
moves ref_det by half the width step. The ratio was set by det_align.sp at tt, because the
copy does not scale as plain RC would. The PG's threshold inverter i3 sees a slow edge and
adds delay at each step, and the copy's r3 sees a fast one. The table gives the spread of
det_to_centre over the four trims (largest minus smallest, tt, before the lead trim unit
of refbuf-det-prc-zero.md was added).

| copy | spread over the trims (ps) |
|---|---|
| R/4, 2x units, switches 4x | 8.4 (84% of the half step) |
| R/3.8, 2x units, switches 4x | 11.2 |
| R/3.8, 2x units, switches 8x | 6.2 |
| R/5, 2x units, switches 8x | 5.9 (112%) |
| R/4.5, 2x units, switches 8x (kept) | 1.9 |
| R/3.8, 5x units | 99 (the off units load the line) |

With the copy kept, det_to_centre stays within 1.9 ps (tt), 2.3 ps (ss_125C_1v71) and 2.1 ps
(ff_n40C_1v89) over the four trims (det_align.sp, schematic).
