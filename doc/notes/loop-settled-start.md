# loop bench: the first pulse met a ring still recovering from its start

**Failure.** The loop bench released the ring 4.75 REF cycles before the first pulse and let
`fast` fall 1.75 cycles after the release. Its start check then moved the code by 22 codes
at tt, 56 at ss (to code 806, outside 256 to 767) and 93 at fs 125 °C 1.71 V, where the
bench refused to run. The first pulses met a ring that was still shedding its start kick,
and the filter held what was left of it when `fast` fell (R32).

**What the runs showed.** All runs are of the schematic core (benches/loop.py and copies of
its tune deck), on a machine loaded by other benches, so their CPU times run about twice
the quiet figures.

| run | what | tt_025C_1v80 | ss_125C_1v71 |
|-----|------|--------------|--------------|
| s1 | tune deck, REF running, ring released at edge 6.1, fast high to edge 14: f per REF cycle | 598.55, 597.55, 597.10, 596.87, 596.75, 596.68 MHz from cycle 7, 596.23 after the fall | 596.28, 595.30, 594.69, 594.32, 594.14, 594.14 MHz, 593.86 after the fall |
| s1 | the same ring read 10 to 24 ns after its start (the old tune's fine pass) | 27 codes fast | 68 codes fast |
| r1 | loop, fine codes read 110 ns after the start (no REF), release at edge 6, fast falls at 12 | 600.72 MHz at the first pulse (+6.0 LSB), spur -33.54 dBc | 602.34 MHz (+27 LSB), spur -29.07 dBc |
| r2 | as r1, a third fine run at the pair's code, fast falls at 16 | 601.11 MHz (+9.6 LSB), spur -31.76 dBc | 600.92 MHz (+10.9 LSB), spur -32.66 dBc |

The ring's start kicks the bias through the legs' gate-drain capacitance, and with the
bypass the kick halves in about one REF cycle at tt (about 0.6 a cycle at ss): a read 10 to
24 ns after the start is a few MHz fast. In the loop the bench's ring also steps from the
logic's reset code (band 2, code 512) to the preset code at edge 5.5, so its kick is larger
than the tune's (615 MHz at cycle 8 at ss against 601 settled, run r2) and at ss it takes
about twelve cycles to come within 2 LSB. REF itself moves the ring: with REF running (its
PGs idle, the detector clocked) the settled ring ran about 1 MHz faster than in the tune's
runs without REF (s1 against r2 at tt), which the old start check had taken into its shift.

A side finding for R33: settled, the ring with its bias and `tiavo_ring_load` (the ring
bench's load) ran 7.9 and 8.0 MHz faster than the same ring in the whole core at band 3 codes
286 and 382 at tt (573.95 and 585.51 MHz against 566.04 and 577.49 MHz, copies of the
tune's deck, fast high). So the ring bench and the loop's tune do not differ only through the
start's kick; the rest is not separated yet. The PGs of the core idle at the right levels in
the tune deck at tt (injn under 1 mV, injp within 2 mV of the supply), so R31 is not the
cause there.

**Fix.** The loop bench runs the ring settled, as calibration leaves it:
- the tune reads each fine code in a run of its own 110 ns after the ring's start, with
  `fast` high, and a third run at the code that the pair gives reads the ring with REF
  running, settled, and again 20 to 40 ns after `fast` falls; the code is taken from that
  reading along K, and the start check and its shift are gone;
- the loop run releases the ring at REF edge 6, once the preset code is on it, and lets
  `fast` fall at edge 18, twelve cycles later; the first pulse is at edge 21;
- the bench prints `start_f_mhz` and `start_off_lsb`, the ring's frequency over the cycle
  before the first pulse and its distance from 600 MHz in fine LSBs, and `fast_step_lsb`,
  the step that the fall of `fast` gives in the third tune run.

**Runs after the fix (run i1).** `benches/loop.py --tag i1` at five corners side by side,
with the merged ring (R38, R41), PG (R31) and the refbuf before its last lead change (run
D1), on a machine running about thirteen simulations at once (CPU times not comparable).
Every figure is schematic; the model of the comparison ran without its phase shift (added
after this run).

| corner        | band, code | start_off_lsb | fast_step_lsb | locked | spur_dbc | power_mw | duty_pct |
|---------------|------------|---------------|---------------|--------|----------|----------|----------|
| tt_025C_1v80  | 3, 570     | -1.85         | -7.02         | 1      | -34.85   | 2.642    | 51.32    |
| ss_125C_1v71  | 4, 815     | -0.85         | -9.02         | 1      | -35.27   | 2.750    | 50.83    |
| ff_n40C_1v89  | 2, 483     | +1.37         | -7.22         | 1      | -33.91   | 2.644    | 51.51    |
| fs_125C_1v71  | 4, 789     | -9.81         | -8.65         | 1      | -33.19   | 3.098    | 51.28    |
| sf_n40C_1v89  | 4, 301     | -3.52         | -3.75         | 1      | -34.04   | 2.810    | 53.48    |

The first pulse met the ring within 2 LSB of 600 MHz at tt, ss and ff, and within 10 LSB
at the skewed corners; the start check and its shift are gone. The fall of `fast` itself
moves the ring by 3.8 to 9 LSB 20 to 40 ns after it with REF running, more than
ring_fast.sp's settled step, and the code is now taken after it. At every corner the
model and the transistors stepped on the same MASH moves one cycle apart (the transistors'
first move one cycle after the step, the model's two), so the bench stopped before
step_err_pct; it now leaves that figure out and prints `same_mash = 0`. The cause is not
separated (the logic's hand-over change of R37 entered both runs here).

## Band choice above the DAC's middle half

**Failure.** In run i1 the tune left the code at 815 in band 4 at ss_125C_1v71 and at 789 in
band 4 at fs_125C_1v71, above the middle half of the DAC (256 to 767) where calibration
leaves it. The coarse pass reads each band 12 ns after its step, when the ring still runs
about 6 % fast (band 5 at code 256 read 631.7 MHz at ss, and about 597 MHz settled), so it
took band 4 as the highest band below 600 MHz.

**Fix.** One band step carries the leg current of 512 codes. When the fine pair puts the code
above 767 the third run moves to the next band up at the code less 512, and below 256 to the
next band down at the code plus 512, so the code is taken in the band that the SAR would
have chosen. The pair's slope K is kept.

**Run n1.** `benches/loop.py` at ss_125C_1v71 and fs_125C_1v71 (run folders `*_b1`), side by side on
a machine otherwise running only the logic bench's short runs (schematic; the model of the comparison with its phase shift).
The third run read 600.40 MHz at ss (band 5, code 299) and 600.14 MHz at fs (band 5, code
270) against the 600 MHz that the pair's code less 512 predicts, so the band step holds to
within 5 LSB.

The table gives the figures beside those of run i1 measured again.

| corner       | band, code (i1) | start_off_lsb | locked | spur_dbc | power_mw | duty_pct | step_err_pct (i1) | loop_cpu_s |
|--------------|-----------------|---------------|--------|----------|----------|----------|-------------------|------------|
| ss_125C_1v71 | 5, 303 (4, 815) | +0.61         | 1      | -35.14   | 3.213    | 50.81    | 28.3 (26.5)       | 2815       |
| fs_125C_1v71 | 5, 277 (4, 789) | -9.81         | 1      | -33.16   | 3.627    | 51.28    | 88.4 (67.9)       | 2802       |

Both corners lock with the same MASH moves on both sides. The analog power rises by 0.46
and 0.53 mW against band 4, because the steered DAC bits of R38 dump the current of the
codes that are off, so a band's current does not fall with its code. The power row holds at
typical only, where the code (570, band 3) does not move. tt, ff and sf_n40C_1v89 (code
301) were already inside 256 to 767 and were not run again.
