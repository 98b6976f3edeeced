# ring: en = 0 did not stop the ring at ss_125C_1v71

**Failure.** In loop run l4 at ss_125C_1v71 the ring, held by the bench before its preset
release, oscillated at 420 to 560 MHz through the hold (ph0 - ph4 swinging -1.2 to +0.6 V),
so its phase at the first pulse was 3.4 edges from the preset, and after the release it ran
10 MHz faster than the start pass, which had started it from its operating point. At
typical the held ph0 sat at 0.5 V instead of near the rail.

**Cause.** The hold devices (MNH0 at w = 1, MPH4 at w = 2) fight the starved stage-0
inverter, which draws on the whole rail current of its legs and the rail capacitor. At
ss_125C_1v71 the NMOS at w = 1 sinks less than that current, so ph0 rose and the ring ran on.

**Fix.** MNH0 at w = 4 and MPH4 at w = 8, with the off dummies on the other nodes widened
alike so that every node keeps the same load. A copy of the start pass's first 60 ns at
ss_125C_1v71 (band 4, code 471) then held ph0 at 0.24 V and ph4 at 1.30 V through the hold,
with no crossing before the release. The ring bench after the change (run R2, schematic):
fmin 291.6, 267.9, 326.0 MHz; fmax 851.8, 740.4, 983.1 MHz; edge error 0.52, 0.46,
0.99 ps; the ring starts from a supply ramp at every corner (tt, ss, ff).
