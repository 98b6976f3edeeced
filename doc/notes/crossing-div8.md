# div8: start figure 7.06 at ff_125C_1v71, counted over start-up pulses (crossing, mended)

**Failure.** In `make crossings`, benches/blocks/div8_count.sp printed div8_ratio_start2 =
7.056 at ff_125C_1v71 (ff transistors, typical passives, 125 °C, 1.71 V). The copy started
with every internal node at vdd. Every other ratio at this crossing, and every ratio at the
other crossings and at typical, is 8 within 0.01.

**What the divider does.** A copy of the deck run to 200 ns with the start copy's nodes
written out shows out dipping to 0.23 V at 0.2 ns and again before 1.4 ns, as the forced
state (n2 and q high together in each stage) is resolved. Its rising crossings of vdd/2 are
at 0.37, 1.39, 11.58, 24.91 and 38.25 ns, and from the third one on every period is 8.00
input cycles. The deck takes the second and fourth rises, so one of the two periods it
averages holds the start.

**Cause.** The deck's window, not the divider. The stages become valid toggle flip-flops
within the first clock cycles, as tiavo_div8.sp states, and the start only adds short
output pulses, which at ff and 125 °C are fast enough to cross vdd/2.

**Fix.** The deck reads the start copies from the output's fourth to sixth rise, after the
forced state is resolved. `bash benches/crossings.sh --one benches/blocks/div8_count.sp
CORNER` then printed div8_ratio_start1, 2 and 3 = 8 at ff_125C_1v71 and at tt_025C_1v80
(schematic), with every other ratio at 8 within 0.00001.
