# ring_model: a band step's kick read as the band's frequency

**Failure.** In CI run C15 (extracted ring) the model bench's f map from
benches/blocks/ring_model.sp did not rise with the band: band 4 code 256 read 392.1 MHz at
tt (band 3 code 768: 626.8), 130.3 MHz at ss and 540.6 MHz at ff. The model's SAR and its
code interpolation took these figures, so at tt its ring had a gain of about 1.2 MHz a code
near its 600 MHz code where the transistors have about 0.13, and the model lost lock in its
spread window ("the model lost lock in its spread window"). The loop bench's coarse tune
read the same kick (band 4 code 256: 469.9 MHz at tt, 410.2 at ss).

**Cause.** A band step switches legs of 64 to 256 units on and off at once, and their
drains and the bias rails take a kick far larger than the step in frequency, which is
nearly nil from band b code 768 to band b+1 code 256 (the same leg units). A deck of the
extracted ring and its bias with fast high, band 3 code 768 to band 4 code 256 at 60 ns
(tt_025C_1v80, 5-period windows every 10 ns, kept out of the tree) read 596.7 MHz before
the step, 433.4 MHz in the first window after it, 625.6 MHz 20 ns after it and 603.4 MHz
once settled (about 40 ns time constant); at ss 531.8, 374.9, 550.6 and 539.0 MHz; at ff
678.7, 511.8, 720.2 and 684.3 MHz. The schematic ring does the same at tt (716.7, 668.6,
739.2, 715.4 MHz), with a smaller dip. The map read each setting from 4 to 12 ns after its
step, inside the dip, and its slow-part correction, fitted on a code step, made the reading
worse.

**Fix.** The map holds each band's code 256 for 90 ns and reads it in three windows of about
18 ns from 30 ns after the step, fitting the settled frequency as the deck already did for
its 100 ns hold (kick_b<band>_tau_ns, kick_b<band>_left_mhz); what is left of the kick at the
last window, decaying at the fitted time constant, is the slow part of the band's next
readings. The map's run grew from 388 to 940 ns. After the change the map rises with the
band at every corner: at tt band 3 code 768 611.5 MHz and band 4 code 256 603.4 MHz (the
deck above: 603.4), band600 3, code600 708; at ff band600 2, code600 624 (the loop's tune
found band 2 code 689); the fitted kick time constant is 31 ns at tt and 22 ns at ff.
At ss band 0 code 768 runs near 365 MHz, under three periods in the 8 ns window, so a
code step's reading now needs one whole period, not two.

At ss the codes within a band still read out of order (band 5: code 256 581.5, code 512
566.5, code 768 670.7 MHz): the step from code 256 to 512 moves d9 and d8 at once (the
carry), whose slow part the 100 ns hold measured (map_slow_frac -0.63 at ss), while the step
to 768 moves d8 alone, and the one correction fitted both. The map now runs each band's
codes as 256, 768, 512, so that every code step within a band moves one bit (d9 on, then d8
off), and the hold is the one-bit step from code 256 to 768. The map then agrees across the
band steps at every corner (band 3 code 768 against band 4 code 256: 603.1 and 603.2 MHz at
tt, 534.6 and 538.3 at ss, 683.3 and 684.2 at ff) and rises with the code in every band;
band600 and code600 read 3/739, 5/490 and 2/637 at tt, ss and ff (extracted ring,
benches/blocks/run.sh). With this map the model bench holds lock in its spread window at
tt, ss and ff (hand runs: jitter_spread 37.6, 42.35 and 36.65 ps; 52.57 ps at ff in C15).

The map's rings run 7 to 11 MHz faster than the loop's tuned core at the same band and
code at all three corners (the core's real loads against tiavo_ring_load), as R33 records.

The loop bench's coarse tune still reads each band 12 ns after its step: see
doc/notes/loop-tune-fourth-run.md for how the tune lands on 600 MHz regardless.
