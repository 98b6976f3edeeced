# refbuf: ref_det sat at the pulse centre, not at the ring's PRC zero

**Failure.** ref_det (the clock of tiavo_bbpd and tiavo_ppi) rose at the centre of the
injection pulse (refbuf_tree.sp: det_vs_centre_ps = -1.2 at tt). The ring's phase response
curve (ring_inject.sp) has its stable zero where the pushed edge p crosses 2.64 edges before
the pulse centre at tt, so the detector's pair p + 2 crosses 0.64 edge (133 ps at 600 MHz)
before it. Clocked at the centre, the detector read "early" at the true lock point: its 50%
point was 133 ps (det_vs_prc_zero_ps = +132 at tt) away from the injection's zero (design
review R1).

**Cause.** The replica was sized to the pulse centre, taken for the injection's zero; the
ring's PRC zero is not at the pulse centre.

**Fix.** The replica keeps every gate of the PG's width path (input inverter, off trim unit,
threshold inverters, NAND3, two-inverter output) and the same r6 output driver into the same
27 fF; its RC is cut to a stub: xhigh_po 3.8 um -> 0.6 um (kit lmin 0.5), the 6 fF gate
capacitor removed. With the full gate chain the RC is the only term that can give 130 ps;
1.0 um gives +9.3 ps at tt. refbuf_tree.sp now also prints det_vs_prc_zero_ps (against
0.64 x T/8, T at 600 MHz):

| corner | det_vs_centre_ps | det_vs_prc_zero_ps (0.64) | against own zero |
|---|---|---|---|
| tt_025C_1v80 | -130.4 | +2.9 | +2.9 (0.64) |
| ss_125C_1v71 | -139.9 | -6.6 | -21.2 (0.57) |
| ff_n40C_1v89 | -110.8 | +22.5 | +26.7 (0.66) |

**Open.** The tap is now the gate chain alone and does not follow the PG's 11 kohm line, so it
drifts against the centre by -9 ps at ss and +20 ps at ff; the PRC zero moves the other way
(0.57 edge at ss, 0.66 at ff; ring_inject.sp ran those at the typical code, 534 and 687 MHz,
see ring-inject-corners.md). A variant that kept the 6 fF capacitor and 2.0 um of line and
dropped r4 and the NAND3 met tt (-0.3 ps, in a copy of the deck) but gave -20.9 ps at ss and +19.0 ps at ff against
0.64 edge, and was not taken. The trim offsets of refbuf-det-trim.md (about 17.6 ps a step)
are unchanged and now add to -130 ps at tt.
