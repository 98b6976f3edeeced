* ------------------------------------------------------------------------------------------
* tiavo_refbuf.sp  reference receiver, PG tree driver, detector clock
* ------------------------------------------------------------------------------------------
* ref_det clocks the detector and the PPI. It must rise where the detector's pair crosses
* when the ring sits at the injection's PRC zero, about half an edge before the injn pulse
* centre, less the detector's own offset. ref_det comes from a copy of the whole PG: a copy
* of its width line on the same w0 w1 (R/2 with the PG's trim units, part of its C0 and its
* threshold inverter), then its NAND3, q buffer, single-to-differential stage and outputs,
* each output loaded by an injector gate. The copy moves by half of every width step.
* The copy is driven from the pad, not from ref_pg or ra. Through the receiver it leaves no
* lead to set, and a copy short enough to give the lead back no longer follows the corners
* (doc/notes/refbuf-det-tracking.md). The receiver's delay stays outside the copy, and the
* part of C0 sets how far the copy follows the width over the corners.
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
* ib drives about 130 fF (eight PGs, two logic cells, 28 fF of tree): 80 ps edges
XIBN ref_pg ra vss vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45  $ drives about 145 fF in 80 ps
XIBP ref_pg ra vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61  $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------------------
* half-time copy of the PG's width line, from the pad
* ------------------------------------------------------------------------------------------
* r1 trips on the pad edge as ia does. Its PMOS only resets the line, so it stays at 1x and
* r1 trips sooner. Half the PG's R on the PG's trim units moves ref_det by half of each width
* step. About a third of C0 (one w0 unit) makes the copy follow the width at sf and fs. The
* whole C0 followed it best but put ref_det 55 ps late at tt, and the lead units that would
* pay for it set ss against ff (doc/notes/refbuf-det-tracking.md)
XR1N rb ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ PG input inverter NMOS at 8x: the lead
XR1P rb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87  $ line reset only: 1x trips 12 ps sooner than 8x
XRRA rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.9  $ PG line resistor
XRRB rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.9  $ PG line resistor: R/2 with XRRA
XRC0 vss xr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a third of the PG's C0: follows the width at sf, fs
XRC1 rc1 xr rc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ PG w0 unit
XRC2 rc2 xr rc2 vss sky130_fd_pr__nfet_01v8 w=1   l=1.2 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ PG w1 unit
XRS1 rc1 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG switch at 2x
XRS2 rc2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG switch at 2x
XR3N rd xr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ PG threshold inverter
XR3P rd xr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87  $ PG threshold inverter

* ------------------------------------------------------------------------------------------
* copy of the PG's pulse start
* ------------------------------------------------------------------------------------------
XRN1 rq  rd  ru1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PG NAND3
XRN2 ru1 vdd ru2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PG NAND3
XRN3 ru2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PG NAND3
XRP1 rq  rd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG NAND3 ref pull-up
XRP2 rq  vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=2 ad=0.435  as=0.435  pd=3.87 ps=3.87  $ PG NAND3 db pull-up, held off
XRP3 rq  vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG NAND3 s pull-up, held off
* lead trim: two units on rq set the fixed lead and move ref_det about 1.5 times as far at ss as at tt
XRCL vss rq vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=1.26 nf=1 m=2 mult=2 ad=0.1334 as=0.1334 pd=1.5 ps=1.5  $ lead trim unit: l 1.26 centres ss against ff on the drawn ring
* q buffer
XRQ1N rqb rq  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PG q buffer
XRQ1P rqb rq  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PG q buffer
XRQ2N rqd rqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PG q buffer
XRQ2P rqd rqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ PG q buffer
* single-to-differential stage
XRSAN rp1 rqd vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ PG inverter
XRSAP rp1 rqd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ PG inverter
XRTGN rn1 vdd rqd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG pass gate
XRTGP rn1 vss rqd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ PG pass gate
XRXAN rp1 rn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG cross-coupled pair
XRXAP rp1 rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG cross-coupled pair
XRXBN rn1 rp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG cross-coupled pair
XRXBP rn1 rp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PG cross-coupled pair
* outputs, each loaded by the ring's injector gate
XRONN rinjn rn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PG injn output
XRONP rinjn rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ PG injn output
XROPN rinjp rp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PG injp output
XROPP rinjp rp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ PG injp output
XRIN vss rinjn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ ring NMOS injector gate
XRIP vdd rinjp vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ ring PMOS injector gate

* ------------------------------------------------------------------------------------------
* ref_det driver
* ------------------------------------------------------------------------------------------
* rinjp falls at the copy's pulse start. One wide device of 2.5 um fingers fell into a kit bin
* that ran at half speed at ff_n40C_1v89, so the driver is made of units
XONN ref_det rinjp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 m=2 mult=2 ad=0.3262 as=0.3262 pd=3.12 ps=3.12  $ two units into about 35 fF
XONP ref_det rinjp vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=2 m=2 mult=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37  $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------------------
* wires
* ------------------------------------------------------------------------------------------
cw_ra ra vss 1f    $ 10 um, ia to ib
cw_xr xr vss 1f    $ 10 um, as the PG's x
cw_rinjn rinjn vss 2.5f    $ 30 um, as an injection line
cw_rinjp rinjp vss 2.5f    $ 30 um, as an injection line

.ends tiavo_refbuf
