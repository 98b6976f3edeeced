# pg: pulse width outside 0.18 to 0.32 T at ss_n40C_1v71 and ff_125C_1v71 (crossing)

**Failure.** In `make crossings`, benches/blocks/pg_width.sp printed widths of 450.9, 491.8,
537.7 and 577.5 ps (trims 00 to 11) at ss_n40C_1v71, so the nominal trim (10) is 4.4 ps and
trim 11 is 44.2 ps over 0.32 T (533.3 ps). At ff_125C_1v71 it printed 299.5, 331.2, 364.0
and 395.5 ps, so trim 00 is 0.5 ps under 0.18 T (300.0 ps). Both crossings have typical
passives. At the two passive crossings every trim is inside, and at the sign-off corners
the nominal width is 421.4 (tt), 458 (ss_125C_1v71) and 371 ps (ff_n40C_1v89).

**Cause.** A copy of one PG at the nominal trim, with each stage's crossing measured, puts
the change in the width line. From refb falling to d rising the line takes 341 ps at tt,
371 ps at ss_125C_1v71 (res_high) and 294 ps at ff_n40C_1v89 (res_low), but 427 ps at
ss_n40C_1v71 and 292 ps at ff_125C_1v71 with typical resistors. The threshold inverter i3
(N 1, P 2) switches when x is at 0.71 V at tt and ss_125C_1v71, but at 0.50 V at
ss_n40C_1v71 and 0.77 V at ff_125C_1v71. Its trip follows the PMOS threshold, which is
highest in ss at -40 °C and lowest in ff at 125 °C, and the RC fall to a lower trip takes
longer. The start gates add about 20 ps more at ss_n40C_1v71 (NAND3 rise 77 ps against 56
ps). The sign-off corners hide this because each pairs the process with the temperature that
partly cancels it. Note that ngspice evaluates the xhigh_po line without its temperature
coefficient (doc/notes/pg-mim-corner-spread.md), so a resistor that follows it would widen
both misses.

**Fix (not made).** A width threshold that does not follow the PMOS threshold, for example
i3 sized so that it trips nearer mid-rail at ss and cold, or a line whose delay falls where
the trip drops. Trim 01 (491.8 ps) fits at ss_n40C_1v71, but the trim is set once
and cannot follow the temperature.

**Attempts (not adopted).** i3 was resized in two copies to raise its trip, and
benches/blocks/pg_width.sp was run at ss_n40C_1v71, ff_125C_1v71 and tt_025C_1v80 with
`bash benches/crossings.sh --one` (schematic PG, the present design beside them). The table
gives the widths at trims 00 and 11 in ps, against 300.0 and 533.3 (0.18 and 0.32 T).

| i3                     | ss_n40C_1v71, trim 00 / 11 | ff_125C_1v71, trim 00 / 11 | tt_025C_1v80, trim 00 / 11 |
|------------------------|----------------------------|----------------------------|----------------------------|
| N 1, P 2 (as built)    | 448.3 / 577.7              | 315.5 / 414.1              | 354.1 / 464.0              |
| N 1, P 3               | 437.6 / 564.0              | 302.3 / 394.1              | 342.1 / 447.2              |
| N 0.7, P 2             | 439.4 / 568.5              | 304.3 / 399.3              | 344.4 / 451.9              |

Both move every width down by 11 to 20 ps and leave the spread between the crossings as it
was, so trim 11 at ss_n40C_1v71 stays 31 to 35 ps over while trim 00 at ff_125C_1v71 comes
within 2.3 ps of its floor. The spread comes from the line's RC against a trip that follows
the PMOS threshold, and i3's ratio alone cannot take it out. The same runs read pg_skew
14.61 ps at ss_n40C_1v71 (4.20 at ff_125C_1v71, 3.63 at tt), which the row pg_skew now names.
