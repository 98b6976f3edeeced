# loop bench: the preset's code step kicked the bias just before fast fell

**Failure.** In run l5 the ring ran far from the start pass's frequency once released: at
ss_125C_1v71 it read 608 to 625 MHz and drifted down by about 0.6 MHz a period (no carrier
at 600 MHz in the integer window), and at typical it slipped an edge in the integer window
(spur -18.7 dBc). The start pass had read 600.3 to 601.3 MHz at the same codes.

**Cause.** tiavo_ctrl drives band 2 and code 512 from reset until the PRESET write reaches
the core on the REF low after edge 5. At ss that step (to band 4, code 782) switches a few
hundred units of legs and kicks vbn by +6 mV and vbp by -10 mV. With the filter bypassed
the bias core sheds the kick with a time constant of about 40 ns, but `fast` fell 30 ns
after the step, and the filter kept the error for microseconds. The start pass began at the
final code, so it never saw the step. A copy of the start pass with the step in it
(ss_125C_1v71, schematic) read, in the periods after the release:

| fast falls after the step | 30 ns | 90 ns |
|---------------------------|-------|-------|
| f 50 ns after the fall    | 615.3 MHz | 601.2 MHz |
| f 150 ns after the fall   | 613.6 MHz | 600.9 MHz |
| drift a period afterwards | -0.4 MHz | -0.1 MHz |

**Fix.** The start pass now carries the logic's reset band and code until the preset's
step, as the loop does, and `fast` falls at REF edge 14, about 170 ns after the step
(residual about 0.1 mV on vbn), with the first pulse at edge 17. The loop run is 12 periods
longer for it.
