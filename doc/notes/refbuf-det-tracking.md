# refbuf: ref_det against the corners with S3 adopted (R45)

## 1. Design

ref_det comes from a copy of the whole PG driven from the pad (spice/tiavo_refbuf.sp). The
copy's line is two PG resistors in parallel on the PG's trim units with one w0 unit as part
of C0 (a third of the PG's C0) and the PG's threshold inverter. After it come the PG's NAND3
with two lead units (w 0.46 um) on its output, the q buffer, the single-to-differential
stage with its inverter PMOS at 1.68 um as in the PG, the outputs and the ref_det driver. r1,
the PG's input inverter, has its NMOS at 8x and its PMOS at 1x, because the PMOS only resets
the line and a weaker one lets r1 trip about 12 ps sooner.

With this copy det_align.sp reads 7.44, 20.81 and 21.78 ps at tt_025C_1v80, ss_125C_1v71 and
ff_n40C_1v89 (worst trim), 8.33 ps at sf_n40C_1v89 and 26.72 ps at fs_125C_1v71. The spread
over corners and trims is 47.5 ps, against 49.5 ps before.

## 2. Runs

Every figure is schematic, from `benches/blocks/run.sh` with one ngspice a deck
(`set num_threads=1`, three side by side at most, kit seed 1). The decks ran as
`benches/model.py` runs them. ring_inject.sp ran with prc_pts 17, edge_map 0 and beta_codes 0
at its searched code, bbpd_sign.sp with rail_run 0, and det_align.sp with that corner's
prc_zero_ps and bbpd_flip_ps. CPU time is of one core, on a machine that ran other work at
the same time.

The table gives the inputs that det_align.sp took.

| corner       | band, code600 | period_ps | prc_zero_ps | beta  | CPU (s) | bbpd_flip_ps | CPU (s) |
|--------------|---------------|-----------|-------------|-------|---------|--------------|---------|
| tt_025C_1v80 | 3, 481        | 1662.26   | 529.317     | 0.486 | 190     | -2.5         | 9.5     |
| ss_125C_1v71 | 4, 665        | 1661.76   | 505.707     | 0.461 | 186     | -4.5         | 9.2     |
| ff_n40C_1v89 | 2, 422        | 1663.07   | 546.864     | 0.485 | 221     | -10.0        | 9.4     |
| sf_n40C_1v89 | 3, 717        | 1661.74   | 523.045     | 0.514 | 209     | 2.5          | 9.4     |
| fs_125C_1v71 | 4, 605        | 1659.50   | 525.211     | 0.502 | 194     | 8.5          | 8.8     |

ring_inject.sp injects a PWL pulse through kit inverters and holds no tiavo_pg, so its zero
does not follow the PG. It was run once a corner with S3 in the tree, and every zero and flip
equals run D1's (doc/notes/refbuf-det-lead-r41.md). At ff one PRC point stopped on a
time-step failure and was repeated 2 ps later, as the deck is written to do, and run.sh
reports that run as failed. No zero was read at exactly 600 MHz.

## 3. Failure: S3 left ref_det early at ss

**Failure.** S3 (doc/notes/pg-idle-bistable.md) widens the stage's inverter PMOS from 1.28 to
1.68 um in the PG and in the copy. The copy's rinjp then falls 8 ps sooner and the PG's
pulse centre moves 1.5 ps later, so ref_det ran about 9.5 ps earlier against the zero at
every corner. A copy of det_align.sp run at trim 10 only read -4.62, -29.54, 10.66, -24.69 and
21.15 ps at tt, ss, ff, sf and fs, so ss missed 25 ps.

**Cause.** The copy's lead had been set before S3.

**Fix.** The lead was set again with the copy of section 1 (attempt T3 below).

## 4. Where the spread comes from

The next table takes the buffer of run D1 at trim 10 apart. Times are from the pad's vdd/2
crossing. The receiver runs from the pad to ref_pg, the PG start from its tree tap to injn's
rise, and the needed instant (ref_det less the pulse centre for det_align = 0) is
T/4 - prc_zero_ps - bbpd_flip_ps.

| corner | receiver | PG start | half width | centre | ref_det | ref_det - centre | needed |
|--------|----------|----------|------------|--------|---------|------------------|--------|
| tt     | 152.1    | 216.3    | 211.3      | 583.6  | 478.5   | -105.1           | -110.2 |
| ss     | 191.3    | 292.9    | 230.3      | 718.4  | 615.8   | -102.6           | -84.5  |
| ff     | 122.0    | 165.1    | 183.7      | 474.8  | 373.9   | -100.9           | -120.2 |
| sf     | 134.3    | 194.5    | 238.7      | 571.5  | 449.1   | -122.4           | -108.9 |
| fs     | 175.3    | 249.4    | 187.2      | 615.9  | 528.8   | -87.1            | -117.0 |

At tt, ss and ff the D1 copy already followed the pulse centre to within 4.2 ps. The needed
instant moves by 35.7 ps between ss and ff, because the ring's zero moves from 505.7 to 546.9
ps and the detector's flip by 5.5 ps. A copy that followed the PG exactly would therefore
still leave 35.7 ps of det_align spread, with ss early and ff late. The needed instant also
moves 32.5 ps earlier from ss to fs, so fs reads late against ss even with such a copy.

The skewed corners are where the copy itself missed. From ff to sf the pulse centre moves
96.7 ps later and ref_det 75.2 ps. Of the 21.5 ps difference, 24.0 ps comes from the copy's
line, which carries about a quarter of the PG's RC and moves 31.0 ps where the half width
moves 55.0 ps. The receiver that the copy skips gives 12.3 ps more, and the copy's gates,
which move 14.8 ps more than the PG start, take that back. From ss to fs the same three terms
are 16.2, 16.0 and -16.5 ps. The receiver and the copy's extra gates nearly cancel, so the
line is the term to mend.

## 5. Attempts

Three copies were taken through det_align.sp at the five corners and four trims.

* T1, through the receiver. The copy's line hangs on ra (the receiver's first stage), r1 is
  left out, and the two lead units are left out to give back part of the lead. The copy
  keeps its q buffer (doc/notes/refbuf-copy-q-buffer.md).
