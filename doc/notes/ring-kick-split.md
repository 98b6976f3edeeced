# kick deck: the two code steps in one pair of runs were CI's longest deck

## 1. Change

benches/blocks/ring_kick.sp ran its two -24-code steps one after the other in one pair of
1.18 us transients: a run held at m+32, and a run stepped m+32 -> m+8 at 0.3 us and
m+8 -> m-16 at 0.74 us. It was the longest deck on CI's critical path (1128 s of CPU at tt
in the model bench of CI run C9), and in the loop bench's comparison it runs after
ring_inject.sp.

The deck now takes `.param kick_step`. With 0 it runs the group step alone (held at m+32,
stepped to m+8 at 0.3 us), with 1 the carry step alone (held at m+8, stepped to m-16 at
0.3 us), each to 0.74 us, and with -1 both steps as before. Every form finds its code and
reads K in the same way and prints the same figures, apart from the step it leaves out.

The model bench runs the two forms as its first two decks, in the folders ring_kick_group
and ring_kick_carry, and DECK_WORKERS is 4, so that the other first decks keep the two
workers they had beside the single kick deck. `kick_figures(fig, deck, carry)` takes the
group step from the first deck and the carry step from the second.
`run_kick(run_dir, hdr, net, params=None)` runs the pair side by side for the loop bench and
returns the kick figures and the CPU seconds of both decks.

## 2. Runs

Both runs went through `model.run_deck` with the corner header of benches/corner_header.py
and the eight blocks of spice/ with the ring's bench load, as the model bench's hand run
writes them, because benches/blocks/run.sh cannot pass a parameter. Four ngspice processes
ran at a time, one thread each, on the 8-core machine, which other jobs shared (load average
about 6 with these four). The runs are schematic, and the table lists them.

| run | what |
|-----|------|
| k1  | the deck as committed in dfe16f2 (both steps in one pair of runs) at tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89 |
| k2  | the two decks through `run_kick` at the same corners |

The changed deck with kick_step = -1 at tt_025C_1v80 printed every one of the 55 figures of
k1 exactly (387 s of CPU).

## 3. Figures

The group step's runs of k2 are the first 0.74 us of k1's runs, so every group_down_*
figure, band600, code600, carry_code, lsb_mhz and the K figures were the same in k1 and k2
at each corner, to the last printed digit. dump_kick is therefore unchanged.

The model's three figures are given in the first table.

| figure      | tt k1   | tt k2   | ss k1   | ss k2   | ff k1   | ff k2   |
|-------------|---------|---------|---------|---------|---------|---------|
| dump_kick   | 0.1599  | 0.1599  | 0.1739  | 0.1739  | 0.1539  | 0.1539  |
| carry_kick  | -0.1646 | -0.1639 | -0.1756 | -0.1758 | -0.1583 | -0.1564 |
| kick_tau_ns | 749     | 956     | 879     | 1155    | 654     | 864     |

kick_tau_ns is the mean of the two steps' time constants. The time constants of kick_tail
are given in the second table, in ns.

| step            | tt   | ss   | ff  |
|-----------------|------|------|-----|
| group, k1 and k2 | 984 | 1127 | 838 |
| carry, k1       | 514  | 630  | 469 |
| carry, k2       | 928  | 1183 | 889 |

The carry step's printed figures are given in the third table (start and end codes 456 -> 432,
648 -> 624 and 392 -> 368 in both runs).

