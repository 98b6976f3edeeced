# loop: first run on the drawn ring (CI run C15)

CI run C15 (commit caceaf2, fresh clone, empty HOME) was the first `make test` with the
extracted ring in every bench and the bias resistor at 2.6 squares. The ring's own
configuration passed (`SIGNOFF PASS`, drawn rows, DRC, LVS, pex, layout fault). The loop
and model benches of signoff/tiavo.toml lost rows that the schematic ring met.

## 1. Figures

The table gives C15's loop and model figures against C14 (schematic ring).

| figure | tt C15 | ss C15 | ff C15 | C14 (tt, ss, ff) |
|---|---|---|---|---|
| band, code at 600 MHz | 4, 281 | 5, 570 | 2, 689 | 3/570, 5/310, 2/480 |
| locked (transistors, model) | 1, 1 | 0, 0 | 1, 1 | 1 at every corner |
| first pulse from the lock point (edge) | +0.070 | +0.817 | +0.013 | +0.181, +0.290, +0.071 |
| spur_dbc | -33.60 | -21.59 | -35.02 | -34.34, -35.52, -31.79 |
| power_mw | 3.377 | 3.422 | 2.827 | 2.645, 3.200, 2.649 |
| step_err_pct | 106.7 | 607.3 | 31.3 | 19.0, 25.5, 57.6 |
| beta at the 600 MHz code | 0.489 | 0.389 | 0.509 | 0.486, 0.461, 0.485 |
| det_align_ps | 6.28 | 25.37 | 20.58 | 4.80, 12.83, 14.72 |
| rj_integer_ps (estimate) | 11.91 | 10.31 | 14.94 | 13.15, 10.03, 15.99 |
| jitter_spread_ps | no figure | 37.92 | 52.57 | 35.58, 37.11, 36.11 |

The model bench at tt stopped with "the model lost lock in its spread window", so no model
row has a tt figure.

## 2. Cause, as far as read

The injection is too weak at ss on the drawn ring: beta fell from 0.461 to 0.389 while tt
and ff held. The drawn ring needs 16 % more leg current and carries 16 fF more on each ph
node, and at ss_125C_1v71 the limits MPJ and MNJ already had the least headroom (their 44
fingers were chosen for it). With the weaker injection the lock point moved, so the first
pulse met the ring 0.82 edge from it where the bench aims at a quarter edge (LOCK_Z and
LOCK_BETA were fitted on the schematic ring), and neither the transistors nor the model
held lock. det_align at ss (25.37 ps) moved with the PRC zero of the weaker injection.

At ff the spread-mode jitter (52.57 ps) and at tt the model's spread window are the model's
fits from the extracted ring's decks. They were not separated before the end of the run.

## 3. What was done next

- The model's spread window at tt and the spread jitter at ff came from the f map of
  benches/blocks/ring_model.sp, which read each band's code 256 inside the band step's kick
  (doc/notes/ring-model-band-kick.md). With the map mended the model bench holds lock at
  every corner (run m10: jitter_spread 37.6, 42.35 and 36.65 ps).
- The transistor run at ss started 64 LSB off because the tune's pair extrapolated along a
  falling gain; a fourth fine run now takes the third's place where it misses by over 24 LSB
  (runs q1 to q3, doc/notes/loop-tune-fourth-run.md). The integer window then holds at ss,
  the step window does not: lock_corners and ref_spur at ss stay pending with q3's figures.
- Beta at ss: three attempts on copies of the extraction (run j1,
  doc/notes/ring-inject-drawn-ss.md); none kept, pending as ring_beta_ss.
- det_align at ss reads 30.82 ps on the extracted ring (run m10), pending.
- LOCK_Z and LOCK_BETA were not refitted on the extracted ring: at ss the first pulse met
  the ring 0.29 edge from its lock point in q3 (init_offset_edges), near the quarter edge
  aimed at, once the ring started near 600 MHz.