* T2, the whole C0. The line has the PG's C0 on R/2, which makes it a half-time copy of the
  PG's line. r1's PMOS is at 1x and the two lead units are w0 units.
* T3, kept. One w0 unit in place of C0, r1's PMOS at 1x and lead units at w 0.46 um.

The table gives det_align.sp for each (ps, trims 00, 01, 10, 11). Before is run D1, whose
decks and blocks are unchanged up to S3. Its trim 10 figures were read again here at every
corner and agree to 0.01 ps.

| corner | before (D1)                    | T1                         | T2                         | T3 (kept)                      |
|--------|--------------------------------|----------------------------|----------------------------|--------------------------------|
| tt     | 3.46, 3.99, 5.05, 4.80         | 31.74, 30.45, 30.84, 30.45 | 56.40, 55.75, 55.64, 54.42 | 6.84, 6.93, 7.44, 6.88         |
| ss     | -17.77, -18.12, -18.09, -18.44 | 7.50, 6.61, 7.29, 6.87     | 34.83, 33.30, 32.79, 31.21 | -18.88, -19.72, -19.90, -20.81 |
| ff     | 17.92, 18.06, 19.26, 19.43     | 49.45, 48.34, 48.39, 47.24 | 64.02, 63.30, 63.40, 62.84 | 21.37, 21.12, 21.78, 21.62     |
| sf     | -16.72, -15.85, -13.53, -13.22 | 11.35, 9.89, 10.79, 10.69  | 48.23, 47.67, 48.09, 47.56 | -8.33, -8.04, -6.49, -6.46     |
| fs     | 31.07, 30.51, 29.98, 29.55     | 59.13, 58.84, 59.68, 59.34 | 68.60, 67.22, 66.63, 65.29 | 26.72, 25.81, 25.18, 24.35     |

