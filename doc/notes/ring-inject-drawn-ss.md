# ring: beta at ss on the drawn ring, three attempts

**Failure.** On the extracted ring (build/layout/tiavo_ring_merged.spice, bias resistor at
2.6 squares) benches/blocks/ring_inject.sp (17 PRC points, no edge map, at the loop's band
and code of CI run C15) reads beta 0.518 at tt (band 4 code 281), 0.378 at ss (band 5 code
570) and 0.508 at ff (band 2 code 689), against 0.45 to 0.5 (R41). On the schematic ring it
was 0.486, 0.461 and 0.485 (doc/notes/ring-inject-dac.md).

**Cause.** The drawn ring needs 16 % more leg current and carries about 16 fF more on each
ph node, so at ss a pulse must move more charge, while at ss_125C_1v71 the injector's switch
and current limit share what 1.71 V leaves beside the ring node. The attempts below show the
switch, not the reference current or the limit, holding the pulse current there.

**Attempts** (each in a copy of the extraction with the devices' multipliers changed, the
same deck and code at ss_125C_1v71, about 200 s of CPU each; not adopted):

| attempt | change | beta at ss | period at ss, ps |
|---|---|---|---|
| 0 | as drawn | 0.378 | 1627.2 |
| 1a | band 0 copy 6 -> 9 U (bands 1, 3, 5, 7 only) | 0.384 | 1627.2 |
| 1b | band 0 copy 6 -> 12 U | 0.390 | 1627.2 |
| 2 | limits and their diodes 1.5x (66 and 12 fingers, same ratio) | 0.389 | 1627.1 |
| 3a | injection switches 1.5x (3 fingers) | 0.412 | 1656.7 |
| 3b | injection switches 2x (4 fingers) | 0.430 | 1686.2 |
| 3c | PMOS switches 2x only | 0.404 | 1658.8 |
| 3d | NMOS switches 2x only | 0.404 | 1654.5 |
| 3e | switches 2x and band 0 copy 12 U | 0.449 | 1686.2 |

Only 3e reaches about 0.45, and its switches' drains slow the ring by 3.6 %: fmax at ss
(686.9 MHz in run A2) would fall to about 663 MHz, under the 665 MHz of the drawn_fmax row.
The switches would also raise beta at tt and ff, already 0.518 and 0.508, and load the pulse
generator. So beta at ss stays at 0.378 on the drawn ring, below R41's 0.45: it is listed
in signoff/pending with these attempts (ring_beta_ss). The loop's own rows at ss are judged
with the beta the drawn ring has: a fourth tune run (doc/notes/loop-tune-fourth-run.md)
starts the ring near 600 MHz, where the weaker injection has less drift to hold.

A way on, not tried: LVT switches, or a switch that sits at the limit's gate so the ring
node sees only a drain, each needing the drawing redone.
