# ring: standard-Vt core crowded the current legs into triode

**Failure.** With nfet_01v8/pfet_01v8 inverters (8/16 um, L 0.3) the tuning curve, measured
by ring_tune.sp at typical, flattened at the top: band 3 code 1023 gave 675 MHz at 1.06 mA,
with vtop at 1.69 V and vbot at 0.15 V, i.e. 0.11 to 0.15 V left across each current leg
and its switch. A slow corner 13% slower could not reach 700 MHz.

**Fix.** The sixteen core inverters use nfet_01v8_lvt (L 0.3) and pfet_01v8_lvt (L 0.35, the
kit minimum for that device). The same current needs less rail-to-rail voltage: at full scale
vtop 1.44 V, vbot 0.28 V, and the typical curve runs 357 to 834 MHz. The ring swing is
about 0.3 to 1.4 V in return.