The next table sums them up. The centre spread is that of ref_det less the pulse centre over
the five corners at trim 10, and the det_align spread is over every corner and trim.

| copy   | det_align_ps tt, ss, ff | sf, fs       | centre spread | det_align spread | CPU a corner (s) |
|--------|-------------------------|--------------|---------------|------------------|------------------|
| before | 5.05, 18.44, 19.43      | 16.72, 31.07 | 35.3          | 49.5             | 106 to 128 (D1)  |
| T1     | 31.74, 7.50, 49.45      | 11.35, 59.68 | 40.7          | 53.1             | 30 to 34         |
| T2     | 56.40, 34.83, 64.02     | 48.23, 68.60 | 10.4          | 37.4             | 30 to 34         |
| T3     | 7.44, 20.81, 21.78      | 8.33, 26.72  | 23.5          | 47.5             | 30 to 33         |

**T1.** Through ia the copy takes in 95 ps of receiver at tt, and the line on ra slows the
receiver by 15 ps. Leaving out the lead units gives back about 40 ps, so ref_det is still 31
ps late at tt. ia moves with the corners as the gates do, so the spread grows to 53.1 ps and
fs reads 59.7 ps. To give back the rest, another 60 to 90 ps of the copy's gates would have
to go. Those gates move about 35% slower at ss than at tt, while the needed instant moves 25.7
ps later, so every ps of lead taken from them widens the spread. A copy through ref_pg would
take in the whole receiver and need still more. The copy therefore stays on the pad.

**T2.** The half-time line follows the PG closely. ref_det less the pulse centre stays within
10.4 ps over the five corners, and det_align spreads 37.4 ps, near the 35.7 ps that the ring's
zero leaves. ref_det is 55 ps late at tt, though, and every corner misses 25 ps. The lead
units cannot pay for it, because two of them move ref_det 42 ps at tt but 61 ps at ss and 30
ps at ff, and without them ss reads -28.1 and ff 33.2 ps (scan V6 below). The pad-driven r1
gave little. Its PMOS at 1x gained 12 ps, at 0.42 um a further 1 ps, and its NMOS at 16x a
further 3 ps.

**T3.** A third of C0 takes the skewed corners in about halfway, and smaller lead units set ss
against ff. tt, ss and ff meet 25 ps at every trim, sf reads 8.33 ps and fs 26.72 ps. The
spread falls by 2.0 ps only, since the ss and ff margins shrink while fs gains 4.4 ps.

## 6. Scan at trim 10

Before the three attempts the copy's elements were scanned with a scratch copy of
det_align.sp that runs trim 10 alone and prints the internal crossings of section 4 (about
11 s of CPU a run). Every variant but the first has S3 in the PG and in the copy, and the
last three have r1's PMOS at 1x. The table gives det_align_w10_ps.

