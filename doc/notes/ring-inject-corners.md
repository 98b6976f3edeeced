# ring: realignment beta spreads 0.30 to 0.74 over the corners (open)

**Failure.** ring_inject.sp at the typical 600 MHz code (band 1, code 630), one 420 ps pulse
through a kit inv_4 per polarity: beta 0.53 at tt_025C_1v80, 0.30 at ss_125C_1v71 and 0.74
at ff_n40C_1v89 (PRC zero 2.64, 2.57 and 2.66 edges before the pulse centre; PRC peak 1.13,
0.60 and 1.98 edges). The loop plan assumes 0.4 to 0.5.

**Cause.** The ring's current comes from the constant-gm bias and is nearly flat over the
corners (it rises at ss), while the injector is a switch and an always-on cascode driven from
the full supply, whose current follows process, supply and temperature: weak at ss 125 C
1.71 V, strong at ff -40 C 1.89 V. The ss and ff runs also sit at 534 and 687 MHz (typical
code), so the fixed 420 ps pulse is a different fraction of T.

**Fix (not done).** Run the PRC at each corner's own 600 MHz code (ring_tune.sp gives it) and
with the PG's own pulse width; then make the injection current track the ring current, e.g.
a cascode gate from a bias line that follows the ring's legs, or accept the spread in the
model and trim it through the PG width (w1 w0).
