# ring: the DAC's upper bits switched their legs off and kicked the bias at a carry

**Failure.** The feed-forward moves the DAC by 19 to 34 codes each profile period, across a
64-code carry every few periods. The bits d6 to d9 switched their legs off where d0 to d5
steer them into a dump, so a step across a carry left -0.50 mV on vbn (ring_kick.sp, review
R38). With the 300 kHz filter this fades in 0.6 to 0.9 us. Through the slower vbn filter that
is planned next it would last longer than the 16 us half-period of the spread profile, where
tracking cannot follow it.

**Cause.** As in doc/notes/ring-dac-dump.md: an off leg leaves its mirror device in triode
with its drain pulled down, and when the switch closes the channel charge and the drain's
step through Cgd go onto vbn and vbp. Across a carry d6 (8 U) or more change state against
the low bits, so the kick is set by the switched units, not by the one-code net change.

**Fix.** d6 to d9 steer their legs like d0 to d5: a dump switch from each NMOS leg to vdd,
driven by the bit's inverse, and one from each PMOS twin to vss, driven by the bit. Every
leg then stays in saturation and a code step moves only the net current. The d9 and d8 bit
inverters have 4 and 2 fingers, since they now drive the switches and dumps of 64 and 32
units. The injection reference's new DAC copies (doc/notes/ring-inject-dac.md) are steered
the same way.

The dumped current costs supply power: at code 474 d9 is off, and its 64 units now flow in
both legs. The table gives the supply power at the 600 MHz code at tt_025C_1v80 from
benches/ring.sp (ring_mw and bias_mw, the 3 periods from 20 ns of the final run, fast high,
schematic). The ring's figure includes its bench load, and the figure after includes the
injection reference's changes (doc/notes/ring-inject-dac.md), which draw little at this code.

| ring                         | code600 | ring, mW | bias, mW | total, mW |
|------------------------------|---------|----------|----------|-----------|
| before (d6 to d9 switched)   | 474     | 1.360    | 0.206    | 1.566     |
| after (every bit steered)    | 474     | 1.798    | 0.206    | 2.003     |

benches/blocks/bias_step.sp reads the step's share of vbn and vbp at 1, 5 and 20 us with
`fast` low, against a run held at the step's end code, and converts it to fine LSBs through
the ring's own sensitivities at the 600 MHz code. The table gives its readings after the two
steps (511 to 512, and m to m-1 at the carry m next to the 600 MHz code), schematic.

| ring, corner          | code600, carry | LSB, MHz | 511 -> 512 at 1, 5, 20 us | carry m -> m-1 at 1, 5, 20 us | max, LSB |
|-----------------------|----------------|----------|---------------------------|-------------------------------|----------|
| before, tt_025C_1v80  | 474, 448       | 0.1178   | +7.27, -0.03, -0.55       | -7.29, -0.04, -0.21           | 7.29     |
| after, tt_025C_1v80   | 474, 448       | 0.1178   | +1.23, +0.05, -0.07       | -0.68, -0.01, -0.02           | 1.23     |
| after, ss_125C_1v71   | 661, 640       | 0.0894   | +0.43, -0.08, -0.07       | -0.76, +0.01, -0.03           | 0.76     |
| after, ff_n40C_1v89   | 413, 384       | 0.1533   | +0.79, -0.03, -0.05       | -0.67, +0.08, +0.02           | 0.79     |

The figures are the sum of the vbn and vbp shares, in LSB. Before the change one code across
a carry moved vbn by -201 uV and vbp by +144 uV at 1 us (about 7 LSB), and after it -20 uV and
+8 uV at tt. The ring's sensitivities at the 600 MHz code were 3.51, 2.07 and 4.84 MHz/mV to
vbn and -1.06, -1.14 and -0.96 MHz/mV to vbp at tt, ss and ff. Every reading is within 2 LSB
(bias_step_ok = 1) with the present 300 kHz filter. The slower vbn filter will stretch the
1 us readings, and this deck is the check for it. The "before" row is the same deck with the
former legs, reference and bit inverters in its replica and the former ring (269 s). CPU
time after: 361, 335 and 345 s at tt, ss and ff, and 390 s at ff inside the model bench.

benches/blocks/ring_kick.sp in the model bench at ff_n40C_1v89 with the new ring read the
-24-code step at 60 ns as 0.858 of 24 K inside a group and 0.859 across the carry, where
run K read 0.83 to 0.85 and 1.76 to 1.80, so a step across a carry now moves the filtered
bias as a step inside a group does (the model bench's fit gave dump_kick 0.154 and
carry_kick -0.158 of K a code).

benches/ring.sp with the new ring read the supply sensitivity at the 600 MHz code as 144.8,
138.4 and 163.1 MHz/V at tt, ss and ff, against 137.4, 136.0 and 152.4 MHz/V before (CI run
C4, and 137.4 at tt from the deck above with the former ring). The row was already far from
its 24 MHz/V (doc/notes/ring-supply-sensitivity.md). The dumps' drains on vdd are the likely
path, and it was not looked into further.

The ring's other rows hold with the change (benches/ring.sp and benches/ring_start.sp,
schematic, with tiavo_ring_load). The table gives them at the three corners.

| figure                               | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|--------------------------------------|--------------|--------------|--------------|
| fmin, band 0 code 0, MHz             | 291.37       | 267.67       | 325.74       |
| fmax, band 7 code 1023, MHz          | 851.75       | 740.38       | 983.10       |
| band600, code600                     | 3, 474       | 4, 661       | 2, 413       |
| edge_err_ps at code600               | 0.53         | 0.47         | 1.03         |
| lsb_mhz                              | 0.1178       | 0.0894       | 0.1534       |
| latch and ramp start, MHz            | 278.5, 286.3 | 258.2, 225.9 | 309.7, 324.0 |
| ring.sp and ring_start.sp CPU, s     | 161, 152     | 142, 150     | 190, 174     |


tests/faults/ring_stage2_half.patch still applies to the changed file with `patch -p1` (its
line 53 is unchanged), and benches/ring.sp on the faulted ring at tt_025C_1v80 read
edge_err_ps 33.42 against 20, so the ring_edges_corners row still catches it.
