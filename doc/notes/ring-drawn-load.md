# ring: sized for its drawn load and simulated from its extraction

The ring is signed off on its own drawing. `make layout` writes the flattened, merged
extraction build/layout/tiavo_ring_merged.spice (259 devices, 1765 capacitors), the ring's
cell names it through its `extracted` key in signoff/tiavo.toml and signoff/tiavo_ring.toml,
and every bench simulates it. Hand runs outside `signoff` (benches/blocks/run.sh,
benches/loop.py and benches/model.py without SIGNOFF_DIR, benches/crossings.sh) take the
same file through `corner_header.py --block ring` and stop when it is missing.

## 1. Sizing

The compact drawing carries 15.8 to 16.4 fF of wiring on each ph node (doc/notes/layout-ring-compact.md).
With the bias generator as it stood, the extracted ring reached only 631.6 MHz at
ss_125C_1v71 at band 7 code 1023, against 751.7 MHz for the schematic. A schematic with
16.3 fF to ground on every node read 675.4 MHz, so the coupling between ph nodes of
opposite sense costs about as much again as the lumped load.

The range was taken back with current rather than by shrinking the cells further, because
the cells alone carry about 15 fF and a ring at more current is also quieter. The bias
resistor XRB went from 4.2 to 3.6 um (3.0 to 2.6 squares). The table gives a 40 ns
scratch deck, not committed (the ring at band 7 code 1023 with its bias and
tiavo_ring_load), on the merged extraction at ss_125C_1v71.

| XRB length | fmax at ss (MHz) |
|---|---|
| 4.2 um (before) | 631.6 |
| 4.0 um | 646.6 |
| 3.8 um | 662.4 |
| 3.6 um (kept) | 678.7 |

The frequency grows at about half the rate of the leg current, as the starved rails lose
headroom. bias_settle.sp at tt_025C_1v80 reads 707 against 608 uA in the legs and 138.5
against 119.7 uA in the core, and the bias generator's own power goes from 0.215 to 0.249 mW.

The ring's own configuration then passed whole (run A2, `signoff run
signoff/tiavo_ring.toml` on commit c81c34d: SIGNOFF PASS in 99 s, extracted). The table
gives its figures.

| corner | fmin (MHz) | fmax (MHz) | edge error (ps) | 600 MHz code | ring power (mW) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 271.2 | 787.9 | 3.64 | band 4, code 409 | 2.226 |
| ss_125C_1v71 | 252.1 | 686.9 | 2.03 | band 5, code 725 | 2.340 |
| ff_n40C_1v89 | 301.0 | 904.4 | 4.12 | band 3, code 275 | 2.180 |

DRC (KLayout and Magic), LVS and pex passed, and the layout fault was caught by LVS.

## 2. CPU

The 40 ns deck took 24.2 s of CPU on the merged extraction against 21.4 s on the schematic
at tt_025C_1v80, both with the kit's 12 s load and run side by side (1.13 times, within the
twice allowed). The loop bench at tt on the extracted ring (run e1) took 1353 s of CPU and
726 s of wall time, against 1231 and 1034 s on the schematic in CI run C14.

## 3. Failures met

**Ideal elements in the schematic.** signoff's LVS refused spice/tiavo_ring.sp while it held
the cw_ wire estimates. They left the schematic, which is now only what is drawn.

**A schematic cell beside the drawn one.** With tiavo_bias listed as a second cell of the
analog configuration, every drawn row failed with "tiavo_bias has no layout yet". The ring
bench now includes the bias generator by path, as it includes tiavo_ring_load, and both
configurations list only the ring for it.

**Capacitances a hundred times too large.** An extraction made after `extract no all` and
`extract do capacitance` read several pF on each ph node and the ring did not start. That
set of options drops Magic's hierarchical adjustment. Magic's defaults give the same 39 to
43 fF on the first pass as the hierarchical extraction.

**Nodes missing from the loop's starting state.** Magic names an unlabelled net with a
trailing '#', and ngspice's wrnodev writes no .ic line for such a node: of 108 nodes inside
the ring, 91 were left out, and the transistor run would have started them at 0 V. `make
layout` drops the '#' from the merged netlist, and wrnodev then writes all 108.

**signoff's own extraction is one device a finger.** `signoff extract` writes 4307
transistors for the 259 of the schematic, so the cell signs off on the merged extraction
through its `extracted` key. signoff's pex check reads it and passes.
