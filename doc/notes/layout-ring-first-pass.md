Replaced by the compact layout, doc/notes/layout-ring-compact.md; this note describes the first pass only.

# ring: first pass of the layout

The layout of tiavo_ring is drawn by one Magic script, `layout/tiavo_ring.tcl`. It places
the kit's generated devices (Magic's sky130 device generators, each with its own guard ring)
at written coordinates and wires them on metal 1 to metal 4. `make layout` runs it in batch
Magic (about two minutes), writes build/layout/tiavo_ring.gds and the Magic views, prints the
full-rule DRC count and the bounding box, extracts the netlist and runs Netgen LVS against
spice/tiavo_ring.sp with the kit's setup file. Nothing under build/ is committed.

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
en inverter is above the vpi rail, and XCR stands right of the core between vbot and vtop.

The NMOS half of the current DAC is below the core and the PMOS half above it, each leg as a
row of mirror fingers under a row of its switch and dump fingers, at most 64 units a row.
The injection reference copies follow the same pattern beyond each half, with their switches
draining into vpi or vni on metal 3 lines brought out from the rails. The code bits and the
bias lines run on a bus of metal 3 lines left of the core, with the thirteen bit inverters
in a column beside it. The column verticals carry vss, vdd, vbot and vtop into the DAC
straps.

![layout](../plots/layout.png)

## 2. State

The table below gives the state after `make layout` on this commit.

| item | state |
|---|---|
| devices drawn | 259 of 259 |
| DRC, drc(full) | 0 errors |
| DRC of the GDS read back into Magic | 0 errors |
| LVS against spice/tiavo_ring.sp | circuits match uniquely, 259 devices, 150 nets, 42 pins |
| bounding box | 114.07 x 606.37 µm (69 170 µm²) |

Every port of the subcircuit is labelled on metal in the top cell: vdd and vss on the metal 1
rails, ph0 to ph7 on their tracks, injp and injn on the switch gate loops, en beside the
inverter, and vbn, vbp, b0 to b2 and d0 to d9 at the bottom ends of their bus lines.

Magic's extraction with capacitance (`ext2spice cthresh 0`, a scratch run outside
`make layout`) gives 39 to 43 fF of wiring capacitance on each ph node, against the 2 fF of
each cw_ph estimate in the schematic. Most of it is the 57 µm channel track, its neighbours
and the output vertical that runs into both injector rows. The ring has not been simulated
with these loads, so its frequency range on the drawn wiring is not known yet. No antenna
check, density check or post-layout simulation was run.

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
device of l below 0.26 µm alternately top and bottom. Both rows are therefore strapped and
joined: by a metal 2 loop round one end of the two-finger switches and holds, by the vpi or
vni vertical in the limits, and by a metal 1 column at one end of each DAC row.

**Short units.** The w 0.5 µm NMOS units of the DAC and the reference copies leave no room
for two metal 2 straps across the diffusion. Every strip takes one via at the middle and a
metal 2 stub, drains up and sources down, to straps between the rows.

**Well gaps.** The limit rows of column 0 reached 0.6 µm past the painted PMOS well and left
0.01 µm gaps between their own wells (nwell.2a, hvi.5), so the painted well was widened. A
later well drawn out to the vni line had no tap in its right part (nwell.4) and was cut
back to the devices.

**MIM top plate tab.** The metal 3 landing of the vtop tab was 1.0 µm from the capacitor
(capm.11 asks 1.34 µm) and below the metal 3 minimum area. The tab is longer and the landing
0.5 x 0.5 µm.

**LVS read the schematic's comments as properties.** Netgen takes the inline `$` comments of
spice/tiavo_ring.sp as device properties and reported property errors. With those errors it
paired the ring's a and b sides the wrong way round, so every ph pin showed as swapped (ph0
with ph4 and so on) although the wiring was right. `make layout` now strips the `$` comments
and the cw_ lines into build/layout/tiavo_ring_ref.sp before LVS.

**Undriven nets in partial checks.** While parts were missing, each step was checked against
a copy of the schematic holding only the drawn devices. Gate nets whose driver was not drawn
yet (vpi and vni before the diodes, the b_b and d_b lines before the bit inverters) made
Netgen report "parallelized instances disagree on pin connections". The reports went once the
drivers were drawn.

**A source on the substrate only.** The en inverter's NMOS source was first tied to its own
guard ring and nothing else. LVS passed, because extraction merges every p-tap into one
substrate node, yet the source had no metal path to vss. A metal 3 vertical now runs from the
vss rail up the right edge of column 2 to that source.

**A missing vdd segment.** With the reference copies added, LVS found the copies' vdd strap on
a net of its own (one NMOS gate and four drains). The vdd verticals of columns 4 to 7 stopped
at the last DAC leg and restarted below it, so the segment between was added.

## 4. Open items

The block is far larger than it needs to be. Every generated device has its own guard ring,
the DAC takes one comb row per 64 units with a full row of space for the straps, and the bus
is 29 lines wide. Shared rings, two-sided combs and a narrower bus are the next pass, and the
cw_ estimates of the schematic should then be replaced by extracted loads and the ring
simulated again. Only the mirror row next to each supply strap has its guard ring tied to
that strap on metal. The rings of the switch and dump rows and of the inner stack rows reach
their supply through the substrate or the well.
