# Tiavo corner crossings

The three sign-off corners pair slow transistors with heat and high passives, and fast
transistors with cold and low passives. The crossings take the other combinations that the
specification's ranges allow (1.71 to 1.89 V, -40 to 125 °C). `make crossings` runs each
block's shortest deck once at each crossing, outside CI, two ngspice runs at a time, and
writes every printed figure and every failed run to `build/crossings/summary.txt`. Every
figure on this page is from a simulation of the schematic.

## 1. Crossings

The crossings are defined in `benches/corner_header.py` beside the sign-off corners. The
last two skew the process, where the PG's idle state was found bistable (R31).

| crossing            | transistors | resistors and capacitors | temperature | supply |
|---------------------|-------------|--------------------------|-------------|--------|
| ss_n40C_1v71        | ss          | typical                  | -40 °C      | 1.71 V |
| ff_125C_1v71        | ff          | typical                  | 125 °C      | 1.71 V |
| ss_025C_1v80_rclow  | ss          | low                      | 25 °C       | 1.80 V |
| ff_025C_1v80_rchigh | ff          | high                     | 25 °C       | 1.80 V |
| sf_n40C_1v89        | sf          | typical                  | -40 °C      | 1.89 V |
| fs_125C_1v71        | fs          | typical                  | 125 °C      | 1.71 V |

## 2. Decks and limits

Each block is judged on the figures below. The ring limits are the specification's. The
others are the plan's block targets or the deck's own check.

| block  | deck                           | figure                                   | limit                                   |
|--------|--------------------------------|------------------------------------------|-----------------------------------------|
| ring   | `benches/ring.sp` (with bias)  | fmin_mhz, fmax_mhz                       | ≤ 450 MHz, ≥ 650 MHz                    |
|        |                                | edge_err_ps                              | ≤ 20 ps                                 |
|        |                                | lsb_mhz, code600                         | ≤ 0.2 MHz, code 256 to 767              |
|        | `benches/ring_start.sp`        | latch_start_mhz, ramp_start_mhz          | printed (the ring starts)               |
| pg     | `benches/blocks/pg_width.sp`   | pg_width_w0_ps to pg_width_w3_ps         | 300.0 to 533.3 ps (0.18 to 0.32 T)      |
|        |                                | pg_sel_ok                                | 1                                       |
|        | `benches/blocks/pg_idle.sp`    | pg_idle_ok                               | 1                                       |
| refbuf | `benches/blocks/refbuf_tree.sp`| refbuf_tap_skew_ps                       | ≤ 5 ps                                  |
| ppi    | `benches/blocks/ppi_decode.sp` | ppi_ok                                   | 1                                       |
| bbpd   | `benches/blocks/bbpd_sign.sp`  | bbpd_monotonic, both flips found         | 1                                       |
| div8   | `benches/blocks/div8_count.sp` | div8_ratio_300 to _1200, _start1 to 3    | 8 ± 0.01                                |
| outbuf | `benches/blocks/outbuf_duty.sp`| duty_pct, _r2r, _slow, _450, _780        | 45 to 55 %                              |
| bias   | `benches/blocks/bias_settle.sp`| bias_settle_us                           | ≤ 5 µs (half of the 10 µs BWAIT default) |

`benches/ring.sp` finds each crossing's 600 MHz code itself (band by SAR, code by two secant
steps). Two decks carry values set for typical, and their defaults were taken. The load of
`bias_settle.sp` replicates the ring's legs at the typical 600 MHz code, and
`refbuf_tree.sp` places its PRC zero at 0.52 edge, the typical figure, so its
`det_vs_prc_zero_ps` is printed but not judged. For the reference buffer `refbuf_tree.sp`
was run in place of the shorter `refbuf_edge.sp`, which prints no figures and needs the
instance file that `model/rj_budget.py` writes.

## 3. Results

Every one of the 32 runs completed (ngspice exit 0, the control section ran through, no
error lines other than measures out of their window). The table gives the key figures and
the verdict of each run.

