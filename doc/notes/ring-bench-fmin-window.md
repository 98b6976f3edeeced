# ring bench: fmin had no figure for a ring below 200 MHz

**Failure.** benches/ring.sp read fmin from the first and fourth rising crossings of ph0
after 20 ns in a 36 ns run, so a ring slower than about 190 MHz printed no fmin and the
ring_fmin rows had no figure. At fs, 125 C, 1.71 V the ring runs near 206 MHz at band 0,
code 0 (review R35), close to that edge.

**Cause.** Three whole periods had to fit in the 16 ns after the bias had taken up the
ring's start kick.

**Fix.** The fmin run lasts 42 ns and takes f over the whole periods between the first and
the last rising crossing after 20 ns (their number from the first period). A 22 ns window
always holds two crossings down to about 91 MHz, and a ring near 300 MHz is read over six
periods instead of three. The other runs of the deck are unchanged, so the deck is 6 ns
longer. The deck parameter cslow, 0 in use, loads every ph node with a capacitor for trying
the window on a slow ring, because fs_125C_1v71 was not yet in benches/corner_header.py.

The table gives fmin from the deck's window and, for comparison, f over the whole periods
from 40 to 150 ns of the same ring in a longer run (a copy of the deck with that run added,
tt_025C_1v80, band 0, code 0, schematic). The fmin run with cslow = 0 is the deck itself.

| cslow  | fmin_mhz, 20 to 42 ns | 40 to 150 ns    |
|--------|-----------------------|-----------------|
| 0      | 291.37                | (not run)       |
| 180 fF | 101.06                | 100.77 (11 periods) |
| 250 fF | 80.56                 | 80.35 (7 periods)   |

The readings agree within 0.3%, the rest of the bias's settling after the ring's start. The
deck at the three corners read fmin 291.37, 267.67 and 325.74 MHz at tt, ss and ff, against
291.6, 267.2 and 326.4 MHz over the former 3 periods (CI run C4).
