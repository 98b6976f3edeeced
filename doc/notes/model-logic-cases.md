# logic bench: one case fails on the typical ring

The logic bench (tb/tiavo_logic_tb.sv, Verilator) was run on the parameters fitted at
typical and ss from the block decks (tests/cases/model_tt.txt, model_ss.txt, schematic). The
slow set passes every case. The typical set first failed six of seventeen cases for three
causes, and now fails one (supply_step). The case stays in the bench as a listed miss.

**600 MHz sat on a band edge at typical (fixed).** Band 3 runs at 602.5 MHz at code 256, so
its 64-cycle count reads 96 or 97 by the ring's phase against REF. When it read 96 the band
decision kept band 3, and 600 MHz calibrated to codes 237 to 240. Five cases (slip_integer,
slip_spread, loss_recovery, refused_writes, ppi_bubbles) locked there but failed the code
check. The SAR now keeps a band only when its count is at least one below the target, and
these cases calibrate to band 2, codes 747 to 752 (rtl-sar-band-margin.md).

**A slipping ring stayed locked (fixed).** In slip_integer the ring was pushed twice past
the hold range (10.8 MHz) for 200 cycles, and `locked` stayed high. The lock detector now
also counts PPI misses over each window, and both slip cases lose lock 9 cycles after the
push and lock again (rtl-lock-slip.md).

**A 50 mV supply step loses lock.** The ring moves 160 MHz/V at typical (benches/ring.sp),
8 MHz for 50 mV, against a hold range of 5.4 MHz (PRC peak 0.87 edge). The ring slips and the
lock detector rightly reports it. The ring's supply sensitivity must come down to a third of
the hold range per 50 mV.