| block  | crossing            | key figures                                                                  | verdict |
|--------|---------------------|------------------------------------------------------------------------------|---------|
| ring   | ss_n40C_1v71        | fmin 264.3, fmax 838.9 MHz, edge 0.56 ps, LSB 0.121 MHz, band 3 code 678, latch 262.5 MHz, ramp none | misses the supply-ramp start (no ramp_start_mhz) |
| ring   | ff_125C_1v71        | fmin 294.6, fmax 845.2 MHz, edge 0.74 ps, LSB 0.114 MHz, band 3 code 413, latch 281.6, ramp 291.7 MHz | works |
| ring   | ss_025C_1v80_rclow  | fmin 349.0, fmax 964.7 MHz, edge 0.65 ps, LSB 0.144 MHz, band 2 code 314, latch 342.4, ramp 316.9 MHz | works |
| ring   | ff_025C_1v80_rchigh | fmin 272.9, fmax 830.8 MHz, edge 0.60 ps, LSB 0.117 MHz, band 3 code 653, latch 255.7, ramp 272.4 MHz | works |
| pg     | ss_n40C_1v71        | widths 450.9, 491.8, 537.7, 577.5 ps, skew 7.0 ps, sel ok                     | misses width at trim 10 (537.7 ps, 4.4 ps over) and 11 (577.5 ps, 44.2 ps over) |
| pg     | ff_125C_1v71        | widths 299.5, 331.2, 364.0, 395.5 ps, skew 8.9 ps, sel ok                     | misses width at trim 00 (299.5 ps, 0.5 ps under) |
| pg     | ss_025C_1v80_rclow  | widths 346.3, 378.1, 412.1, 443.2 ps, skew 4.2 ps, sel ok                     | works |
| pg     | ff_025C_1v80_rchigh | widths 353.1, 392.4, 434.2, 473.0 ps, skew 3.5 ps, sel ok                     | works |
| refbuf | ss_n40C_1v71        | tap skew 0.17 ps, ref_in to ref_pg 189.3 ps, ref_det to pulse centre -138.7 ps | works |
| refbuf | ff_125C_1v71        | tap skew 0.18 ps, ref_in to ref_pg 155.6 ps, ref_det to pulse centre -73.9 ps  | works |
| refbuf | ss_025C_1v80_rclow  | tap skew 0.18 ps, ref_in to ref_pg 178.9 ps, ref_det to pulse centre -100.1 ps | works |
| refbuf | ff_025C_1v80_rchigh | tap skew 0.18 ps, ref_in to ref_pg 139.7 ps, ref_det to pulse centre -101.1 ps | works |
| ppi    | ss_n40C_1v71        | ppi_ok 1, lag 1 to 2 edges, clk to q up to 723.5 ps                           | works |
| ppi    | ff_125C_1v71        | ppi_ok 1, lag 1 to 2 edges, clk to q up to 790.1 ps                           | works |
| ppi    | ss_025C_1v80_rclow  | ppi_ok 1, lag 1 to 2 edges, clk to q up to 682.4 ps                           | works |
| ppi    | ff_025C_1v80_rchigh | ppi_ok 1, lag 1 edge, clk to q up to 376.8 ps                                 | works |
| bbpd   | ss_n40C_1v71        | flip -30.0 ps (rail to rail -6.5 ps), monotonic, decision at -50 ps in 4838 ps | works (offset moves, section 5) |
| bbpd   | ff_125C_1v71        | flip 3.5 ps (rail to rail 3.5 ps), bbpd_monotonic 0                           | misses bbpd_monotonic (one decision 1.5 ps from the flip) |
| bbpd   | ss_025C_1v80_rclow  | flip -10.0 ps (rail to rail -5.5 ps), monotonic, decision at -50 ps in 1005 ps | works |
| bbpd   | ff_025C_1v80_rchigh | flip 0.0 ps (rail to rail -0.5 ps), monotonic, decision at -50 ps in 279 ps    | works |
| div8   | ss_n40C_1v71        | ratio 8.000 at 300 to 1200 MHz, starts 8.000, 8.000, 8.008, clk to out 636.5 ps | works |
| div8   | ff_125C_1v71        | ratio 8.000 at 300 to 1200 MHz, starts 8.000, 7.056, 8.000, clk to out 366.3 ps | misses div8_ratio_start2 (7.056), a count of start-up edges |
| div8   | ss_025C_1v80_rclow  | ratio 8.000 at 300 to 1200 MHz, starts 8.000, 8.000, 8.000, clk to out 540.4 ps | works |
| div8   | ff_025C_1v80_rchigh | ratio 8.000 at 300 to 1200 MHz, starts 8.000, 8.000, 8.000, clk to out 356.0 ps | works |
| outbuf | ss_n40C_1v71        | duty 48.9, rail to rail 60.8, slow 48.0, 450 MHz 49.5, 780 MHz 49.4 %, rise 109.7, fall 70.2 ps | misses duty rail to rail (60.8 %, 5.8 points over) |
| outbuf | ff_125C_1v71        | duty 52.0, 51.6, 52.3, 51.5, 52.6 %, rise 84.0, fall 73.9 ps                  | works |
| outbuf | ss_025C_1v80_rclow  | duty 50.5, 50.6, 50.4, 50.4, 50.8 %, rise 95.8, fall 70.3 ps                  | works |
| outbuf | ff_025C_1v80_rchigh | duty 50.7, 50.4, 50.9, 50.5, 51.0 %, rise 76.4, fall 59.3 ps                  | works |
| bias   | ss_n40C_1v71        | settle 2.37 µs, legs 483 and 499 µA, 0.153 mW                                 | works |
| bias   | ff_125C_1v71        | settle 2.82 µs, legs 738 and 735 µA, 0.239 mW                                 | works |
| bias   | ss_025C_1v80_rclow  | settle 2.00 µs, legs 754 and 771 µA, 0.256 mW                                 | works |
| bias   | ff_025C_1v80_rchigh | settle 3.55 µs, legs 516 and 510 µA, 0.180 mW                                 | works |