| variant                                                  | tt    | ss     | ff    | sf     | fs     |
|----------------------------------------------------------|-------|--------|-------|--------|--------|
| D1 buffer, before S3                                     | 5.05  | -18.09 | 19.26 | -13.53 | 29.98  |
| D1 buffer with S3                                        | -4.62 | -29.54 | 10.66 | -24.69 | 21.15  |
| whole C0, no lead units                                  | 25.17 | -13.53 | 42.81 | 23.86  | 27.19  |
| line on ra, whole C0, no lead units, no q buffer         | no ref_det edge (latched) | | | | |
| line on ra, lead units kept                              | 72.18 | 67.85  | 77.64 | 44.26  | 113.14 |
| line on ra, no lead units (T1)                           | 30.84 | 7.29   | 48.39 | 10.79  | 59.68  |
| whole C0, r1 PMOS 1x, no lead units (V6)                 | 13.60 | -28.10 | 33.15 | 13.64  | 12.96  |
| whole C0, r1 PMOS 1x, two units (T2)                     | 55.64 | 32.79  | 63.40 | 48.09  | 66.63  |
| no C0, r1 PMOS 1x, two units                             | -16.13| -44.06 | 0.81  | -34.83 | 6.86   |
| T2 with r1 PMOS 0.42 um                                  | 54.74 | 31.31  | 62.62 | 47.46  | 65.11  |
| T2 with r1 PMOS 0.42 um and NMOS 16x                     | 52.07 | 27.63  | 60.49 | 45.18  | 61.82  |
| T2 with r1 PMOS 0.42 um, one unit                        | 34.33 | 1.58   | 48.15 | 31.12  | 39.00  |
| one w0 unit of C0, two w0 units                          | 10.49 | -15.31 | 24.01 | -4.06  | 29.29  |
| one w0 unit of C0, units w 0.42                          | 4.30  | -24.46 | 19.55 | -9.07  | 21.14  |
| C0 part w 0.69, one unit w 0.75                          | 9.93  | -20.00 | 25.33 | -1.10  | 24.22  |

A copy driven from ref_pg through a 2x r1, without its q buffer, was written but not run,
after the copy without the q buffer latched.

## 7. PG after S3

pg_width.sp and pg_idle.sp ran with the PG and the reference buffer of section 1. The table
gives the skew at the nominal trim (injp crossing less injn crossing), pg_skew_ps over every
trim and both edges, the widths of the four trims and the skew of run P1 beside them. The
width window is 300.0 to 533.3 ps (0.18 to 0.32 T at 600 MHz).

| corner | skew rise, fall | pg_skew_ps | widths 00, 01, 10, 11 (ps)     | P1 pg_skew_ps | CPU (s) |
|--------|-----------------|------------|--------------------------------|---------------|---------|
| tt     | -3.62, -2.57    | 3.62       | 354.27, 390.23, 428.66, 464.08 | 3.14          | 80      |
| ss     | -3.84, -3.74    | 3.84       | 390.70, 428.50, 468.19, 505.81 | 4.84          | 77      |
| ff     | -3.14, 0.21     | 3.14       | 305.72, 338.07, 372.55, 404.44 | 2.29          | 80      |
| sf     | -4.48, -2.17    | 4.48       | 394.94, 438.13, 484.38, 526.57 | 2.66          | 81      |
| fs     | 4.62, -2.08     | 4.62       | 322.02, 350.77, 380.14, 409.11 | 10.11         | 77      |

Every width lies in the window and pg_sel_ok is 1 at every corner. pg_idle.sp reads
pg_idle_ok = 1 at all five corners. The worst injn at the end of the run is 0.143 mV at fs,
and every injp is at its rail (3 to 6 s of CPU a corner).

The fault patch `tests/faults/refbuf_lead_unit.patch` still applies, since XRRB stays on
line 42. With it det_align.sp reads 127.09, 106.23 and 127.43 ps at tt, ss and ff (33, 32
and 36 s of CPU).

## 8. Open

* fs_125C_1v71 reads 26.72 ps at trim 00, 1.72 ps over 25.
* The margins at ss and ff are 4.19 and 3.22 ps, against 6.56 and 5.57 ps before. ff's zero
  was read at 601.3 MHz. If it moves by the 3.4 ps that signoff/pending gives for the ring
  deck's code, ff would read about 25.2 ps.
* pg_skew is 4.48 ps at sf and 4.62 ps at fs, over 4 ps.
* The copy cannot follow a needed instant that moves later at ss and earlier at ff, since
  every lead it can gain comes from gates that move the other way. The one lead that does
  not move with the corners is the ring's own edge spacing. A detector that sensed the pair
  p + 3 would find its instant T/8 = 208 ps later at every corner, and the copy could then
  carry the extra corner-dependent delay that T2 needs. That change lies in tiavo_bbpd and
  its wiring and was not tried.
* The loop bench and the model bench were not run with these blocks.
