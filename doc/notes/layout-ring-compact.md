# ring: compact layout

The compact layout of tiavo_ring is drawn by `layout/tiavo_ring.tcl` from the kit's
generated devices (`magic::gencell`), placed by written coordinates. `make layout` runs it in
batch Magic, prints the full-rule DRC count and the bounding box, runs Netgen LVS against
spice/tiavo_ring.sp, then writes the flat merged extraction with capacitance
(`layout/tiavo_ring_merged.tcl`, build/layout/tiavo_ring_merged.spice) and checks that one
with Netgen too. It replaces the first pass (doc/notes/layout-ring-first-pass.md).

## 1. Floor plan

The core is eight identical cells, one per ph node, in two rows of four columns about a
horizontal channel. Stage s sits in column 0, 2, 3, 1 for s = 0, 1, 2, 3 (left to right the
columns hold stages 0 3 1 2), a_s above the channel and b_s below it, the b cell turned 180°
in place. Each cell holds all eight devices that drive its node, NMOS next to the channel and
PMOS beyond: the switch MNS/MPS, the hold MNH/MPH, the main inverter and the cross device.
Drains are strapped on metal 1 at the bottom of their strips (the generator's via coverage is
moved to one end of each strip), and one metal 3 vertical joins the NMOS and PMOS drain straps.
Gates of the main and cross devices have one pad row each (`topc 0`) and a metal 3 vertical
joins the NMOS and PMOS straps. Diffusion contacts cover half of each strip (`diffcov 50`),
which took 2.3 fF off every node.

The channel carries one metal 2 track per node on six levels at 1.0 µm pitch. Each track has
exactly three taps: its own out vertical, the main gate of the next stage and the cross gate
of its partner, which the 180° turn keeps at distinct x in every column. Tracks are stretched
with dummy ends to one length (19.15 µm) and out verticals run on past their track so that
each node has 20.06 µm of vertical metal. The levels were chosen so the overlap with
neighbouring tracks is as even as the packing allows.

Beyond each PMOS row lie the limits of that cell's switches: MPJ as four rows of eleven
fingers in the same n-well, then MNJ as four rows over shared p taps. lp and ln run straight
up from the switch sources, so the limits touch the ph wiring only through the switch. The
vpi diode and capacitor and the vni pair take a fifth column on the a side. vbot and vtop
run as metal 2 rails over the row taps, out to metal 3 spines left of the core and to the
MIM capacitor XCR on the right.

The current DAC is built as legs of rows between metal 2 straps (switch drains, leg node,
mirror elements, supply over a shared tap), each strip tapped once at the row centre, with
neighbouring legs sharing a strap; the NMOS half and its reference copies run downwards below
the core, the PMOS half and its copies upwards above it in one n-well. A loop over the legs
draws both halves. The code bus (30 metal 3 lines) runs the full height on the left, and the
fourteen inverters (thirteen bits and en) sit in a column below it, each in its own ring.

![layout](../plots/layout.png)

## 2. State

The table gives the state after `make layout` on this commit (27.6 s wall clock).

| item | state |
|---|---|
| devices drawn | 259 of 259 |
| Magic drc(full) | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met) | 0 |
| LVS, hierarchical extraction | circuits match uniquely, 259 devices, 150 nets |
| LVS, merged extraction with the capacitors removed | circuits match uniquely, 259 devices, 150 nets |
| merged extraction | subcircuit tiavo_ring, ports in schematic order, 259 devices, 1765 capacitors |
| bounding box | 109.07 x 554.07 µm (60 433 µm²) |

The sum of every capacitor on each node in the merged extraction (to ground and coupling) is
given below.

| node | fF | node | fF |
|---|---|---|---|
| ph0 | 16.33 | ph4 | 16.32 |
| ph1 | 15.83 | ph5 | 16.30 |
| ph2 | 16.34 | ph6 | 16.39 |
| ph3 | 16.05 | ph7 | 16.27 |
| vtop | 409.14 | vbot | 272.13 |

The spread over the ph nodes is 0.56 fF. In a scratch extraction of the core alone (full
contact coverage) the cells without their tracks carried 15.0 fF a node and the tracks and
channel verticals added 3.6 fF, so most of the figure lies in the devices' own strips, pads
and straps. The largest couplings are to the node's own input (2.3 fF, the main device's drain
to its gate) and to its complement (1.7 fF).

