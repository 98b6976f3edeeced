# ring: beta fell with the code and sat at 0.40 at ss

**Failure.** The injection current reference copied the ring's base and band legs but not
its DAC, so the pulse current stayed fixed while the ring's current rose with the code
(review R41). benches/blocks/ring_inject.sp (17 PRC points, no edge map, schematic) gave the
figures below before the change. At ff beta fell by 9% from code 256 to code 767 of the
band, and at ss it was 0.40 at every code of the band, against 0.45 to 0.5.

| corner       | band, code600 | beta  | beta_c256 | beta_c767 | PRC zero, edges | PRC zero, ps |
|--------------|---------------|-------|-----------|-----------|-----------------|--------------|
| tt_025C_1v80 | 3, 481        | 0.501 | 0.510     | 0.486     | 2.536           | 526.8        |
| ss_125C_1v71 | 4, 665        | 0.399 | 0.397     | 0.398     | 2.401           | 498.7        |
| ff_n40C_1v89 | 2, 422        | 0.497 | 0.506     | 0.461     | 2.603           | 541.0        |

**Cause.** Two effects. The reference had no copy of the DAC, so the ratio of pulse current
to ring current fell across each band. At ss the injector's current limits (11 fingers of
2 um at L 0.15 on a 2-finger diode) needed more of the supply than 1.71 V at 125 C leaves
beside the switch, so more reference current bought little beta there. A run of the former
ring with the base copy raised from 13 to 26 units moved beta from 0.50 to 0.62 at tt but
only from 0.40 to 0.45 at ss. Doubling the limits and their diodes, at the same 5.5x ratio,
raised ss to 0.434 and left tt at 0.497 (a shortened copy of the deck that reads beta only,
about the zero found before, at each corner's band and code600 of the table). Doubling the
injection switches instead raised ss to 0.49, but it loads the ring nodes (the period at
code 665 went from 1662 to 1726 ps) and the pulse generator, so it was not kept.

**Fix.** The limits and diodes have four times their former fingers (44 and 8), still 5.5x.
The reference takes copies of d9 to d6 at 3/32 of their units (6, 3, 1.5 and 0.75 U, the last
two as stacks of 2 and 4), as the band copies are, each steered into a dump while its bit is
low, so that the reference follows the code without kicking the bias. The base copy went
from 13 to 5 units: beta grows more slowly than the pulse current, least at ss, so a smaller
base favours the bands with the larger ring currents. The table gives the figures of
ring_inject.sp after the change (17 PRC points, no edge map, schematic).

| corner       | band, code600 | beta  | beta_c256 | beta_c767 | PRC zero, edges | PRC zero, ps |
|--------------|---------------|-------|-----------|-----------|-----------------|--------------|
| tt_025C_1v80 | 3, 481        | 0.486 | 0.471     | 0.503     | 2.547           | 529.3        |
| ss_125C_1v71 | 4, 665        | 0.461 | 0.438     | 0.464     | 2.435           | 505.7        |
| ff_n40C_1v89 | 2, 422        | 0.485 | 0.475     | 0.497     | 2.631           | 546.9        |

The first run at ss, with a band-2 copy of 24 U (3/32 of 256), gave 0.445. The band-2 copy
is now 27 U, which only band 4 and above use, so ss is the one corner of the three that it
moves. At tt and ff the deck read the same figures to the third decimal with 24 U and with
27 U (at ff in the model bench below). This is a fit to the three corners, and a die that
holds 600 MHz in band 4 with faster devices would see beta about 4% higher. Beta now rises
from code 256 to code 767 by 5 to 7%, where it fell by up to 9%, and at each corner's 600 MHz
code it lies within 0.45 to 0.5.

Note that beta is the slope between two runs 0.25 edge either side of the zero, and the PRC
bends there: at ss it falls 0.45 edge per edge before the zero and 0.61 after it. Where the
pair sits moves the reading by about 0.01 to 0.02. The shortened copy read 0.468 at ss with
a 6-unit base, where the deck itself read 0.445 with 5 units, of which the base explains
about 0.006. The ss figure therefore has little margin.

The PRC zero moved later by 2.5, 7.0 and 5.9 ps at tt, ss and ff, mostly with the stronger
injection at ss and the larger limits at ff. det_align rests on it, and at ss and ff it had
2.2 and 1.9 ps of margin (CI run C4). The model bench at ff_n40C_1v89 with this ring
(benches/model.py, schematic) read det_align_ps 29.73 ps at trim 00 (27.59 to 29.73 over the
four trims) against 25, so the row is not met at ff until the detector's lead is set again
against these zeros. ss was not run, and its zero moved more than its margin. The pulse
generator and tiavo_refbuf were being redesigned at the same time, and the lead belongs to
that work.

The same model bench read rj_integer_ps 16.25 at ff against 15.81 in CI run C4, where beta
was 0.498. ring_inject.sp now runs two or three more short runs at each of codes 256 and 767
(beta_codes = 0 leaves them out). Its CPU time at 17 PRC points on this shared machine was
725, 706 and 743 s at tt, ss and ff before the change, and 705, 678 and 777 s after it (887 s
at ff inside the model bench).
