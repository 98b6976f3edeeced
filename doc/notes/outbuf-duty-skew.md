# outbuf: duty 1-2.5% high in the first cut

**Seen.** The first cut of `tiavo_outbuf` (first inverter N 0.5 / P 1.0 um) printed, from
`benches/blocks/outbuf_duty.sp`: duty_pct 51.2 (tt), 51.9 (ss_125C_1v71), 50.9 (ff_n40C_1v89);
duty_pct_780 reached 52.5 at ss. Within 45-55%, but with the whole skew on one side.

**Cause.** The self-biased differential stage's output na falls faster than it rises (the
pull-up through MP1 and the P tail is weaker than the pull-down); with a mid-rail first
inverter, out (= NOT na, three inversions) rises early and falls late, and the skew grows with
frequency.

**Fix.** First inverter N widened 0.5 to 0.6 um (P/N 1.7): its threshold sits a little below
mid-rail, so it sees the slow rising na earlier and the fast falling na later. Same deck
afterwards: duty_pct 50.46 (tt), 50.65 (ss), 50.40 (ff); all five input cases 49.8-50.9.
