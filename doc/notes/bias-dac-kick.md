# bias: a DAC step kicks the slow filter for tens of microseconds

This was met with the low-corner filter of attempt 2 in doc/notes/rj-bias-noise.md, which
was not kept; the bias in use has the 300 kHz filter.

**Failure.** With the filter corners near 4 and 6 kHz (doc/notes/rj-bias-noise.md), switching
on d9 (64 units, 512 fine LSBs) with `fast` low moves the filtered bias for tens of
microseconds. The table gives vbn and vbp after the switch, from a deck of tiavo_bias with a
replica of the ring's legs whose rails are held by sources (build/rjfix/kick.sp, typical,
schematic). The former filter (about 300 kHz) is given for comparison.

| filter       | vbn peak | vbp peak | vbn, vbp at 1 us | at 5 us        | at 40 us       |
|--------------|----------|----------|------------------|----------------|----------------|
| former       | +3.6 mV  | -4.2 mV  | +0.89, -0.88 mV  | +0.01, 0.00 mV | 0, 0           |
| 4 and 6 kHz  | +0.62 mV | -2.0 mV  | +0.61, -1.96 mV  | +0.55, -1.68 mV | +0.24, -0.40 mV |

Through the ring's gains, the new filter leaves about 3.8 MHz (28 LSB) 5 us after the step
and 1.3 MHz (10 LSB) after 40 us. The sequencer then kept `fast` high only in S_BIAS, so the SAR
in S_CAL would have read each trial with the earlier trials' kicks still on the bias.

**Cause.** The mirror device of an off leg sits in triode with its drain pulled to vss. Once
the leg's switch closes, it saturates, its channel charge falls and its drain rises by a few
hundred mV through Cgd. Both push vbn up and vbp down, and the charge (about 8 fC on vbn and
21 fC on vbp for d9) leaves only through the 2.7 Mohm filter resistors. The kick is
proportional to the number of units switched, about 6% of the step at its peak.

**Fix.** `fast` stays high through S_CAL as well as S_BIAS, so the core's low impedance
takes the SAR's kicks, and `fast` falls once, on entry to S_ACQ, with the ring at its final
code (`rtl/tiavo_seq.sv`, doc/notes/rtl-dac-handover.md). A tracking step of 1 LSB then kicks the ring by about 0.06 LSB.
The spread profile (a 31.25 kHz triangle of about 22 LSB) is above the filter corner, so the
kicks add a few percent to the DAC's gain as the profile sees it. The loop bench has not yet
been run with this bias.