## 4. Sign-off corners

The same decks at the sign-off corners are given below for comparison. Typical was run
again with these crossings (`benches/blocks/run.sh`). The slow and fast columns come from
the runs named in the last column, which were not repeated.

| block  | figure                        | tt_025C_1v80            | ss_125C_1v71   | ff_n40C_1v89   | source of ss and ff |
|--------|-------------------------------|-------------------------|----------------|----------------|---------------------|
| ring   | fmin, fmax (MHz)              | 307.9, 891.8            | 282.7, 775.6   | 343.2, 1026.4  | README run R1 |
| ring   | edge_err (ps), LSB (MHz)      | 0.75, 0.136             | 0.39, 0.093    | 0.83, 0.180    | README run R1 |
| ring   | band and code, latch and ramp | 2 and 745, 295.6 and 302.7 MHz | | | not rerun |
| pg     | widths w0 to w3 (ps)          | 348.5, 383.8, 421.4, 456.0 | 458 at trim 10 | 371 at trim 10 | doc/notes/pg-mim-corner-spread.md (every trim within 300 to 533 ps) |
| refbuf | tap skew, ref_in to ref_pg (ps) | 0.17, 157.7           |                |                | not rerun |
| ppi    | ppi_ok, lag, clk to q max     | 1, 1 to 2 edges, 507.3 ps | ppi_ok 1     | ppi_ok 1       | model bench run M2, which stops on ppi_ok 0 |
| bbpd   | flip, rail to rail flip, monotonic | -2.5, -3.5 ps, 1  | -4.5, 2.5 ps, 1 | -10.0, -7.5 ps, 1 | earlier runs of the same deck on this bbpd (their typical run matches this one figure for figure) |
| div8   | ratios, clk to out            | all 8.000, 432.3 ps     | 600 MHz 8      | 600 MHz 8      | model bench run M2, which stops on a ratio off 8 |
| outbuf | duty (%)                      | 50.5, r2r 50.3, slow 50.5, 450 MHz 50.3, 780 MHz 50.7 | 50.65 | 50.40 | doc/notes/outbuf-duty-skew.md (all five cases 49.8 to 50.9) |
| bias   | bias_settle_us                | 2.83                    |                |                | not rerun |

