* tiavo_div8 -- divide-by-8 prescaler of the ring clock (DIV8 for the logic's Gray counter)
*
* Ports: vdd vss clk out
*   clk  ring node (ph_k), 450-780 MHz, swing from 0.3-1.5 V up to rail to rail
*   out  clk/8, rail to rail, drives one sky130_fd_sc_hd__buf_1 (A pin)
*
* Structure: an input inverter restores the ring swing (ck0 = NOT clk); three TSPC
* divide-by-2 stages follow (true single-phase clock flip-flop of J. Yuan and
* C. Svensson, "High-speed CMOS circuit technique", IEEE JSSC 1989; nine devices, its inverted output q fed back to its data input). Each stage toggles q on the
* rising edge of its clock: stage 1 on ck0 (falling edge of clk), stage 2 on q1, stage 3 on
* q2; out = q3. Per stage (clock c, output q):
*   pre-stage   xa: MPa (g q) + MPb (g c) over MNa (g q)     n1 = NOT q while c is low
*   precharge   n2: MPc (g c) over MNb (g n1) + MNc (g c)     n2 = 1 while c low, NOT n1 at c rise
*   output      q : MPd (g n2) over MNd (g c) + MNe (g n2)    q  = NOT n2 at c rise, held while c low
*
* Start-up: there is no reset. The stages start in whatever state the supply ramp leaves
* (each of n1, n2, q anywhere between the rails). The loop is not a latch: one low phase of c
* sets n2 = 1 and n1 = NOT q, the next rising edge writes q = NOT q, so after one clock cycle
* every stage is a valid toggle flip-flop whatever its start. The phase of out against clk is
* therefore arbitrary (one of 8), which the frequency counter ignores. Deck
* benches/blocks/div8_count.sp starts three copies from all-low, all-high and mid-rail
* internal nodes.
*
* Devices: kit sky130_fd_pr__nfet_01v8 / __pfet_01v8, l = 0.15 um (speed). The longest hold of
* a dynamic node is half a stage-3 clock period, 6.7 ns at 300 MHz in; div8_count.sp divides
* correctly at 300 MHz at ss_125C_1v71, where leakage is highest among the corners run.
* Junction areas from the finger count: nf+1 diffusion strips, inner strips 0.29 um long
* (shared between two fingers), end strips 0.46 um (0.29 um plus a 0.17 um contact); drain on
* the inner strips first; perimeters leave out the gate edge (BSIM4 permod = 1).
* Wire loads: cw_* capacitors, 0.1 fF per um of minimum-width metal 1 (with fringe) per the
* estimated length written beside each.

.subckt tiavo_div8 vdd vss clk out
* input inverter: load on the ring node 1.7 fF (div8_cin_ff, limit 4 fF); switching point
* near mid-rail (P/N = 2 in width) so a 0.3-1.5 V swing centred near vdd/2 is restored.
XMPI ck0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; 2x N width: mid-rail threshold; drives stage-1 clock gates (~3 fF)
XMNI ck0 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum width that keeps the ring-node load under 4 fF
cw_ck0 ck0 vss 0.5f $ 5 um from input inverter to the four stage-1 clock gates

* stage 1 (600 MHz clock, up to 1.2 GHz): the fast one
XMPA1 xa1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; stacked P pre-stage: 2x width to charge n1 within a half cycle
XMPB1 n11 ck0 xa1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; in the same stack as MPA1
XMNA1 n11 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum: discharges n1 alone, no stack
XMPC1 n21 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; precharge of n2: single device, half a cycle to do it
XMNB1 n21 n11 xb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; evaluate stack (2 high): sets clk-to-q
XMNC1 xb1 ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; evaluate stack foot
XMPD1 q1 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; q rise: drives stage-2 clock gates plus own data gates (~5 fF)
XMND1 q1 ck0 xc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; q fall stack
XMNE1 xc1 n21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; q fall stack foot
cw_q1 q1 vss 0.5f $ 5 um to stage 2

* stage 2 (300 MHz clock)
XMPA2 xa2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; as stage 1
XMPB2 n12 q1 xa2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; as stage 1
XMNA2 n12 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMPC2 n22 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMNB2 n22 n12 xb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMNC2 xb2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMPD2 q2 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; drives stage-3 clock gates
XMND2 q2 q1 xc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMNE2 xc2 n22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
cw_q2 q2 vss 0.5f $ 5 um to stage 3

* stage 3 (150 MHz clock); out = q3
XMPA3 xa3 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; as stage 1
XMPB3 n13 q2 xa3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; as stage 1
XMNA3 n13 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMPC3 n23 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMNB3 n23 n13 xb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMNC3 xb3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMPD3 out n23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  ; drives the buf_1 input (~2.4 fF) and 10 um of wire
XMND3 out q2 xc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
XMNE3 xc3 n23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  ; minimum
cw_out out vss 1f $ 10 um to the buf_1 of the logic interface
.ends tiavo_div8
