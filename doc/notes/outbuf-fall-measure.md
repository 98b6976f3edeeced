# outbuf bench: fall time measured negative at ss

**Seen.** The first `outbuf_duty.sp` printed no fall_ps at ss_125C_1v71: the measure gave
-1.58 ns (targ before trig), and the deck's sign check refused it.

**Cause.** The trig (80% falling) and targ (20% falling) searches both started at td = 10 ns.
At ss the output was in a falling edge at 10 ns, so the targ search found the tail of that
edge while the trig search found the next one.

**Fix.** Each edge is measured in two steps: find its first crossing after 10 ns, then search
its second crossing from that time (td = first crossing). Rise and fall then printed at all
three corners (tt 84.7 / 64.2 ps).
