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

**Transistor run (make supply-step).** `make supply-step` runs the loop bench's transistor
run at tt_025C_1v80 in integer mode (schematic, bias filter in use, no model run) and steps
both supplies by 50 mV with a 1 ns edge 6 + 20 cycles after the first pulse, one run down and
one up, side by side (runs build/loop/tt_025C_1v80_supply_dn and _supply_up, 1906 and 1939 s).
Both held lock through the 20-cycle integer window before the step (spur -34.71 dBc there).

| step   | cycles off 96 edges by 0.5 or more | slips | largest move of the error | DAC move | lock through the 14 cycles after |
|--------|------------------------------------|-------|---------------------------|----------|----------------------------------|
| -50 mV | 8 of 14 (95.3 to 95.7, then 94.4) | 1 | 3.88 edges | 0 codes | no |
| +50 mV | 1 of 14 (96.51)                    | 0 | 1.56 edges | -1 code | yes |

Down, the slowed ring fell about 0.5 edge a cycle behind its pointer, the error wrapped round
the ring at cycle 52 (one ring period lost in 14 cycles), and the tracking had not moved the
DAC by the end. Up, the injection held the faster ring with the error parked 1.5 edges early.
The weaker side is the one that needs the ring advanced, as the PRC's smaller advance peak
says. The transistor run thus shows what the logic bench's `supply_step` case shows on the
model.
