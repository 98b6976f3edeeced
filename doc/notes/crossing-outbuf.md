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

**Attempts (not adopted).** Each was a change to the input stage's tails or P pair, run
with `bash benches/crossings.sh --one benches/blocks/outbuf_duty.sp CORNER` at the five
corners below (schematic, duty in %, 0.3 to 1.5 V inputs at 600 MHz unless named). The
base row is the present buffer on the same day.

| change                    | tt   | ss_n40C_1v71 | ss_n40C_1v71 r2r | ss_n40C_1v71 780 MHz | ff_125C_1v71 r2r |
|---------------------------|------|--------------|------------------|----------------------|------------------|
| base (MP3 w 4, MN3 w 2)   | 50.2 | 48.7         | 61.8             | 49.5                 | 50.2             |
| P tail MP3 w 6            | 49.8 | 54.8         | 64.3             | 61.3                 | 49.8             |
| P tail MP3 w 8            | 49.6 | 59.8         | 66.8             | 90.2                 | 49.5             |
| N tail MN3 w 3            | 50.1 | 44.0         | 55.6             | 41.8                 | 50.3             |
| P pair MP1, MP2 w 1.6     | 50.4 | 51.1         | 63.6             | 52.8                 | 50.5             |

A wider P tail makes the rail-to-rail case worse, not better, so the cause in the paragraph
above is not the whole story. The N tail brings the rail-to-rail case near 55 % but takes the
ring's own swing to 44 % and the 780 MHz case to 41.8 %. At ss_n40C_1v71 the stage's
balance moves the duty by 10 to 40 points for a 50 % change of one device, so both tails
run close to cut-off there and no sizing of these devices holds every input case within
45 to 55 %. All five changes stay within 49.1 to 51.1 % at the sign-off corners.

**What is left.** The stage needs more headroom at ss and -40 °C, for example low-Vt input
pairs and tails (whose 0.35 µm minimum length changes every size here) or a supply of its own.
Best figure as built: 61.8 % rail to rail at ss_n40C_1v71, every 0.3 to 1.5 V case within
47.9 to 49.5 %.