## 5. Misses and open points

Five blocks miss a figure, the PG at two crossings and the others at one. None was mended
here, and each block has a note with what was seen and its likely cause.

| block  | crossing     | miss                                  | likely cause                                                      | note |
|--------|--------------|---------------------------------------|-------------------------------------------------------------------|------|
| ring   | ss_n40C_1v71 | fewer than four ph0 edges 45 to 70 ns after the supply ramp | the bias core needs nearly the whole 1.71 V and settles after the ramp, so the ring starts 62 ns late and slow | doc/notes/crossing-ring.md |
| pg     | ss_n40C_1v71 | trims 10 and 11 over 0.32 T           | the width line's threshold inverter trips at 0.50 V against 0.71 V at typical | doc/notes/crossing-pg.md |
| pg     | ff_125C_1v71 | trim 00 under 0.18 T by 0.5 ps        | the same inverter trips at 0.77 V                                 | doc/notes/crossing-pg.md |
| outbuf | ss_n40C_1v71 | duty 60.8 % with rail-to-rail inputs  | the self-biased input stage has little headroom and its output rises in 360 ps against 198 ps for its fall | doc/notes/crossing-outbuf.md |
| bbpd   | ff_125C_1v71 | one decision of the wrong sign 1.5 ps from the flip | a memory of the previous decision or the transient's time step, at a few millivolts of input | doc/notes/crossing-bbpd.md |
| div8   | ff_125C_1v71 | div8_ratio_start2 7.056               | two short output pulses in the all-high start copy's first 1.4 ns fall in the deck's window, and the copy divides by 8.000 after them | doc/notes/crossing-div8.md |

Some figures are not misses but move far from the sign-off corners. The detector's flip
reaches -30.0 ps at ss_n40C_1v71 against -2.5 to -10.0 ps at the sign-off corners, and
ref_det's lead on the pulse centre spans -73.9 to -138.7 ps against -97.2 ps at typical.
det_align (≤ 25 ps) combines both with each corner's own PRC zero, and neither
`det_align.sp` nor `ring_inject.sp` was run at the crossings, so det_align is not judged
here. The PG's injn/injp skew reaches 7.0 and 8.9 ps, above the 4 ps the cell was sized
for, which is not a row. fmax reaches 838.9 and 964.7 MHz at the two slow crossings, so
800 MHz is reachable there (the logic bench's unreachable case holds at ss_125C_1v71,
where fmax is 775.6 MHz). df_dvdd_mhz_per_v reads 142.7 to 176.3 MHz/V against 159.7 at
typical (R27, listed as supply_step in signoff/pending).

## 6. What was run

`make crossings` was run once: 8 decks at 4 crossings, 32 runs, none failed to run. It took
32 min 21 s of wall time (1940 s in the script) and 63 min 26 s of CPU on two cores, and no
run was repeated. The eight decks were then run once at tt_025C_1v80 for section 4 (7 min
wall, two at a time). To find the causes in section 5, copies of four decks with extra
saved nodes or printed decisions, and one small deck of a single PG, were run outside the
tree: the ring's ramp run alone to 1.5 µs at ss_n40C_1v71, the PG's path delays at the
three sign-off corners and two crossings, the divider's start copies to 200 ns at
ff_125C_1v71, the output buffer at ss_n40C_1v71 and typical, and the detector's fine sweeps
at ff_125C_1v71. No mismatch sample, no `det_align.sp` or `ring_inject.sp`, no loop bench
and no `signoff run` was made at the crossings, and the decks were not rerun at
ss_125C_1v71 or ff_n40C_1v89.

These runs used the ring as it stood before its hold devices were widened and its six low
DAC bits were given dump switches (doc/notes/ring-hold-ss.md, doc/notes/ring-dac-dump.md);
the ring's crossings were not run again after that change.

## 7. Skewed-process corners (run P1)

