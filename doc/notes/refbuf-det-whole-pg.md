# refbuf: ref_det from a copy of the whole PG (R39)

**Failure.** The q buffer of doc/notes/pg-idle-bistable.md delays the pulse by about 85 ps
at typical, and ref_det came from a copy of the PG's width line and NAND3 only, so the
detector would not have followed it. The first copy of the whole PG kept the old front end
(ref_pg, r1 at 4x, the line at R/4.5 with two of each trim unit, threshold inverter) and
added the PG's NAND3, q buffer, single-to-differential stage and outputs, each output loaded
by an injector gate, with two output units from the copy's injp into ref_det. det_align.sp
at tt_025C_1v80 put ref_det 13.4 ps after the pulse centre (det_to_centre_w10_ps), where
the ring's zero needs it about 107 ps before: det_align 118 ps (schematic, 111 s of CPU).

**Cause.** Copied in full, the path from ref_pg to ref_det is the PG's own pulse start plus
the copy's line, its threshold inverter and the ref_det driver. At typical those add about
230 ps, against the 115 ps that the half-width less the zero's lead leaves. Moving the line
behind the copy's outputs did not help (9 ps after the centre, a delay deck in a scratch
copy), nor did a tap of ra (the receiver's first stage, 22 ps earlier than ref_pg).

**Fix.** The copy is driven from the pad. r1 (the PG's input inverter at 4x) trips on the
pad edge as the receiver's first inverter does, and skips the receiver's loaded delay (150
ps at typical). Its line is two PG resistors in parallel on the PG's trim units (switches at
2x) and threshold inverter, so that the copy moves by half of each width step. With the PG's
C0 as well, the line was a half-time copy of the PG's and followed half of the width's spread
over corners (the threshold inverter's trip moves the width by 54 ps at sf_n40C_1v89 and -64
ps at fs_125C_1v71 against typical), but ran 38 ps late at typical, so C0 is left out. The
copy's NAND3, q buffer, stage and outputs follow, then two lead trim units on the copy's NAND3
output and two output units from the copy's injp into ref_det.

**Corner spread.** The table gives det_align.sp at each corner against that corner's own
ring_inject.sp zero and bbpd_sign.sp flip (det_align_w10_ps, nominal trim, schematic). The
receiver that the copy skips is 39 ps slower at ss_125C_1v71 and 30 ps faster at
ff_n40C_1v89 than at typical, and the ring's zero lies 28 ps closer to the centre at ss, so
every step that made ref_det follow the pulse more closely left ss early and ff and fs late.

| copy | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| before this change (old PG, old refbuf) | 12.7 | -21.0 | 23.4 | -18.5 | 38.5 |
| half-time line with the PG's C0, no lead unit | 37.8 | -5.6 | 52.2 | 33.2 | 32.5 |
| one 5 fF lead unit on the line in place of C0 | -8.0 | -55.0 | 12.8 | -19.0 | -6.5 |
| the same, PG's first buffer NMOS at 0.84 um | 4.2 | -35.6 | 20.6 | -9.9 | 10.7 |
| two inverters before the copy's NAND3, r1 at 8x | 21.8 | -0.8 | 30.4 | -0.4 | 42.1 |
| no C0, two lead units on the NAND3 output, r1 at 4x (kept) | 6.8 | -19.8 | 17.0 | see below | see below |

A minimum r1 (0.42 um) with the line at R/3 read 65, 72, 62, 25 and 107 ps, and one lead
unit on the NAND3 output in place of the one on the line read -0.6, -32.6, 14.4, -23.3 and 17.8 ps. The copy kept gives
det_align_ps of 6.95 (tt), 20.44 (ss) and 17.24 ps (ff) over the four trims, with the trims
within 2.4 ps of each other at each corner. The model bench at sf_n40C_1v89 reads 22.52 ps,
and det_align.sp at fs_125C_1v71 reads 28.35 ps, over the limit (doc/crossings.md, section
7, and signoff/pending).

**Open.** A copy that skips the receiver cannot follow it at ss and fs, and one that runs
through it is more than 100 ps late. The margin at ss_125C_1v71 is 4.6 ps, so a move of the
ring's zero there (beta at ss is 0.40) can take the row out.

The lead was set again after the R41 ring moved the zeros, with the copy's input inverter at
8x (doc/notes/refbuf-det-lead-r41.md).
