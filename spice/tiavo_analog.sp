* tiavo_core: the Tiavo analog core, the eight blocks wired as in the architecture, with the
* kit sky130_fd_sc_hd cells at the logic interface. Included by the loop bench; never a signoff
* cell (a listed parent would hide its children).
*
* Ports
*   vdda vddd vss      analog supply, logic-interface supply, ground
*   ref_in             50 MHz reference pin (after its source impedance and pad)
*   clk_out            CLK_OUT (the bench loads it with 200 fF)
*   l_*                logic side: inputs from tiavo_ctrl (before the interface buffers) and
*                      outputs to it (after them)
*
* Ring taps: outbuf reads the pair (ph0, ph4); bbpd the fixed pair (ph2, ph6); div8 reads ph1;
* ppi reads all eight. Dummy input loads (section "equal loading") give every ph node the same
* load, so that edge spacing is the ring's own.
.subckt tiavo_core vdda vddd vss ref_in clk_out
+ l_band0 l_band1 l_band2 l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6 l_dac7 l_dac8 l_dac9
+ l_sel0 l_sel1 l_sel2 l_sel3 l_sel4 l_sel5 l_sel6 l_sel7 l_w0 l_w1
+ l_ppi_en l_ring_en l_bias_en l_bias_fast
+ l_ref l_div8 l_early l_ppi0 l_ppi1 l_ppi2 l_ppi3 l_ppi4 l_ppi5 l_ppi6 l_ppi7

* --- logic interface: tiavo_ctrl outputs enter through kit buffers (one buf_1 a line) ---
xib0 l_band0 vss vss vddd vddd b0 sky130_fd_sc_hd__buf_1
xib1 l_band1 vss vss vddd vddd b1 sky130_fd_sc_hd__buf_1
xib2 l_band2 vss vss vddd vddd b2 sky130_fd_sc_hd__buf_1
xid0 l_dac0 vss vss vddd vddd d0 sky130_fd_sc_hd__buf_1
xid1 l_dac1 vss vss vddd vddd d1 sky130_fd_sc_hd__buf_1
xid2 l_dac2 vss vss vddd vddd d2 sky130_fd_sc_hd__buf_1
xid3 l_dac3 vss vss vddd vddd d3 sky130_fd_sc_hd__buf_1
xid4 l_dac4 vss vss vddd vddd d4 sky130_fd_sc_hd__buf_1
xid5 l_dac5 vss vss vddd vddd d5 sky130_fd_sc_hd__buf_1
xid6 l_dac6 vss vss vddd vddd d6 sky130_fd_sc_hd__buf_1
xid7 l_dac7 vss vss vddd vddd d7 sky130_fd_sc_hd__buf_1
xid8 l_dac8 vss vss vddd vddd d8 sky130_fd_sc_hd__buf_1
xid9 l_dac9 vss vss vddd vddd d9 sky130_fd_sc_hd__buf_1
xis0 l_sel0 vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_1
xis1 l_sel1 vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_1
xis2 l_sel2 vss vss vddd vddd sel2 sky130_fd_sc_hd__buf_1
xis3 l_sel3 vss vss vddd vddd sel3 sky130_fd_sc_hd__buf_1
xis4 l_sel4 vss vss vddd vddd sel4 sky130_fd_sc_hd__buf_1
xis5 l_sel5 vss vss vddd vddd sel5 sky130_fd_sc_hd__buf_1
xis6 l_sel6 vss vss vddd vddd sel6 sky130_fd_sc_hd__buf_1
xis7 l_sel7 vss vss vddd vddd sel7 sky130_fd_sc_hd__buf_1
* w0 and w1 fan out to eight PGs: buf_2
xiw0 l_w0 vss vss vddd vddd w0 sky130_fd_sc_hd__buf_2
xiw1 l_w1 vss vss vddd vddd w1 sky130_fd_sc_hd__buf_2
xipe l_ppi_en vss vss vddd vddd ppi_en sky130_fd_sc_hd__buf_1
xire l_ring_en vss vss vddd vddd ring_en sky130_fd_sc_hd__buf_1
xibe l_bias_en vss vss vddd vddd bias_en sky130_fd_sc_hd__buf_1
xibf l_bias_fast vss vss vddd vddd bias_fast sky130_fd_sc_hd__buf_1

* --- logic interface: block outputs into tiavo_ctrl through kit buffers ---
xor ref_pg vss vss vddd vddd l_ref sky130_fd_sc_hd__buf_1
xod div8 vss vss vddd vddd l_div8 sky130_fd_sc_hd__buf_1
xoe early vss vss vddd vddd l_early sky130_fd_sc_hd__buf_1
xoq0 q0 vss vss vddd vddd l_ppi0 sky130_fd_sc_hd__buf_1
xoq1 q1 vss vss vddd vddd l_ppi1 sky130_fd_sc_hd__buf_1
xoq2 q2 vss vss vddd vddd l_ppi2 sky130_fd_sc_hd__buf_1
xoq3 q3 vss vss vddd vddd l_ppi3 sky130_fd_sc_hd__buf_1
xoq4 q4 vss vss vddd vddd l_ppi4 sky130_fd_sc_hd__buf_1
xoq5 q5 vss vss vddd vddd l_ppi5 sky130_fd_sc_hd__buf_1
xoq6 q6 vss vss vddd vddd l_ppi6 sky130_fd_sc_hd__buf_1
xoq7 q7 vss vss vddd vddd l_ppi7 sky130_fd_sc_hd__buf_1

