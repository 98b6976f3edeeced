* tiavo_refbuf: receiver of the 50 MHz reference, driver of the PG tree, detector clock tap.
*
* Ports: vdd vss ref_in ref_pg ref_det
*   ref_in   reference pin after the pad (off-chip source, 50 ohm, about 1 pF of pad):
*            one inverter gate, N 1.5 + P 3 um (about 7 fF).
*   ref_pg   = ref_in, rail to rail, drives the eight tiavo_pg ref inputs (each about 5.3 um of
*            gate), the kit inverter and buffer beside it (rclk, l_ref), this block's
*            replica and the tree wire: about 130 fF in all; 10-90% rise 83 ps at typical.
*            The eight PG taps are one net: their skew is the tree wire's only (0.2 ps for
*            the balanced tree of refbuf_tree.sp).
*   ref_det  rising edge at the ring's PRC zero: 0.64 edge (0.64 x T/8 = 133 ps at 600 MHz)
*            before the centre of the injection pulse of a PG at nominal trim (w = 10), about
*            75 ps after the pulse's rising edge. The bang-bang detector clocked here senses
*            the pair of edge p + 2, which crosses 0.64 edge before the pulse centre when the
*            loop sits at the stable zero of the ring's phase response (ring_inject.sp: 2.64
*            edges before the centre at tt, 2.57 at ss_125C, 2.66 at ff_n40C), so the
*            detector's 50% point is the injection's zero (design review R1).
*            The tap is a replica of the PG's width path (input inverter, an xhigh_po line,
*            the off trim unit, threshold inverters, NAND3 and a two-inverter output like the
*            PG's single-to-differential stage) with its RC cut to a stub (0.6 um of xhigh_po,
*            no capacitor): the gate chain sets the tap and moves with process, supply and
*            temperature as the PG's gates do; the PG's 11 kohm line is not followed, so the
*            tap drifts against the centre by -9 ps at ss_125C_1v71 and +20 ps at ff_n40C_1v89.
*            refbuf_tree.sp, det_vs_prc_zero_ps (against 0.64 edge): +2.9 tt, -6.6 ss,
*            +22.5 ff; against each corner's own PRC zero (0.57, 0.66 edge): -21.2 ss,
*            +26.7 ff. Drives tiavo_ppi's clock input and tiavo_bbpd's
*            strong-arm clock; the benches assume about 27 fF with the wire (ppi 1.84 um N +
*            1.84 um P gate, bbpd 2 um N tail + 4 x 0.42 um P resets, 16 fF of wire).
*            It does not follow the w1 w0 trim: at another trim the pulse centre moves by half
*            the width change (about 17.6 ps a trim step).
*
* Path:  ref_in -> ia -> ib = ref_pg
*        ref_pg -> r1 -> R (xhigh stub) -> xr -> r3 -> r4 -> NAND3 (two
*        inputs tied high) -> r5 -> r6 = ref_det
*
* Device count: 19 transistors (4 receiver, 15 replica), 1 NMOS gate capacitor, 1 poly resistor.
*
* Junction geometry: each finger of width Wf = w/nf has diffusion strips 0.29 um long (shared
* inner strips and end strips, contact included); each side gets (nf+1)/2 strips, so
* ad = as = (nf+1)/2 * Wf * 0.29 um^2 and pd = ps = (nf+1)/2 * 2 * (Wf + 0.29) um.
* Lengths and widths in um (the kit's scale=1u).

.subckt tiavo_refbuf vdd vss ref_in ref_pg ref_det

* --- receiver: two inverters, fanout about 4 each
* ia: N 1.5 / P 3 (about 6 fF on a 1 pF pad), fanout 5 into ib; squares the 200 ps input edge
XIAN ra ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3262 as=0.3262 pd=3.12 ps=3.12
XIAP ra ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
* ib: tree driver, N 8 / P 16 into about 130 fF (eight PG inputs, two logic cells, the replica,
* 28 fF of tree): 10-90% edges about 80 ps at typical, so the eight pulse starts see a sharp ref
XIBN ref_pg ra vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XIBP ref_pg ra vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* --- ref_det replica of the PG width path (sizes as in tiavo_pg unless said)
* r1: the PG's input inverter
XR1N rb ref_pg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1P rb ref_pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
* delay line stub: the PG's xhigh_po (w 0.69), cut from 3.8 um (about 11 kohm) to 0.6 um (the
* kit's lmin is 0.5; about 1.8 kohm with the heads) and its gate capacitor (w 1.5 l 0.48, 6 fF)
* removed, so that ref_det rises 0.64 edge before the pulse centre: with the full chain kept,
* the RC is the only term that can give the 130 ps. Length set by deck refbuf_tree.sp at
* typical (det_vs_prc_zero_ps = +2.9; 1.0 um gives +9.3)
XRR rb xr vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.6
* the PG's off trim unit (w0 = 0 at nominal): its capacitor and open switch, for the same
* parasitic on the line
XRC1 rc1 xr rc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS1 rc1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r3, r4: the PG's threshold inverters
XR3N rd xr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3P rd xr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
XR4N rdb rd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4P rdb rd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* the PG's NAND3 with the ref and s inputs tied high (as they stand at the pulse end)
XRN1 rq  vdd ru1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRN2 ru1 rdb ru2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRN3 ru2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRP2 rq  rdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
* r5: as the PG's single-to-differential inverter
XR5N rp rq vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XR5P rp rq vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* r6: output driver into about 30 fF (ppi clock, bbpd clock, wire): N 1.5 / P 3 (two fingers)
XR6N ref_det rp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.3262 as=0.3262 pd=3.12 ps=3.12
XR6P ref_det rp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37

* wires inside the cell
cw_ra ra vss 1f     $ 10 um, ia to ib
cw_xr xr vss 1f     $ 10 um, as the PG's x
.ends tiavo_refbuf
