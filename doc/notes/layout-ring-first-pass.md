# ring: first pass of the layout

The layout of tiavo_ring is drawn by one Magic script, `layout/tiavo_ring.tcl`. It places
the kit's generated devices (Magic's sky130 device generators, each with its own guard ring)
at written coordinates and wires them on metal 1 to metal 4. `make layout` runs it in batch
Magic, writes build/layout/tiavo_ring.gds and the Magic views, prints the full-rule DRC count
and the bounding box, extracts the netlist and runs Netgen LVS against spice/tiavo_ring.sp
with the kit's setup file. Nothing under build/ is committed.

## 1. Floor plan

The ring core is eight columns at a 7.5 µm pitch, one per ph node in the order a0 b0 a1 b1
a2 b2 a3 b3 (ph0 ph4 ph5 ph1 ph2 ph6 ph7 ph3). Each column holds the node's main inverter
and its cross device, NMOS below and PMOS above a channel of eight metal 2 tracks, one per
ph node. Three metal 3 verticals serve every column in the same way: the output, the main
gate and the cross gate, each with a via2 onto its own track. Every node is therefore driven
by one column and read by one main gate and one cross gate, wired alike; only the places of
the taps along the channel differ. vbot and vtop run as metal 2 rails below and above the
core, vss and vdd as metal 1 rails over the guard ring contacts.

Above each column sit the injection switch MPS_k and the hold PMOS of that column's node,
then the limit MPJ_k as four rows of eleven fingers. Below it sit MNS_(k-4) and the hold NMOS,
then MNJ as four rows. The column's output vertical runs on to both switch drains, so the
injectors are beside the node they push. The vpi and vni rails join the limit gates of all
columns, with the diodes MPD and MND and the gate capacitors MCPI and MCNI on column 4. The
en inverter is above the vpi rail. XCR stands right of the core between the vbot and vtop
rails.

![layout](../plots/layout.png)

## 2. State

The table below gives the state after `make layout` on this commit.

| item | state |
|---|---|
| devices drawn | 87 of 259 |
| DRC, drc(full) | 0 errors |
| LVS of the drawn part | circuits match uniquely, 87 devices, 48 nets, 42 pins |
| LVS of the whole block | fails, 87 of 259 devices |
| bounding box | 79.53 x 70.72 µm (5624 µm²) |

Drawn are the ring core (32 devices), the eight injector branches (MPS, MPJ, MNS, MNJ), the
sixteen hold devices, the en inverter, MPD, MND, MCPI, MCNI and XCR. Not drawn are the
injection reference copies (48 devices, 314 fingers), the bit inverters (26) and the ring's
current DAC with its base, band legs and dumps (98 devices, 3074 fingers). Their ports (vbn,
vbp, b0 to b2, d0 to d9) are labelled on metal 2 stubs at the bottom edge, so every port of
the subcircuit is labelled, but these stubs connect to nothing yet.

The LVS of the drawn part compares against a copy of the schematic that keeps only the drawn
devices and all 42 ports:

```
cd build/layout
{ sed -n '/^\.subckt/,/^+ ph0/p' tiavo_ring_ref.sp
  grep -E '^XM(N|P)X?(A|B)[0-3] |^XM(PJ|PS|NJ|NS|NH|PH)[0-7] |^XM(NEI|PEI|PD|ND|CPI|CNI) |^XCR ' tiavo_ring_ref.sp
  echo .ends; } > drawn_ref.sp
netgen -batch lvs "tiavo_ring.spice tiavo_ring" "drawn_ref.sp tiavo_ring" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl drawn_lvs.out
```

The GDS read back into a fresh Magic (`gds read`, then the same drc(full) check) also gives
0 errors. No parasitic extraction, antenna check, density check or simulation of the layout
was run.
The cw_ wire estimates of the schematic are not yet compared with the drawn wires.

## 3. Failures met

**Via1 on the source and drain strips.** The first run gave 1024 DRC errors "Metal1 overlap
of Via1 < 0.03 in one direction". The generator's strip metal 1 is 0.23 µm wide and a via1
is 0.26 µm, so at the via's corners the metal 1 has no end overlap. A 0.26 x 0.32 µm metal 1
pad is now drawn under every strip via, and a 0.32 x 0.26 µm pad under every via on a guard
ring or rail.

**Metal 1 area of unused gate pads.** 288 errors (met1.6) came from the far row of gate
contacts: each pad alone is 0.29 x 0.23 µm, below the 0.083 µm² minimum. Both pad rows of
every device are now strapped, which also halves the gate resistance.

**Alternate gate contacts at l 0.15.** The generator puts the gate contacts of a multi-finger
device of l below 0.26 µm alternately top and bottom. The switches, holds and limits are
l 0.15, so both rows are strapped and joined, by a metal 2 loop round one end of the two-finger
devices and by the vpi or vni vertical in the limits.

**Well gaps at the limit rows.** The four limit rows of column 0 reach 0.6 µm left of the
painted PMOS well, and their own wells leave 0.01 µm gaps between rows (nwell.2a, hvi.5).
The painted well now starts at x = -0.6 µm.

**MIM top plate tab.** The metal 3 landing of the vtop tab was 1.0 µm from the capacitor
(capm.11 asks 1.34 µm) and below the metal 3 minimum area. The tab is longer and the landing
0.5 x 0.5 µm.

**LVS read the schematic's comments as properties.** Netgen takes the inline `$` comments of
spice/tiavo_ring.sp as device properties and reported property errors. With those errors it
resolved the ring's a/b symmetry the wrong way, so every ph pin showed as swapped (ph0 with
ph4, ph1 with ph5 and so on) although the wiring was right. `make layout` now strips the
`$` comments and the cw_ lines into build/layout/tiavo_ring_ref.sp before LVS.

**Loose bias nets in a partial check.** With the limits drawn but not MPD and MND, Netgen
reported "parallelized instances disagree on pin connections" on vpi and vni, which had no
other device. The message went once the diodes were drawn.

**A source on the substrate only.** The en inverter's NMOS source was first tied to its own
guard ring and nothing else. LVS passed, because extraction merges every p-tap into one
substrate node, yet the source had no metal path to vss. A metal 3 vertical now runs from the
vss rail up the right edge of column 2 to that source.

## 4. Next pass

The DAC and the reference copies use w 0.5 µm NMOS units, too short for two metal 2 straps
across the diffusion. They will take one via per strip at the middle, with metal 2 stubs to
straps above (drain) and below (source) the row and the gate rows strapped on metal 1 beneath.
The NMOS dumps drain to vdd and the PMOS dumps to vss, so each DAC half needs the far supply
brought round the core.
