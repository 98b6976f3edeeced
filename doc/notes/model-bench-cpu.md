# model bench: the block decks take three times the bench's CPU budget

**Failure.** The model bench must stay within about 15 minutes of CPU a corner. Its block
decks alone took 3293 s at tt_025C_1v80 (model bench run of 20 December,
build/model/tt_025C_1v80) and 2681 s at ss_125C_1v71 (`--params-only` run of the same day,
build/model/ss_125C_1v71), schematic, one core each, before the random-jitter budget and
the model (about 2 s). The table gives each deck's CPU time.

| deck | tt (s) | ss (s) | what the model takes from it |
|---|---|---|---|
| benches/ring.sp | 191 | 215 | edge_err_ps, df_dvdd_mhz_per_v |
| benches/blocks/ring_tune.sp | 476 | 517 | f at five codes in each of eight bands |
| benches/blocks/ring_inject.sp | 1143 | 758 | PRC over +/-4 edges, its zero, beta |
| benches/blocks/ring_step.sp | 450 | 349 | tau and kick of 1-code and 24-code steps |
| benches/blocks/ring_fast.sp | 623 | 440 | fast_step_lsb |
| benches/blocks/bias_settle.sp | 3 | 3 | bias_settle_us |
| benches/blocks/bbpd_sign.sp | 36 | 29 | bbpd_flip_ps, bbpd_trclk_early_ps |
| benches/blocks/det_align.sp | 140 | 108 | det_align_ps and each trim's lead on the pulse centre |
| benches/blocks/ppi_decode.sp | 152 | 152 | ppi_lag_min/max_edges, ppi_tcq_max_ps |
| benches/blocks/div8_count.sp | 79 | 110 | div8_tco_ps_600, div8_ratio_600 |

**Cause.** Five ring decks each search the corner's 600 MHz code again, ring_tune.sp
simulates 40 settings of which 14 repeat (the bands overlap by half a span, so band b at
code 0 is band b-1 at code 512 to within 0.01 MHz at typical), and ring_fast.sp runs 3.3 us
of ring to read the filter's settled step.

**Fix.** Not made here, because the decks belong to the ring's own work: one ring deck that
finds the code once and prints the f table (26 distinct settings), edge_err, df_dvdd, the
code steps and the fast step in one run would remove about 1000 s, and the PRC at 0.5-edge
steps with the refinement runs would take about half of ring_inject.sp. Until then the bench runs over its budget, and
each run prints model_cpu_s.
