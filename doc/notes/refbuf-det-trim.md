# refbuf: ref_det does not follow the width trim (open)

**Failure.** ref_det is a replica of the PG width path at nominal trim (w1w0 = 10). At the
other trims the pulse centre moves by half the width change, and refbuf_tree.sp prints
det_vs_centre of +35 (00), +18 (01), -1 (10), -18 (11) ps at tt, and +37/+18/-1/-19 (ss),
+32/+16/-1/-17 (ff). The detector's limit det_align (25 ps, at every trim) is exceeded at
w1w0 = 00 by this offset alone.

**Cause.** The refbuf ports (vdd vss ref_in ref_pg ref_det) carry no trim, so the replica's
capacitance is fixed at the nominal one; each trim step is about 35 ps of width.

**Fix (not made; needs a port change).** Give tiavo_refbuf the w0 w1 inputs and switch
half-size trim capacitors on its replica line (two gate capacitors and two NMOS switches), so
that ref_det moves by half of each width step. Until then, trims 01, 10 and 11 stay within
about 19 ps and 00 should not be used with the detector.

**Since then.** ref_det was moved to the ring's PRC zero (doc/notes/refbuf-det-prc-zero.md):
at typical it now sits 130 ps before the pulse centre at nominal trim, and the offsets per
trim read -94 / -112 / -130 / -148 ps for w1 w0 = 00 / 01 / 10 / 11 against the centre
(benches/blocks/refbuf_tree.sp, schematic). The replica still does not follow the trim, so
det_align stays open at the trims other than nominal.
