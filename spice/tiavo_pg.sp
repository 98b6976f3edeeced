* tiavo_pg: injection pulse generator, one per ring edge (eight in the core).
*
* Ports: vdd vss ref sel w0 w1 injn injp
*   ref   50 MHz reference from tiavo_refbuf (ref_pg), rail to rail.
*   sel   one-hot pointer bit from the logic (sky130_fd_sc_hd output); retimed here by a latch
*         transparent while ref is low, so a change while ref is high waits for ref low.
*   w1 w0 2-bit width trim (static): 00 shortest, 10 nominal (about T/4 = 417 ps), 11 longest.
*   injn  active-high pulse (idle 0) to the ring's NMOS injector gate.
*   injp  active-low pulse (idle vdd) to the ring's PMOS injector gate, aligned with injn.
*
* Function: injn = ref AND NOT ref_delayed AND sel_latched ("REF AND NOT REF-delayed").
*   ref -> i1 -> refb -> R (xhigh_po) -> x (NMOS gate C, trim caps) -> i3 -> d -> i4 -> db
*   sel -> pass-gate latch (open while ref low) -> s
*   q = NAND3(ref, db, s): low from the rising edge of ref until db falls (the pulse)
*   q -> two inverters -> qd -> single-to-differential stage: pass gate (n1 = qd) and inverter
*        (p1 = NOT qd) with a weak cross-coupled pair n1/p1 that makes them switch together;
*        output inverters give injn = NOT n1 and injp = NOT p1. The pair cannot reach q, so
*        the cell has one idle state while ref is low (benches/blocks/pg_idle.sp).
* The width is the RC delay of x to i3's threshold plus i3, i4 and the NAND3's rise, less the
* NAND3's fall, plus the S/D stretch. The capacitors are thin-oxide NMOS gates: the kit's MIM
* corner (cap_high) goes with ss and res_high, so an MIM line spread 1.67x between ss_125C and
* ff_n40C (xhigh_po has no temperature coefficient in ngspice: its body is a voltage-dependent
* expression); with gate capacitors the nominal width spreads 1.23x (pg_width.sp).
* Trim: unit gate capacitors C1 (w0) and C2 = 2 x C1 (w1), each grounded by an NMOS switch;
* about 35 ps a step. Nominal 10 = C0 + C2.
*
* The latch is dynamic: s must hold only from the rising edge of ref to the end of the pulse
* (under 1 ns); after that db low holds q high whatever s does, and when ref falls q is held
* high by ref itself before the latch opens. If ref stops high, s floats but cannot start a
* pulse (that needs a rising ref). Timing for the logic: sel must be settled before ref_pg
* rises (deck pg_width.sp sets it 1 ns before) and must not change in the ~50 ps after it
* (the pass gate's NMOS closes one inverter delay after ref rises); a change later during ref
* high waits for the next ref low.
*
* Loads presented: ref about 5.3 um of gate (i1 N 1 + P 2, latch PMOS 0.42, NAND3 NMOS 1.5 and
* PMOS 0.42), about 8 fF; sel one pass gate (0.42 + 0.42 um diffusion, about 1 fF plus s);
* w0, w1 one minimum NMOS gate each (about 0.7 fF).
* Outputs drive the ring's injector gates (NMOS w 1.5 on injn, PMOS w 3 on injp) plus wire.
*
* Device count: 32 transistors, 3 NMOS gate capacitors, 1 poly resistor.
*
* Junction geometry: each finger of width Wf = w/nf has diffusion strips 0.29 um long (shared
* inner strips and end strips, contact included); each side gets (nf+1)/2 strips, so
* ad = as = (nf+1)/2 * Wf * 0.29 um^2 and pd = ps = (nf+1)/2 * 2 * (Wf + 0.29) um.
* Lengths and widths in um (the kit's scale=1u).

.subckt tiavo_pg vdd vss ref sel w0 w1 injn injp

* --- input inverter: refb drives the RC line and the latch's NMOS clock. NMOS 1.0: its
* on-resistance (about 1.5 kohm) is small against the 12 kohm line, so the width follows the
* poly R; PMOS 2.0 (two fingers) resets x as fast when ref falls.
XI1N refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87

* --- sel latch: pass gate open while ref is low (NMOS on refb, PMOS on ref); s holds on its
* gate capacitance while ref is high. Minimum devices: sel is a quasi-static logic output.
XLN s refb sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP s ref  sel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- width delay line: xhigh_po 2 kohm/sq, w 0.69 (matches better than 0.35), about 12 kohm;
* l 3.9 keeps trim 00 above 0.18 T at ff_n40C_1v89 with the q buffer in the path
XR1 refb x vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.9
* Capacitors are NMOS gate capacitors (gate on x, channel in inversion while x > 0.6 V, which
* covers the whole fall to the threshold): the kit's MIM goes 15% high at ss together with the
* poly, widening the corner spread, while the thin-oxide capacitance moves a few %.
* C0: w 1.5 l 1.1 (about 14 fF with C2 sets the nominal width)
XC0 vss x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* trim units: w 0.5 l 1.2 (about 5 fF, one 35 ps step) on w0, w 1.0 l 1.2 (two steps) on w1
XC1 c1 x c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2 c2 x c2 vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim switches: minimum NMOS; on-resistance x 5-10 fF is under 30 ps, small against the RC
XS1 c1 w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 c2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- threshold inverter on x (d = ref delayed) and its inverter (db). i3 N 1 / P 2: a faster
* threshold on the slow x edge (its gate, about 3 fF, is part of the line's C); i4 N 0.84 /
* P 1.68 drives the NAND3's db gates (3.5 um) in about 40 ps
XI3N d x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P d x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
XI4N db d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4P db d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* --- NAND3: q = NOT (ref AND db AND s), the pulse, active low. NMOS stack with ref (the
* last to switch, the pulse start) next to the output so the nodes below it are discharged.
* NMOS 1.5 each: three in series pull q down (pulse start) in about 60 ps. Only the db PMOS
* (2.0, the pulse end) is timed; the ref and s PMOS are minimum: ref's only resets q when ref
* falls and s is static, so ref carries little gate load (eight PGs share the refbuf).
XNN1 q  ref u1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNN2 u1 db  u2  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNN3 u2 s   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNP1 q  ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP2 q  db  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
XNP3 q  s   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- q buffer: two inverters between q and the single-to-differential stage. Without them
* the pair dragged q through the pass gate while ref was low, against q's minimum ref and s
* pull-ups, and a PG could stay with both injectors on (R31). qd is driven whatever the pair does
XQ1N qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast pulse end: 0.42 put trim 11 at 0.32 T at ss
XQ1P qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small load on q
XQ2N qd qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the S/D stage (about 8 fF)
XQ2P qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4x the pair's NMOS on n1: qd is never dragged

* --- single-to-differential: p1 = NOT qd by inverter, n1 = qd by pass gate (same delay).
* Pass gate N 0.42 / P 1.68 (the wide PMOS carries the pulse-end rise of n1). The inverter
* PMOS sets the pulse-start skew: at 1.28 um p1 rose late at fs_125C_1v71 and injp crossed
* 10.11 ps after injn. At 1.68 um pg_width.sp reads 3.62, 3.84 and 3.14 ps at tt, ss and ff,
* 4.62 ps at fs and -4.48 ps at sf: no width of it puts both skewed corners under 4 ps
XSAN p1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ pulse-end fall of p1
XSAP p1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ p1 rises with n1 at fs
XTGN n1 vdd qd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP n1 vss qd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* cross-coupled pair, minimum devices (under half the inverter's strength): pulls the later
* of n1, p1 onto the earlier without holding the pulse back
XXAN p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAP p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBN n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXBP n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverters, N 0.84 / P 1.68: injn drives the NMOS injector gate (w 1.5) plus wire,
* about 8 fF; injp the PMOS injector gate (w 3) plus wire, about 10 fF: edges near 40 ps
XONN injn n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XONP injn n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XOPN injp p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOPP injp p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wires inside the cell: x spans the poly resistor end to the gate capacitors (about 10 um)
cw_x x vss 1f
.ends tiavo_pg
