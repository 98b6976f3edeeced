# ring: supply sensitivity three to six times the injection's hold range (open)

**Failure.** benches/ring.sp steps the ring and bias supply down by 50 mV in 1 ns at the
corner's 600 MHz code and reads df/dVDD of 160 MHz/V (tt_025C_1v80), 161 (ss_125C_1v71)
and 171 (ff_n40C_1v89), schematic: 8.0 to 8.5 MHz for 50 mV. A slowed ring must be advanced
by the injection. Over one reference period (96 edges) a ring Δf off 600 MHz drifts
96 Δf / f edges, so the hold range on that side is prc_adv_edges x f / 96, about 6.25 MHz
per edge of PRC peak. With prc_adv_edges of 0.59 at typical (ring_inject.sp) that is
3.7 MHz, and a third of it 1.2 MHz: the ring would have to stay within 24 MHz/V.

**Cause.** The current legs are single L = 0.5 devices with a switch, whose drains sit on
the starved rails. A supply step changes the drain-source voltage of the PMOS legs, and the
rails settle where the NMOS and PMOS leg currents agree, so the ring current moves by the
legs' output conductance. At ss the PMOS legs and switches are left with 0.15 V at full
scale, which leaves no room for a cascode in each leg as drawn.

**Fix (not done).** A shared cascode per rail, biased from a replica inside the ring, or a
regulated ring supply, with the top band re-fitted for the headroom it takes.