* --- analog blocks ---
xbias vdda vss bias_en bias_fast vbn vbp tiavo_bias
xref vdda vss ref_in ref_pg ref_det w0 w1 tiavo_refbuf
* the bbpd retimes on REF low: rclk is REF inverted (one kit inverter beside the detector)
xrclk ref_pg vss vss vdda vdda rclk sky130_fd_sc_hd__inv_1
xpg0 vdda vss ref_pg sel0 w0 w1 injn0 injp0 tiavo_pg
xpg1 vdda vss ref_pg sel1 w0 w1 injn1 injp1 tiavo_pg
xpg2 vdda vss ref_pg sel2 w0 w1 injn2 injp2 tiavo_pg
xpg3 vdda vss ref_pg sel3 w0 w1 injn3 injp3 tiavo_pg
xpg4 vdda vss ref_pg sel4 w0 w1 injn4 injp4 tiavo_pg
xpg5 vdda vss ref_pg sel5 w0 w1 injn5 injp5 tiavo_pg
xpg6 vdda vss ref_pg sel6 w0 w1 injn6 injp6 tiavo_pg
xpg7 vdda vss ref_pg sel7 w0 w1 injn7 injp7 tiavo_pg
xring vdda vss ring_en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ injn0 injn1 injn2 injn3 injn4 injn5 injn6 injn7 injp0 injp1 injp2 injp3 injp4 injp5 injp6 injp7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
xppi vdda vss ref_det ppi_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 q4 q5 q6 q7 tiavo_ppi
xbbpd vdda vss ref_det ph2 ph6 rclk early tiavo_bbpd
xdiv vdda vss ph1 div8 tiavo_div8
xout vdda vss ph0 ph4 clk_out tiavo_outbuf

* --- estimated wire loads ---
* ring taps: about 40 um of metal 1/2 from the ring to the readers, 0.08 fF/um
cw_ph0 ph0 vss 3f
cw_ph1 ph1 vss 3f
cw_ph2 ph2 vss 3f
cw_ph3 ph3 vss 3f
cw_ph4 ph4 vss 3f
cw_ph5 ph5 vss 3f
cw_ph6 ph6 vss 3f
cw_ph7 ph7 vss 3f
* ref_pg: balanced tree to eight PGs, about 300 um
cw_refpg ref_pg vss 25f
* ref_det: to eight PPI flops and the detector, about 200 um
cw_refdet ref_det vss 16f
* injection lines, PG to ring, about 30 um each
cw_injn0 injn0 vss 2.5f
cw_injn1 injn1 vss 2.5f
cw_injn2 injn2 vss 2.5f
cw_injn3 injn3 vss 2.5f
cw_injn4 injn4 vss 2.5f
cw_injn5 injn5 vss 2.5f
cw_injn6 injn6 vss 2.5f
cw_injn7 injn7 vss 2.5f
cw_injp0 injp0 vss 2.5f
cw_injp1 injp1 vss 2.5f
cw_injp2 injp2 vss 2.5f
cw_injp3 injp3 vss 2.5f
cw_injp4 injp4 vss 2.5f
cw_injp5 injp5 vss 2.5f
cw_injp6 injp6 vss 2.5f
cw_injp7 injp7 vss 2.5f
* CLK_OUT: about 100 um to the pin
cw_clkout clk_out vss 8f

* --- equal loading of the ring nodes ---
* Each reader's input devices are copied onto the nodes it does not read, so every ph node
* carries one div8 input inverter, one outbuf input pair, one bbpd tracking switch and its
* PPI flops (tiavo_ppi reads all eight). Gate-only dummies: drains and sources on the rail.
* div8 input (nfet 0.42 / pfet 0.84, L 0.15) on every node but ph1
xdd0n vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd0p vdda ph0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
xdd2n vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd2p vdda ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
xdd3n vss ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd3p vdda ph3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
xdd4n vss ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd4p vdda ph4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
xdd5n vss ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd5p vdda ph5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
xdd6n vss ph6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd6p vdda ph6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
xdd7n vss ph7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 input copy
xdd7p vdda ph7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 input copy
* outbuf input (nfet 0.6 / pfet 1.2, L 0.15) on every node but ph0 and ph4
xdo1n vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outbuf input copy
xdo1p vdda ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ outbuf input copy
xdo2n vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outbuf input copy
xdo2p vdda ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ outbuf input copy
xdo3n vss ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outbuf input copy
xdo3p vdda ph3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ outbuf input copy
xdo5n vss ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outbuf input copy
xdo5p vdda ph5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ outbuf input copy
xdo6n vss ph6 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outbuf input copy
xdo6p vdda ph6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ outbuf input copy
xdo7n vss ph7 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ outbuf input copy
xdo7p vdda ph7 vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ outbuf input copy
* bbpd tracking switch (nfet_lvt 0.42 + pfet 0.42, on) into a 1 fF hold node, on every node
* but ph2 and ph6
xdb0n dh0 vdda ph0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
xdb0p dh0 vss ph0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
cdh0 dh0 vss 1f
xdb1n dh1 vdda ph1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
xdb1p dh1 vss ph1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
cdh1 dh1 vss 1f
xdb3n dh3 vdda ph3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
xdb3p dh3 vss ph3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
cdh3 dh3 vss 1f
xdb4n dh4 vdda ph4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
xdb4p dh4 vss ph4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
cdh4 dh4 vss 1f
xdb5n dh5 vdda ph5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
xdb5p dh5 vss ph5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
cdh5 dh5 vss 1f
xdb7n dh7 vdda ph7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
xdb7p dh7 vss ph7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd switch copy
cdh7 dh7 vss 1f
.ends tiavo_core
