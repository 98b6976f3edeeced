# model bench: four block decks simulated more than the model reads

**Failure.** At tt_025C_1v80 the model bench spent about 470 s of CPU in four block decks:
benches/blocks/det_align.sp, ppi_decode.sp, div8_count.sp and bbpd_sign.sp. That is a third
of its 1400 s a corner, and CI runs the bench at three corners and again under a fault.

**Cause.** Most of that time went to figures the model does not read, or to idle time:

- div8_count.sp runs seven dividers (four frequencies and three start states) in one 120 ns
  transient at a 5 ps step. The model reads the 600 MHz divider only.
- ppi_decode.sp and bbpd_sign.sp repeat every run with rail-to-rail inputs. The model reads
  bbpd_sign.sp's first run only, and in ppi_decode.sp the rail-to-rail run sets none of the
  four figures the model reads at tt, ss or ff. ppi_decode.sp also ran 19 ns past its last
  read.
- det_align.sp runs each trim to 23.5 ns at a 10 ps step for one edge at 22 ns, behind the
  10 ns phases of the 50 MHz reference.

**Fix.** The time steps and the circuits in spice/ are unchanged.

- benches/blocks/div8_600.sp holds the 600 MHz divider alone, with the same input stand-in,
  load, step and measures, and stops at 56 ns. The model bench runs it in place of
  div8_count.sp, which benches/blocks/run.sh and `make crossings` still run in full.
- ppi_decode.sp and bbpd_sign.sp take `.param rail_run = 1`, and 0 leaves the rail-to-rail
  run out. The model bench passes 0 to bbpd_sign.sp only: its ppi_ok, which stops the bench
  when it is not 1, covers the PPI's rail-to-rail run too, so ppi_decode.sp runs whole
  (about 70 s more a corner). ppi_decode.sp stops at 268 ns.
- det_align.sp measures the reference edge at 10 ns, after one edge at 1 ns, with 4 ns high
  and 5 ns low. In a run that followed the 22 ns edge with edges of shorter phases (3, 2.5
  and 2 ns high and low), det_to_centre moved by up to 0.7 ps (ss, trim 11) at 3 ns and by
  1.8 ps at 2.5 ns, so 4 and 5 ns leave a margin.

The first table gives the CPU time of each deck (User time of /usr/bin/time -v around
benches/blocks/run.sh, schematic, one core each). The runs shared the machine with other
jobs, so the times spread by about 20% between batches.

| deck | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| det_align.sp | 113 | 71 | 114 | 73 | 124 | 75 |
| ppi_decode.sp | 154 | 73 | 157 | 72 | 155 | 73 |
| div8_count.sp, then div8_600.sp | 112 | 5 | 107 | 4 | 110 | 4 |
| bbpd_sign.sp | 42 | 22 | 40 | 22 | 39 | 21 |
| total | 421 | 171 | 418 | 171 | 428 | 173 |

The second table gives the figures that the model reads, before and after. det_align.sp ran
with the model bench's prc_zero_ps and bbpd_flip_ps of each corner (526.843 and -2.5 ps at
tt, 499.785 and -4.5 ps at ss, 538.941 and -10.0 ps at ff).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| det_align_ps | 12.696 | 12.716 | 22.302 | 22.212 | 21.784 | 21.804 |
| det_to_centre_w00_ps | -95.220 | -95.160 | -99.690 | -99.505 | -90.490 | -90.470 |
| det_to_centre_w01_ps | -96.615 | -96.600 | -100.920 | -100.830 | -91.995 | -91.990 |
| det_to_centre_w10_ps | -94.980 | -94.960 | -98.590 | -98.530 | -90.930 | -90.915 |
| det_to_centre_w11_ps | -96.855 | -96.845 | -100.530 | -100.505 | -92.605 | -92.605 |
| ppi_lag_min_edges | 1 | 1 | 1 | 1 | 1 | 1 |
| ppi_lag_max_edges | 2 | 2 | 2 | 2 | 1 | 1 |
| ppi_tcq_max_ps | 507.3 | 507.3 | 658.1 | 658.1 | 370.4 | 370.4 |
| ppi_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| div8_tco_ps_600 | 432.315 | 432.336 | 564.830 | 564.841 | 335.779 | 335.760 |
| div8_ratio_600 | 8.00001 | 8 | 8 | 8 | 7.99999 | 8 |
| bbpd_flip_ps | -2.5 | -2.5 | -4.5 | -4.5 | -10.0 | -10.0 |
| bbpd_trclk_early_ps | 197.2 | 197.2 | 283.5 | 283.5 | 137.7 | 137.7 |

With rail_run = 1 both decks print every figure as before, rail-to-rail run included, and
ppi_decode.sp takes 134, 133 and 141 s at tt, ss and ff with its earlier stop.

**Not changed.** With a clk period of four ring periods in place of twelve, ppi_decode.sp's
first run took 28 s at each corner. Every sample and both lags were unchanged and
ppi_tcq_max_ps moved by 0.23 ps at most. The deck keeps the 50 MHz period because its power
and load figures are defined at that clock.

**Also seen.** In det_align.sp the pg_width figures of trims with a unit off depend on the
time since the operating point. From the edge at 22 ns to the one at 10 ns, pg_width_w00_ps
moves by 0.64 ps at tt and 0.93 ps at ss, and pg_width_w11_ps (both units on) by 0.05 ps at
most. This points to the off trim units, which float, so their charge starts from the
operating point and drifts over the first cycles. det_to_centre moves by 0.2 ps at most,
likely because the line copy in tiavo_refbuf carries the same units. The steady state of a
running reference was not simulated.

**The ring's start-up deck in the model bench.** benches/ring_start.sp includes
tiavo_ring_load itself, because signoff's header does not hold it, and the model bench's
header added it as well: ngspice warned of the redefinition and ignored the second copy
(run m8, figures as by hand). The bench now adds the load only when neither the netlist nor
the deck brings it (`run_deck`); the deck alone at tt then read 278.5 and 286.2 MHz with no
warning.
