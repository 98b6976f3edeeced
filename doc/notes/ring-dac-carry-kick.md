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

The dumped current costs supply power. The table gives the supply power at the 600 MHz code
at tt_025C_1v80 from benches/ring.sp (ring_mw and bias_mw, the 3 periods from 20 ns of the
final run, fast high, schematic). The ring's figure includes its bench load.

| ring                         | code600 | ring, mW | bias, mW | total, mW |
|------------------------------|---------|----------|----------|-----------|
| before (d6 to d9 switched)   | 474     | 1.360    | 0.206    | 1.566     |
| after (every bit steered)    | RING_AFTER_ROW |

benches/blocks/bias_step.sp reads the step's share of vbn and vbp at 1, 5 and 20 us with
`fast` low, against a run held at the step's end code, and converts it to fine LSBs through
the ring's own sensitivities at the 600 MHz code. The table gives the largest reading of the
two steps (511 to 512, and m to m-1 at the carry m next to the 600 MHz code), schematic.

BIAS_STEP_TABLE