The ring at band 7, code 1023 (a scratch deck outside the repository, not kept, which took
the bias block and the ring's load from the main tree) gives the frequencies below. The first set was run with the
committed bias block. From 12:06 on the main tree held an uncommitted edit of
spice/tiavo_bias.sp, and the second set, run after it, reflects that edit.

| netlist | committed bias, tt | committed bias, ss | edited bias, tt | edited bias, ss |
|---|---|---|---|---|
| schematic before the refold | 848.6 MHz (given) | 733.6 MHz | not run | 779.3 MHz |
| schematic, holds refolded | 868.6 MHz | 751.7 MHz | 937.5 MHz | 798.3 MHz |
| merged extraction | 717.3 MHz | 631.6 MHz | 778.3 MHz | 678.7 MHz |

With the committed bias the extracted ring runs at 0.84 of the schematic at ss and misses the
665 MHz floor by 33 MHz; with the edited bias it reaches 678.7 MHz, at 0.85 of its schematic.
The schematic with 16.3 fF to ground on each node in place of the cw_ph estimates gave
675.4 MHz at ss (committed bias), so the lumped figure alone does not account for the loss. Two
causes are likely and neither was checked: the couplings between ph nodes of opposite sense,
and the junction perimeters, which Magic extracts with the gate edge (pd 2.29 µm a finger on
the main NMOS drain against 0.29 µm in the schematic's rule).

The hold devices are refolded in the schematic for the drawing: MNH0 to MNH7 from one finger
of 4 µm to two of 2 µm (ad 0.29, as 0.92, pd 0.29, ps 2.92, m 2), MPH0 to MPH7 from one finger
of 8 µm to two of 4 µm (ad 0.58, as 1.84, pd 0.29, ps 4.92, m 2).

## 3. Failures met

**Via1 end overlap on strips.** 15 688 errors "Metal2 overlap of Via1 < 0.03 in one
direction": the row stubs end 0.15 µm from the via centre, 0.02 µm past the via. Every via1
now carries a metal 2 pad 0.32 µm along the stub, and the limit rows, whose lanes run past
the via along x, use a pad grown along x instead, as a pad across the lane came within
0.13 µm of the other lane.

**Integer halving in Tcl.** The pad rows of the w 1 µm MNJ rows were drawn 0.5 µm off their
pads (1080 metal 1 area errors on the lone pads), because `$w / 2` is integer division when w
is written as 1. The pad offset is computed with `2.0`.

**Via1 under a via2.** A via2 on the vpi diode's drain lane overlapped the via1 of the
neighbouring strip and cut it into slivers (via.1a). The diode drain now reaches its gate line
through a via2 beyond the strips and a metal 3 jog.

**Metal 1 too close at the MNJ gate stacks.** The stack on the top pad row lies above the end
of a strip, and its via1 pad grown along y came within 0.14 µm of it. Gate stacks on pad rows
use the pad grown along x.

**Small metal 3 at the dump gate stacks.** The metal 2 to metal 4 stacks of the dump gates
left 0.16 µm² of metal 3 (met3.6); the landing is 0.5 x 0.5 µm.

**PMOS far from its tap.** The reference copies with four series elements put their switch
rows more than 15 µm from the nearest n tap (LU.3). A local-interconnect n tap under each
intermediate strap, tied to vdd at its left end, fixes it.

**d9 on vss.** LVS found d9 merged with vss: the metal 2 header that brings vss to the
inverter column ran 0.1 µm below d9's input run. The header is 3 µm below the last inverter.

**Capacitors as devices.** Netgen counted the 1765 extracted capacitors of the merged
netlist as devices (2024 against 259). The capacitors are removed in a copy before that LVS.

**Name of the flat cell.** The tested recipe names the flat subcircuit after its new cell. The
hierarchical cell is renamed in memory before `flatten`, so the flat copy is tiavo_ring.

## 4. Open items

With the committed bias the extracted ring reaches 631.6 MHz at ss against the 665 MHz floor,
and the ph wiring is
16 fF a node, not the few fF that were hoped for: with these devices the cells alone carry
about 12 to 13 fF. Meeting the floor needs either less capacitance inside the cells or more
current, which is a circuit change (the schematic is unchanged apart from the refold). The area
fell only to 60 433 µm², because the DAC rows are still 64 units long, the small legs take a
group each, and the bus and the inverter column are tall; longer rows and shared groups for
the small legs are the next step. The fourteen inverters keep the generator's own rings. No
antenna, density or seal check, and no simulation of the loop on the extracted ring, was run.
