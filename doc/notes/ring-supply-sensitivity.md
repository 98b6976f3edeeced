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

**Where the 160 MHz/V comes from (tt_025C_1v80, band 3 code 474, schematic).** Probe decks
at the bench's timing, some with vbn and vbp from ideal sources (diagnostics only, never part
of a bench), split the figure:

| case                                                      | df/dVDD, MHz/V |
|-----------------------------------------------------------|----------------|
| ring.sp as it was, with the step                          | 164.3          |
| ring.sp's two windows with no step at all                 | 26.9           |
| the same with an ideal held bias                          | 2.0            |
| the ring with an ideal supply-tracking bias               | 61.5           |
| the ring's supply only stepped (vbp lags the supply)      | 640            |
| the bias's supply only stepped                            | -160           |

A DC sweep of tiavo_bias alone from 1.75 to 1.85 V moves vbn by 22 mV/V and the PMOS
source-gate voltage by 18 mV/V, so Ib rises about 22 %/V. The figure is thus about 27 MHz/V
of the bench's own drift (the bias still settling from the ring's start between its two
windows), about 75 MHz/V from the bias's supply sensitivity and about 60 MHz/V from the ring.
Most of the ring's part comes from the core PMOS n-wells on vdd (junction capacitance and
body effect), not from the legs' output conductance.

**Bench mended.** benches/ring.sp and benches/blocks/ring_model.sp now take the step's figure
against the same window of a run at the same code without the step (about 5 s of CPU more).
The held run first stopped at 36 ns, so its fourth crossing after 32 ns fell outside it and
ring.sp printed no df_dvdd_mhz_per_v (ring_model.sp stopped); it now runs to 40 ns, as the
stepped run does.

**Three attempts (a copy of the ring and bias, ring bench at tt_025C_1v80 only).** None came
near 24 MHz/V, so none was run at ss or ff and none is adopted.

| attempt                                   | df/dVDD | fmin  | fmax  | LSB    | edge err | added current |
|-------------------------------------------|---------|-------|-------|--------|----------|---------------|
| present ring                              | 164.3   | 291.6 | 851.8 | 0.1178 | 0.52 ps  |               |
| 1: one shared PMOS cascode on the top rail | 108.7   | 291.0 | 839.6 | 0.1146 | 0.55 ps  | 9.6 uA        |
| 2: attempt 1 and a cascoded bias core     | 97.2    | 307.2 | 874.6 | 0.1183 | 1.23 ps  | 9.6 uA        |
| 3: one shared NMOS cascode on the bottom rail | 234.4 | 278.3 | 815.8 | 0.1132 | 2.69 ps  | 9.6 uA        |

1. Every PMOS leg's switch drains into a node that a single 64-finger PMOS (w 4, L 0.25, its
   own well) passes into vtop, its gate from a one-finger replica with an xhigh_po resistor
   and a 6-unit NMOS current, decoupled to vdd. The rails then barely move (vtop -1.6 mV on
   the step), which leaves the bias and the core wells; fmax at tt fell 12 MHz and the cost
   at ss full scale was not run.
2. Attempt 1, with LVT cascodes on the bias core's four devices: vbn moves 6.8 mV/V (from
   22) and the PMOS source-gate voltage 6.6 mV/V (from 18), but the rest still moves the
   cascoded current about 1 %, vbn shifted by 10 mV (RB would need re-fitting) and vbot sat
   at 0.15 V, near triode for the NMOS legs.
3. The mirror image of attempt 1 on the quiet rail. With both sides high impedance the rails
   sit where the two leg currents agree (vbot 0.50 V, vtop 1.54 V), the PMOS legs keep 0.26 V
   and the step moves both rails; worse than the present ring, cause not separated.

A probe of attempt 1 with the core PMOS wells on vtop instead of vdd and an ideal
supply-tracking bias read 9.3 MHz/V, and ran 6 % slower at the same code. A fix thus needs
all three: a bias whose current moves far less than 22 %/V, the core wells off vdd (or a
regulated top rail) and the band plan re-fitted for the headroom taken. The row stays open
with its best figure, 97.2 MHz/V at tt (attempt 2, a copy), against about 24.

In CI run C4 (commit 5923fe0) the mended ring bench read 137.4, 136.0 and 152.4 MHz/V at
tt, ss and ff.
