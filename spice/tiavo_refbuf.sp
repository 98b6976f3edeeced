* ------------------------------------------------------------------------------------------
* tiavo_refbuf.sp  reference receiver, PG tree driver, detector clock
* ------------------------------------------------------------------------------------------
* ref_det clocks the detector and the PPI. It must rise where the detector's pair crosses
* when the ring sits at the injection's PRC zero, about half an edge (0.43 to 0.58 edge, 90
* to 120 ps at 600 MHz) before the injn pulse centre, less the detector's own offset. The
* centre moves by half of every width step, so ref_det comes from a copy of the PG's width
* line on the same w0 w1, at about a quarter of its RC, followed by the gates of the PG's
* pulse start (NAND3 stack, output). The lead left between them (95 ps at typical) is the
* fixed part, and it scales with the corner as the pulse-start gates do.
* Figures: benches/blocks/det_align.sp.
*
* Junctions: strips 0.29 um long, ad = as = (nf+1)/2 * (w/nf) * 0.29, pd = ps = (nf+1) *
* (w/nf + 0.29) (um, um^2).

.subckt tiavo_refbuf vdd vss ref_in ref_pg ref_det w0 w1

* ------------------------------------------------------------------------------------------
* receiver and tree driver
* ------------------------------------------------------------------------------------------
* ia squares the 200 ps pad edge; about 6 fF on the 1 pF pad
XIAN ra ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3262 as=0.3262 pd=3.12 ps=3.12
XIAP ra ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37  $ 2x NMOS: equal edges
* ib drives about 145 fF (eight PGs, two logic cells, r1, 28 fF of tree): 80 ps edges
XIBN ref_pg ra vss vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45  $ drives about 145 fF in 80 ps
XIBP ref_pg ra vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61  $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------------------
* width line copy on the PG's trim
* ------------------------------------------------------------------------------------------
* r1: the PG's input inverter at 4x, to keep its on-resistance in ratio with the line's
XR1N rb ref_pg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87  as=0.87  pd=6.87  ps=6.87  $ PG input inverter at 4x
XR1P rb ref_pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.45  as=1.45  pd=11.45 ps=11.45  $ 2x NMOS: equal edges
* line: four of the PG's resistors and one of twice the length in parallel (R/4.5). With the
* trim units at 2x this moves ref_det by half of each width step: R/4 gave 84% of it (switches
* at 4x) and R/5 112%, because the PG's i3 sees a slower edge and adds delay at every step
XRRA rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.8  $ PG line resistor
XRRB rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.8  $ PG line resistor
XRRC rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.8  $ PG line resistor
XRRD rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.8  $ PG line resistor
XRRE rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.6  $ twice the length: R/4.5 with the four
* trim units: two of each PG unit, same geometry so the same kit bin (a 0.6 um wide unit
* in place of 0.5 moved ref_det 13 ps at nominal trim)
XRC1 rc1 xr rc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ two PG w0 units
XRC2 rc2 xr rc2 vss sky130_fd_pr__nfet_01v8 w=1   l=1.2 nf=1 m=2 mult=2 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ two PG w1 units
* trim switches at 8x minimum: at 4x their on-resistance hid 6 ps of the trim range
XRS1 rc1 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 8x minimum: keeps the trim range
XRS2 rc2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 8x minimum: keeps the trim range
* r3: the PG's threshold inverter
XR3N rd xr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ PG threshold inverter
XR3P rd xr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87  $ as the PG

* ------------------------------------------------------------------------------------------
* pulse-start gates
* ------------------------------------------------------------------------------------------
* The PG's NAND3, rd on top of the stack where ref sits in the PG and the other two inputs
* high: its fall slows at ss and speeds up at ff as the pulse start does, which a plain
* inverter chain here did not (lead 120 / 151 / 96 ps at tt / ss / ff)
XRN1 rq  rd  ru1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PG NAND3, switching input on top
XRN2 ru1 vdd ru2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PG NAND3 stack
XRN3 ru2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PG NAND3 stack
* pull-ups: rd takes the wide one (db's in the PG), so rq resets early in REF low
XRP1 rq  rd  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=2 ad=0.435  as=0.435  pd=3.87 ps=3.87  $ wide pull-up: rq resets early in REF low
XRP2 rq  vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG NAND3 pull-up, held off
XRP3 rq  vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG NAND3 pull-up, held off
* lead trim: one PG w0 trim unit (5 fF gate) on rq makes ref_det 20 ps later at tt, and more
* at ss, as the NAND3's fall. With the three output units below it sets the fixed lead to the
* ring's PRC zero, 2.52 edges before the centre at tt, 2.43 at ss and 2.58 at ff
* (ring_inject.sp, current injector): one 10 fF unit put ff 26 ps late, none put ss 32 ps early
XRCL vss rq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output into about 35 fF (PPI and detector clocks, 16 fF of wire): three units of N 1.5 / P 3,
* whose gates also load rq. One wide device of 2.5 um fingers fell into a kit bin that ran
* this stage at half speed at ff_n40C_1v89
XONN ref_det rq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 m=3 mult=3 ad=0.3262 as=0.3262 pd=3.12 ps=3.12  $ three units into about 35 fF
XONP ref_det rq vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=2 m=3 mult=3 ad=0.6525 as=0.6525 pd=5.37 ps=5.37  $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------------------
* wires
* ------------------------------------------------------------------------------------------
cw_ra ra vss 1f    $ 10 um, ia to ib
cw_xr xr vss 1f    $ 10 um, as the PG's x
.ends tiavo_refbuf
