* tiavo_bias: constant-gm bias reference for the Tiavo ring (vbn, vbp)
*
* Ports: vdd vss en fast vbn vbp
*   en = 1 runs, en = 0 turns it off (vbn low, vbp high, no core current).
*   fast = 1 shorts the output RC filters (fast settle); fast = 0 leaves them filtering.
*   With en = 0 the vbn filter stays shorted, so vbn follows the core's off state.
*   vbn: gate voltage of an NMOS unit cell U (w=0.5 l=0.5) carrying Ib/32;
*   vbp: gate voltage of a PMOS unit cell Up (w=1.5 l=0.5) carrying Ib/32.
*   The ring's current DAC legs are U / Up multiples mirrored from these nodes.
*
* Core: beta multiplier (MN1 32 U diode, MN2 128 U with RB in its source, K = 4;
* PMOS mirror MP3 diode / MP4, 32 Up each). Ib = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L)1 RB^2)
* in strong inversion; the cells run in moderate inversion, so RB is set by simulation
* for about 1.9 uA a unit cell at typical (Ib near 60 uA; bias_settle.sp prints the unit-leg
* currents and the supply current). 32 units in the diodes keep 1/gm low: the ring's start
* kicks vbn/vbp through its mirror Cgd (doc/notes/bias-ring-kick.md).
* Start-up: st = en AND (vbnc low) turns MNST on, which pulls the PMOS gate x low until
* vbnc rises; the weak long pull-up MPS1 keeps st near vss in operation.
* Filters: RFN/RFP (xhigh_po) into MIM CFN/CFP plus the ring's mirror gates. vbn: RFN about
* 9.7 Mohm with 1 pF MIM + about 1.2 pF of NMOS gates, corner near 7 kHz (21 us); vbp: RFP
* 114 kohm with 1 pF + about 3.7 pF of PMOS gates, corner near 300 kHz. Transmission gates
* bypass RFP while fast = 1 and RFN while fast = 1 or en = 0.
* vbn carries most of the bias's noise into the ring, so only its corner sits below the
* 10 kHz edge of the jitter band. No MIM is added, so the bypassed core carries the same
* capacitance as with a 300 kHz filter and the ring's start and its kick's recovery stand.
*
* Devices: w is the finger width; a k-finger device is written nf=1 m=k mult=k (mult scales
* the kit's mismatch to the whole area). Junction areas from the finger count: k+1 diffusion
* strips, the drain takes the inner ones (0.29 um long: area 0.29 w, perimeter 0.58), an end
* strip is 0.46 um with its contact (0.46 w, perimeter w + 0.92); odd k gives one end strip to
* each terminal; the totals are divided by k for the m=k line.

.subckt tiavo_bias vdd vss en fast vbn vbp
* control inverters (logic level, minimum size)
XMNI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ en inverter, drives 3 small gates
XMPI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ 2x for equal edges
XMNI2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ fast inverter for the PMOS bypass gates
XMPI2 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ 2x for equal edges
* vbn bypass control: bypn = fast OR enb
XMNN1 bypnb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ NOR2, minimum
XMNN2 bypnb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ NOR2, minimum
XMPN1 nm fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ series pair, 2x
XMPN2 bypnb enb nm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ series pair, 2x
XMNI3 bypn bypnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ bypnb inverter
XMPI3 bypn bypnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ 2x for equal edges
* beta-multiplier core
XMN1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32  $ 32 U diode: vbnc is the ring's NMOS unit bias; 32 U keeps 1/gm low for the ring's kicks
XMN2 x vbnc s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07496 pd=0.29 ps=0.3077 m=128 mult=128  $ 128 U: K = 4 sets the gm ratio
XRB s2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.6  $ about 2.6 squares: legs 16 % above 3.0 squares, so the drawn ring reaches 665 MHz at ss
XMP3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32  $ 32 Up diode: x is the ring's PMOS unit bias
XMP4 vbnc x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32  $ 32 Up mirror into MN1
* off state (en = 0): PMOS gates high, NMOS gates low, vbp clamped, vbn through its bypass
XMPOFF x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ pulls x to vdd: core off
XMNOFF vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ pulls vbnc to vss: core off
XMPOFO vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ clamps the filtered vbp high; L 1: at L 0.15 its leakage through RFP moved vbp 0.27 mV at ss 125 C
* start-up: st high while en = 1 and vbnc below about 0.35 V
XMPS2 sm enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ start-up allowed only while en = 1
XMPS1 st vbnc sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ weak long pull-up: low trip point
XMNS1 st vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ pulls st low once vbnc is up
XMNS2 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ holds st low while en = 0
XMNST x st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.46 as=0.46 pd=1.92 ps=1.92  $ start-up kick: pulls the PMOS gates (pF with the ring) low in ns
* output filters and fast-settle bypass
XRFN1 vbnc rn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220  $ RFN, 6 x 220 um, about 9.7 Mohm: corner near 7 kHz with CFN + ring NMOS gates
XRFN2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220  $ RFN segment
XRFN3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220  $ RFN segment
XRFN4 rn3 rn4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220  $ RFN segment
XRFN5 rn4 rn5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=220  $ RFN segment
XRFN6 rn5 vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=220  $ RFN segment
XCFN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 0.97 pF MIM: the bypassed core carries the same load as with the 300 kHz filter
XMNBN vbn bypn vbnc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.46 as=0.46 pd=1.92 ps=1.92  $ bypass of RFN while fast = 1 or en = 0
XMPBN vbn bypnb vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.46 as=0.46 pd=1.92 ps=1.92  $ bypass of RFN, PMOS half
XMNDN vbn bypnb vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ half of MNBN: takes back the charge the bypass leaves on vbn as it opens
XMPDN vbn bypn vbn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ half of MPBN, as MNDN
XRFP x vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=20  $ about 114 kohm: filter corner with CFP + ring PMOS gates
XCFP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 0.97 pF MIM to vdd (PMOS gate reference)
XMNBP vbp fast x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.46 as=0.46 pd=1.92 ps=1.92  $ bypass of RFP while fast = 1
XMPBP vbp fastb x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.46 as=0.46 pd=1.92 ps=1.92  $ bypass of RFP, PMOS half
.ends tiavo_bias