sf_n40C_1v89 and fs_125C_1v71 were added after the PG was found bistable at sf (R31) and
ref_det was rebuilt on a copy of the whole PG (R39). `make crossings` now runs them with the
other four, but it was not run as a whole for this change (it was later, run X2 in section 8). The decks in the table below were
run one by one (`benches/blocks/run.sh` form, one ngspice a deck, schematic), after the PG's
q buffer and the new reference buffer; the model bench was run at sf_n40C_1v89 alone. The
det_align figures are against each corner's own `ring_inject.sp` zero and `bbpd_sign.sp`
flip, the inputs that the model bench passes to `det_align.sp`.

| deck | corner | figures | CPU (s) | verdict |
|---|---|---|---|---|
| pg_width.sp | sf_n40C_1v89 | widths 388.3, 431.5, 477.7, 519.9 ps, skew 2.66 ps, sel ok | 281 | works |
| pg_width.sp | fs_125C_1v71 | widths 315.9, 344.6, 374.0, 403.0 ps, skew 10.11 ps (rise), sel ok | 254 | misses the 4 ps skew (not a row) |
| pg_idle.sp | sf_n40C_1v89 | pg_idle_ok 1, injn at most 1.5 uV, injp 1.89 V | 16 | works |
| pg_idle.sp | fs_125C_1v71 | pg_idle_ok 1, injn at most 0.14 mV, injp 1.71 V | 8 | works |
| model bench (`benches/model.py`) | sf_n40C_1v89 | det_align_ps 22.52 (trims -22.52, -21.36, -18.87, -18.15), pg_idle_ok 1, beta 0.477, rj_integer 14.8 ps, lock 105.1 us, every model figure printed | 2362 | works, 2.5 ps of margin |
| ring_inject.sp, bbpd_sign.sp, det_align.sp | fs_125C_1v71 | prc_zero 518.5 ps, flip 8.5 ps, det_align_ps 28.35 (trims 28.35, 28.23, 28.04, 27.96) | 589, 19, 110 | misses det_align (listed in signoff/pending) |

The same decks were run with the final PG and reference buffer at the sign-off corners, and
`det_align.sp` once more with the fault patch `tests/faults/refbuf_lead_unit.patch` applied.

| deck | corner | figures | CPU (s) | verdict |
|---|---|---|---|---|
| pg_width.sp | tt_025C_1v80 | widths 347.7, 383.6, 422.1, 457.5 ps, skew 3.14 ps, sel ok | 206 | works |
| pg_width.sp | ss_125C_1v71 | widths 382.6, 420.4, 460.1, 497.7 ps, skew 4.84 ps (fall), sel ok | 220 | misses the 4 ps skew (not a row) |
| pg_width.sp | ff_n40C_1v89 | widths 300.1, 332.4, 366.9, 398.8 ps, skew 2.29 ps, sel ok | 212 | works, trim 00 0.1 ps above 0.18 T |
| pg_idle.sp | tt, ss, ff | pg_idle_ok 1 at each, injn at most 11 uV | 9, 8, 10 | works |
| det_align.sp | tt, ss, ff | det_align_ps 6.95, 20.44, 17.24 | 104, 97, 112 | works |
| det_align.sp, fault applied | tt, ss, ff | det_align_ps 103.7, 82.8, 102.2 | 76, 84, 87 | the fault is seen at each |

After the R41 ring was merged, the detector's lead was set again (run D1, the copy's input
inverter at 8x, `doc/notes/refbuf-det-lead-r41.md`). The table gives det_align.sp at the
skewed corners with the R41 ring, against each corner's own `ring_inject.sp` zero and
`bbpd_sign.sp` flip from the same run. These figures replace the det_align figures of run P1
above.

| deck | corner | figures | CPU (s) | verdict |
|---|---|---|---|---|
| ring_inject.sp, bbpd_sign.sp, det_align.sp | sf_n40C_1v89 | prc_zero 523.045 ps, flip 2.5 ps, det_align_ps 16.72 (trims -16.72, -15.85, -13.53, -13.22) | 634, 18, 128 | works |
| ring_inject.sp, bbpd_sign.sp, det_align.sp | fs_125C_1v71 | prc_zero 525.211 ps, flip 8.5 ps, det_align_ps 31.07 (trims 31.07, 30.51, 29.98, 29.55) | 567, 14, 120 | misses det_align (listed in signoff/pending) |

