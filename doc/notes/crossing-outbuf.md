# outbuf: duty 60.8 % with rail-to-rail inputs at ss_n40C_1v71 (crossing)

**Failure.** In `make crossings`, benches/blocks/outbuf_duty.sp printed duty_pct_r2r =
60.84 at ss_n40C_1v71 (ss transistors, typical passives, -40 °C, 1.71 V), 5.8 points over
55 %. The four cases with 0.3 to 1.5 V inputs stay between 48.0 and 49.5 %. Every case is
within 50.4 to 52.6 % at the other crossings and 50.3 to 50.7 % at typical.

**What the buffer does.** A copy of the deck with the internal nodes written out gives, for
the rail-to-rail copy, 525 ps from the input crossing to the rise of out and 706 ps to its
fall, against 330 and 336 ps at typical. na falls 198 ps after inp rises over inn but rises
360 ps after the opposite crossing, so out rises early and falls late. With 0.3 to 1.5 V
inputs both delays are near 730 ps and balanced (737 and 718 ps). The whole path is close
to half a 600 MHz period at this crossing.

**Cause (likely).** The self-biased complementary input stage has little headroom at ss,
-40 °C and 1.71 V. Its bias node nb moves only between 0.63 and 1.00 V, so both tails run
with small overdrive. With a rail-to-rail input one pair is fully off at each rail, and na
rises only through the P pair MP1 and the P tail MP3, which are the weaker side here.

**Fix (not made).** More overdrive for the P side of the input stage at ss and cold (a
wider P tail, or low-Vt input devices), sized so that na's rise matches its fall at
ss_n40C_1v71 without moving the duty at ff_125C_1v71 (52.0 to 52.6 % now), and the deck
run again at both.
