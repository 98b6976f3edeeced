* tiavo_outbuf -- CLK_OUT driver: differential-to-CMOS stage and tapered inverter chain
*
* Ports: vdd vss inp inn out
*   inp, inn  a complementary ring pair (ph_k, ph_k+4), 600 MHz (450-780 MHz), swing from
*             0.3-1.5 V up to rail to rail
*   out       CLK_OUT, rail to rail into 200 fF, high while V(inp) > V(inn)
*
* Structure: a self-biased complementary differential amplifier (M. Bazes, "Two novel fully
* complementary self-biased CMOS differential amplifiers", IEEE JSSC 1991): NMOS and PMOS
* input pairs share tail devices whose gates sit on the bias-side drain nb; it switches at the
* crossing of inp and inn whatever their common mode, which keeps the duty at 50% when the
* ring's swing is not centred on an inverter threshold. Its output na (low while inp > inn)
* feeds three inverters, each 4 to 4.5x the last, into the 200 fF load.
*
* Devices: kit sky130_fd_pr__nfet_01v8 / __pfet_01v8, l = 0.15 um. Junction areas from the
* finger count: nf+1 diffusion strips, inner strips 0.29 um long (shared by two fingers),
* end strips 0.46 um (0.29 um plus a 0.17 um contact); the drain takes the inner strips;
* perimeters leave out the gate edge (BSIM4 permod = 1). Wire loads: cw_* capacitors,
* 0.1 fF per um of metal with fringe, the estimated length beside each.

.subckt tiavo_outbuf vdd vss inp inn out
* differential-to-CMOS stage
XMN1 na inp tn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.276 as=0.276 pd=1.52 ps=1.52  ; input pair N: with MP1, 2.6 fF on the ring node (cin_inp_ff; limit 4)
XMP1 na inp tp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.552 as=0.552 pd=2.12 ps=2.12  ; input pair P: 2x N for a mid-rail crossing
XMN2 nb inn tn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.276 as=0.276 pd=1.52 ps=1.52  ; mirror of MN1 so that inp and inn load the ring alike
XMP2 nb inn tp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.552 as=0.552 pd=2.12 ps=2.12  ; mirror of MP1
XMN3 tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.92 pd=0.58 ps=3.84  ; N tail: self-biased from nb; ~3x the pair so the pair sets the current
XMP3 tp nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.84 pd=0.58 ps=5.84  ; P tail: 2x the N tail
cw_na na vss 0.3f $ 3 um to the first inverter
* dummy gate load on inn: the inp pair sees the Miller charge of na, the inn pair only the
* small swing of nb; these two MOS capacitors bring inn up to inp (deck outbuf_duty.sp prints both)
XMCN vss inn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; NMOS capacitor, on while inn is high
XMCP vdd inn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; PMOS capacitor, on while inn is low
* tapered chain, fan-out 4 to 4.5 a stage
XMP4 nc na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.46 as=0.46 pd=1.92 ps=1.92  ; first inverter: light load on na (~2.5 fF)
XMN4 nc na vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.276 as=0.276 pd=1.52 ps=1.52  ; P/N 1.7: threshold a little below mid-rail, centres the duty (na rises slower than it falls)
XMP5 nd nc vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=2.024 pd=0.58 ps=6.24  ; x4.1 of the first inverter
XMN5 nd nc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=2 ad=0.319 as=1.012 pd=0.58 ps=4.04  ; x4.1, P/N 2
XMP6 out nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=4.475 pd=2.32 ps=8.58  ; x4.5: 20-80% rise 100 ps into 200 fF at ss (limit 150)
XMN6 out nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=3.025 pd=1.16 ps=7.42  ; x4.5, P/N 2: fall 83 ps at ss
cw_out out vss 2f $ 20 um of output strap to the pin (the 200 fF pin load is outside)
.ends tiavo_outbuf