The old PG (q straight into the single-to-differential stage) was run in `pg_idle.sp` at
sf_n40C_1v89 for comparison: pg_idle_ok = 0, injn held at 1.89 V and injp at 0 V to the end
of the run and at the operating point (15 s of CPU, doc/notes/pg-idle-bistable.md).

## 8. Whole run at the six crossings (run X2)

`make crossings` was run whole at commit 92116ce (the code of CI run C10): 10 decks at the
six crossings, 60 runs, two at a time, 2121 s of wall time. Every run completed (ngspice exit
0, the control section ran through). The table gives the figures that miss a limit or moved
against the earlier runs. Every other figure of section 2 was met at every crossing: fmin
226.1 to 328.0 MHz, fmax 757.7 to 919.0 MHz, edge_err 0.40 to 1.10 ps, lsb 0.097 to 0.138 MHz
with the 600 MHz code at 382 to 717, pg_sel_ok, pg_idle_ok and ppi_ok 1, refbuf_tap_skew 0.17
to 0.21 ps, div8 at 8.000 but the start copy at ff_125C_1v71, outbuf duty 48.0 to 53.4 % but
the rail-to-rail case at ss_n40C_1v71, and bias_settle 2.00 to 3.55 us.

| deck | crossing | figures | verdict |
|---|---|---|---|
| ring_start.sp | ss_n40C_1v71 | latch_start 245.3 MHz, no ramp_start | misses (crossing_ring_ramp, as before) |
| ring_start.sp | ff_025C_1v80_rchigh | no latch_start, ramp_start 258.9 MHz | deck's window: see below |
| pg_width.sp | ss_n40C_1v71 | widths 439.6 to 569.0 ps, skew 5.84 ps | trim 11 over 0.32 T (crossing_pg_width) |
| pg_width.sp | ff_125C_1v71 | widths 308.8 to 406.8 ps, skew 9.49 ps | widths met (299.5 ps at trim 00 before the q buffer), skew over 4 ps (pg_skew) |
| pg_width.sp | ff_025C_1v80_rchigh, fs_125C_1v71 | skew 4.11 and 10.11 ps | skew over 4 ps (pg_skew) |
| bbpd_sign.sp | ff_125C_1v71 | bbpd_monotonic 0 | misses (crossing_bbpd_sign, as before) |
| div8_count.sp | ff_125C_1v71 | div8_ratio_start2 7.056 | deck's window (crossing_div8_deck, as before) |
| outbuf_duty.sp | ss_n40C_1v71 | duty_pct_r2r 60.84 % | misses (crossing_outbuf_duty, as before) |

The latched start at ff_025C_1v80_rchigh printed no figure because the ring, near 244 MHz
there, had not risen a fourth time after 20 ns when the 36 ns run ended. The same deck with a
48 ns run read a first rise at 6.7 ns and latch_start_mhz 243.6, so the ring starts. The
deck's latched run now lasts 48 ns.

## 9. Three misses taken up again

Three of the misses of section 8 were run again by deck, one crossing at a time, with
`bash benches/crossings.sh --one DECK CORNER` (schematic).

| deck | crossing | figures | verdict |
|---|---|---|---|
| div8_count.sp | ff_125C_1v71 | every ratio 8.000 within 0.00001, starts 8, 8, 8 | met: the start copies are read from the fourth to sixth rise (doc/notes/crossing-div8.md) |
| bbpd_sign.sp with a 2 ps maximum step | ff_125C_1v71 | bbpd_monotonic 1, flips 6.5 and 6.5 ps (3.5 ps and 0 with the deck's 20 ps) | the miss is the deck's time step; the deck is not changed (doc/notes/crossing-bbpd.md) |
| outbuf_duty.sp, four sizings | ss_n40C_1v71 | rail to rail 55.6 to 66.8 %, the base 61.8 % | not met: no sizing of the input stage holds every case (doc/notes/crossing-outbuf.md) |