| figure                       | tt k1     | tt k2     | ss k1     | ss k2     | ff k1     | ff k2     |
|------------------------------|-----------|-----------|-----------|-----------|-----------|-----------|
| carry_down_df_30ns_mhz       | -2.45197  | -2.40127  | -2.05532  | -1.82819  | -3.28146  | -3.37989  |
| carry_down_df_85ns_mhz       | -2.45584  | -2.42659  | -1.78160  | -1.76053  | -3.29631  | -3.26621  |
| carry_down_df_135ns_mhz      | -2.49405  | -2.45078  | -1.80901  | -1.77641  | -3.35683  | -3.30095  |
| carry_down_df_185ns_mhz      | -2.52406  | -2.47149  | -1.83409  | -1.78996  | -3.39638  | -3.32753  |
| carry_down_df_235ns_mhz      | -2.55177  | -2.48870  | -1.85456  | -1.80471  | -3.44162  | -3.35301  |
| carry_down_df_285ns_mhz      | -2.59242  | -2.51177  | -1.87730  | -1.81712  | -3.47421  | -3.38431  |
| carry_down_df_335ns_mhz      | -2.61557  | -2.53371  | -1.88841  | -1.82722  | -3.52099  | -3.40284  |
| carry_down_df_60ns_mhz       | -2.44923  | -2.42141  | -1.77399  | -1.75759  | -3.28605  | -3.25508  |
| carry_down_df_end_mhz        | -2.66636  | -2.55969  | -1.88606  | -1.83791  | -3.54985  | -3.43091  |
| carry_down_gain_60ns         | 0.852654  | 0.842967  | 0.839275  | 0.831515  | 0.858752  | 0.850657  |
| carry_down_gain_end          | 0.928241  | 0.891107  | 0.892294  | 0.869514  | 0.927691  | 0.896610  |
| carry_down_lag_edges         | -0.423558 | -0.274430 | -0.022865 | -0.111091 | -0.468191 | -0.248646 |
| carry_down_vbn_85ns_uv       | 81.0      | 87.2      | 85.3      | 93.0      | 73.6      | 80.9      |
| carry_down_vbp_85ns_uv       | -54.3     | -59.5     | -60.2     | -67.0     | -39.1     | -44.2     |
| carry_down_vbn_end_uv        | 39.6      | 59.4      | 43.2      | 67.8      | 30.5      | 52.5      |
| carry_down_vbp_end_uv        | -19.4     | -35.4     | -22.1     | -43.5     | -8.1      | -22.5     |
| carry_down_tail_mhz          | 0.97308   | 6.31454   | 0.226659  | 0.199117  | 0.659084  | 0.432136  |
| carry_down_tail_ns           | 1378.77   | 15064.4   | 346.331   | 578.853   | 599.726   | 632.456   |
| carry_down_fit_final_mhz     | -3.41153  | -8.73089  | -1.99120  | -1.95045  | -3.92966  | -3.68148  |
| carry_down_fit_rms_mhz       | 0.003139  | 0.001481  | 0.001573  | 0.000539  | 0.004213  | 0.002086  |
| carry_down_tail_lsb_per_code | 0.338759  | 2.198280  | 0.107232  | 0.094202  | 0.172240  | 0.112931  |

## 4. Why the carry figures moved

In k1 the carry step came 0.44 us after the group step, whose share had not yet decayed. The
carry readings are taken against the stepped run's frequency over the 32 periods before the
step, less the held run, which never steps. What was left of the group step's tail therefore
went on falling inside every carry window, and it grew with the time after the step.

The group step's fit of kick_tail, carried on from the carry step's base (about 411 ns after
the group step) to the centre of each carry window, accounts for the move. The fourth table
gives k1 - k2 of five of the carry windows and, in parentheses, that extrapolated tail, in MHz.

| window | tt              | ss              | ff              |
|--------|-----------------|-----------------|-----------------|
| 30 ns  | -0.051 (-0.018) | -0.227 (-0.013) | +0.098 (-0.024) |
| 85 ns  | -0.029 (-0.033) | -0.021 (-0.024) | -0.030 (-0.045) |
| 185 ns | -0.053 (-0.059) | -0.044 (-0.044) | -0.069 (-0.080) |
| 335 ns | -0.082 (-0.094) | -0.061 (-0.070) | -0.118 (-0.125) |
| end    | -0.107 (-0.112) | -0.048 (-0.084) | -0.119 (-0.149) |

In every window from 85 to 335 ns the tail gives the move within 0.021 MHz at each corner,
and within 0.036 MHz in the end window. The added fall made the carry share in k1 appear to
decay faster, so its time constant read about half of the group step's. In k2 the two steps decay
within 7% of each other (928 against 984 ns at tt), as the model expects of two steps
through the same bias filter, and kick_tau_ns rises by 28 to 32%. The share at the step
itself barely moves, so carry_kick changes by 0.002 at most. The bias lines show the same
tail: the group step's vbn share still falls in its own end window, and carry_down_vbn_end_uv
reads 20 to 25 uV higher in k2.

The first window (df_30ns) and lag_edges moved by more than the tail. Both hold the ring's
own response in the first few ns after the step, counted from the first ph0 crossing after
it, and the carry step now falls at 0.3 us in place of 0.74 us, at another point of the
ring's period. That is the likely cause, but it was not separated by a run of its own. The
largest move, 0.23 MHz over the 60 ns window at ss, is about 0.11 edge, and neither figure
enters the model (kick_tail reads the windows from 80 ns). The free fit's
carry_down_tail_ns and fit_final at tt moved far because a tail of about 1 us is poorly
resolved by a free fit in 0.44 us, as for the group step at ss in both runs.

## 5. CPU time

The CPU seconds of each deck are given in the fifth table. The pair's wall time is that of
its longer deck.

| deck                      | tt  | ss  | ff  |
|---------------------------|-----|-----|-----|
| k1, both steps            | 401 | 388 | 403 |
| k2, group step            | 272 | 241 | 270 |
| k2, carry step            | 273 | 245 | 283 |
| k2, both decks            | 545 | 486 | 552 |
| k2, wall time of the pair | 273 | 245 | 283 |

The pair costs 98 to 149 s more CPU a corner and ends in 0.63 to 0.70 of the time of the
single deck. In the loop bench's comparison the kick step after ring_inject.sp is then the
longer of the two decks. No whole model bench or loop bench run was made with the pair, so
the model figures that follow from the longer kick_tau_ns were not recorded, and the model
parameter sets in tests/cases were written with the single deck.
