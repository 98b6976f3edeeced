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

**Since then.** That tap was the gate chain alone. It did not follow the PG's line or trim,
and it drifted against the centre by -9 ps at ss and +20 ps at ff. ref_det now comes from a
copy of the PG's width line on the PG's own trim, followed by the PG's NAND3 and an output
stage (refbuf-det-trim.md, refbuf-det-corner-lead.md). With the injector that follows the
ring's bias, ring_inject.sp puts the stable zero 2.52 edges before the centre at tt, 2.43 at
ss and 2.58 at ff (prc_zero_ps 523.9, 505.3, 535.6; beta 0.46, 0.46, 0.44), a spread of
31 ps that the copy's lead does not follow. The lead was set between them with one 5 fF
trim unit on the NAND3 output and a third output unit. With one 10 fF unit, ff read 25.9 ps
(against 535.6) and with the 5 fF unit alone ss read -31.8 ps (against 505.3).

benches/blocks/det_align.sp runs each trim with tiavo_refbuf and all eight PGs on it, loaded
by the real tiavo_ppi and tiavo_bbpd, and prints det_align against a PRC zero and a
detector offset that it takes as parameters. The table gives the runs, each against its
corner's prc_zero_ps and bbpd_sign.sp offset (schematic).

| corner | prc_zero_ps | bbpd_flip_ps | det_to_centre_ps, trims 00 / 01 / 10 / 11 | det_align_ps |
|---|---|---|---|---|
| tt_025C_1v80 | 523.9 | -2.5 | -95.2 / -96.6 / -95.0 / -96.9 | 9.8 |
| ss_125C_1v71 | 505.3 | -4.5 | -99.7 / -100.9 / -98.6 / -100.5 | 16.8 |
| ff_n40C_1v89 | 535.6 | -10.0 | -90.5 / -92.0 / -90.9 / -92.6 | 18.4 |

**Open.** The margin is 6.6 ps at ff and 8.2 ps at ss. The zero moves with the injector:
every 0.01 edge that a corner's zero moves shifts that row by 2.1 ps, so the model bench
must pass its own ring_inject.sp prc_zero_ps and bbpd_sign.sp bbpd_flip_ps into det_align.sp
at each corner. A lead that follows the zero itself, rather than the pulse-start gates, is
not built.
