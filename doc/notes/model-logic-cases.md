# logic bench: three cases fail on the typical ring

The logic bench (tb/tiavo_logic_tb.sv, Verilator) was run on the parameters fitted at
typical and ss from the block decks (tests/cases/model_tt.txt, model_ss.txt, schematic). The
slow set passes every case; the typical set fails six of seventeen, for three causes. The
cases stay in the bench as listed misses.

**600 MHz sits on a band edge at typical.** Band 3 runs at 602.5 MHz at code 256, so its
64-cycle count (6.25 MHz a count) reads 96 or 97 by the ring's phase against REF. When it
reads 96 the band decision keeps band 3, and 600 MHz calibrates to code 237 to 240, below the
DAC's middle half (256 to 767): five cases (slip_integer, slip_spread, loss_recovery,
refused_writes, ppi_bubbles) lock there but fail that check. The fix belongs to the band
decision (a margin of one count, or a second window when the count is within one of its
threshold) or to the ring's band placement.

**A slipping ring stays locked.** In slip_integer the ring is pushed twice past the hold
range (10.8 MHz) for 200 cycles. The pulse lands more than two edges off the PRC zero on 12 of
16 cycles (a model assertion), but `locked` stays high and LOSS does not count. The lock
detector's PPI check does not see these slips.

**A 50 mV supply step loses lock.** The ring moves 160 MHz/V at typical (benches/ring.sp),
8 MHz for 50 mV, against a hold range of 5.4 MHz (PRC peak 0.87 edge). The ring's supply
sensitivity must come down to a third of the hold range per 50 mV.
