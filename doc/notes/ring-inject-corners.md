# ring: realignment beta spread 0.30 to 0.74 over the corners

**Failure.** ring_inject.sp at the typical 600 MHz code (band 1, code 630), one 420 ps pulse
through a kit inv_4 per polarity: beta 0.53 at tt_025C_1v80, 0.30 at ss_125C_1v71 and 0.74
at ff_n40C_1v89 (PRC zero 2.64, 2.57 and 2.66 edges before the pulse centre; PRC peak 1.13,
0.60 and 1.98 edges). The loop plan assumes 0.4 to 0.5.

**Cause.** The ring's current comes from the constant-gm bias and rises at ss, while the
injector was a switch and an always-on cascode on the full supply, whose current follows
process, supply and temperature: weak at ss 125 C 1.71 V, strong at ff -40 C 1.89 V.

**Fix.** Each injector is a current limit (pfet 11 x 2 um, nfet 11 x 1 um, L 0.15) in series
with its switch, and the switch sits on the ring node. The limits mirror 5.5x a short-L diode
fed by a copy of the ring's base and band legs (13 + 6/12/24 units on vbn and vbp, switched by
the band bits), so the pulse current scales with the unit current and with the band the
corner needs for 600 MHz. Two variants that failed on the way: sourcing the injector from the
ring's own rails tracked the corners to 10% but drew its charge from the rail the other stages
share, which left a PRC peak near 0.08 edge; an always-on cascode between switch and node left
the switch chain, not the limit, setting the current at ss (beta 0.30 to 0.42 there against
0.45 to 0.53 elsewhere). ring_inject.sp, now at each corner's own 600 MHz code with
tiavo_ring_load, gives beta 0.465 (tt), 0.458 (ss) and 0.436 (ff), with the PRC zero 2.52,
2.43 and 2.58 edges before the pulse centre (schematic).
