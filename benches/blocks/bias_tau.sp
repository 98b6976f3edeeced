Tiavo bias: time constants of the filtered vbn and vbp with the ring's legs
* ============================================================================================
* bias_tau.sp   filtered bias time constants, fast low
* ============================================================================================
* Run: benches/blocks/run.sh benches/blocks/bias_tau.sp [CORNER]
* tiavo_bias loaded by the replica of every current leg of the ring and of its injection
* reference that bias_step.sp holds (rails at vbot 0.33 V and vtop vdd - 0.45 V), at band
* and code (the caller gives the ring's 600 MHz code). fast falls at 1.1 us, and at 3 us a
* 5 fC pulse goes into vbn (one run) or vbp (another). Each is read against a run without
* the pulse, and a line through log|dv| over the read times gives tau_vbn_us (5 to 40 us
* after the pulse) and tau_vbp_us (0.2 to 2 us). fit_err_pct is the largest distance of a
* read point from its line, in percent of dv.
.option method=trap
.param band = 0
.param code = 512
.param qn_on = 0
.param qp_on = 0
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}
Vsup vdd 0 {vdd}

* ---- ideal levels into kit buffers
Vpen pen_i 0 PWL(0 0 0.1u 0 {0.1u + 50p} {vdd})
Vpfa pfast_i 0 PWL(0 {vdd} 1.1u {vdd} {1.1u + 50p} 0)
Vb0 b0_i 0 {vdd*bit(band,0)}
Vb1 b1_i 0 {vdd*bit(band,1)}
Vb2 b2_i 0 {vdd*bit(band,2)}
Vd0 d0_i 0 {vdd*bit(code,0)}
Vd1 d1_i 0 {vdd*bit(code,1)}
Vd2 d2_i 0 {vdd*bit(code,2)}
Vd3 d3_i 0 {vdd*bit(code,3)}
Vd4 d4_i 0 {vdd*bit(code,4)}
Vd5 d5_i 0 {vdd*bit(code,5)}
Vd6 d6_i 0 {vdd*bit(code,6)}
Vd7 d7_i 0 {vdd*bit(code,7)}
Vd8 d8_i 0 {vdd*bit(code,8)}
Vd9 d9_i 0 {vdd*bit(code,9)}
Xupen pen_i 0 0 vdd vdd pen sky130_fd_sc_hd__buf_1
Xupfa pfast_i 0 0 vdd vdd pfast sky130_fd_sc_hd__buf_1
Xub0 b0_i 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1
Xub1 b1_i 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
Xub2 b2_i 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
Xud0 d0_i 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
Xud1 d1_i 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
Xud2 d2_i 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
Xud3 d3_i 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
Xud4 d4_i 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
Xud5 d5_i 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
Xud6 d6_i 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_1
Xud7 d7_i 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_1
Xud8 d8_i 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_1
Xud9 d9_i 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_1

* ---- charge pulses, 0.5 uA for 10 ns
Iqn 0 vbn PULSE(0 {0.5u*qn_on} 3u 1n 1n 9n 1)
Iqp 0 vbp PULSE(0 {0.5u*qp_on} 3u 1n 1n 9n 1)

* ============================================================================================
* Bias with the replica of the ring's legs
* ============================================================================================
Xpbias vdd 0 pen pfast vbn vbp tiavo_bias
Vbot vbot 0 0.33
Vtop vtop 0 {vdd - 0.45}

* bit inverters, as in tiavo_ring
XMNI_b0 b0_b b0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_b0 b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_b1 b1_b b1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_b1 b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_b2 b2_b b2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_b2 b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d0 d0_b d0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d0 d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d1 d1_b d1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d1 d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d2 d2_b d2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d2 d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d3 d3_b d3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d3 d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d4 d4_b d4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d4 d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d5 d5_b d5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d5 d5_b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d6 d6_b d6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d6 d6_b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d7 d7_b d7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34
XMPI_d7 d7_b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76
XMNI_d8 d8_b d8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1932 pd=0.29 ps=1.34 m=2 mult=2
XMPI_d8 d8_b d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.1218 as=0.3864 pd=0.29 ps=1.76 m=2 mult=2
XMNI_d9 d9_b d9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1271 pd=0.29 ps=0.815 m=4 mult=4
XMPI_d9 d9_b d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.1218 as=0.2541 pd=0.29 ps=1.025 m=4 mult=4

* base and band legs
XMNL_base nl_base vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07513 pd=0.29 ps=0.3088 m=120 mult=120
XMNW_base vbot vdd nl_base 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07513 pd=0.29 ps=0.3088 m=120 mult=120
XMPL_base pl_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2254 pd=0.29 ps=0.3255 m=120 mult=120
XMPW_base vtop 0 pl_base vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2254 pd=0.29 ps=0.3255 m=120 mult=120
XMNL_band0 nl_band0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64
XMNW_band0 vbot b0 nl_band0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64
XMPL_band0 pl_band0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64
XMPW_band0 vtop b0_b pl_band0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64
XMNL_band1 nl_band1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07496 pd=0.29 ps=0.3077 m=128 mult=128
XMNW_band1 vbot b1 nl_band1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07496 pd=0.29 ps=0.3077 m=128 mult=128
XMPL_band1 pl_band1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2249 pd=0.29 ps=0.3233 m=128 mult=128
XMPW_band1 vtop b1_b pl_band1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2249 pd=0.29 ps=0.3233 m=128 mult=128
XMNL_band2 nl_band2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07373 pd=0.29 ps=0.2988 m=256 mult=256
XMNW_band2 vbot b2 nl_band2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07373 pd=0.29 ps=0.2988 m=256 mult=256
XMPL_band2 pl_band2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2212 pd=0.29 ps=0.3066 m=256 mult=256
XMPW_band2 vtop b2_b pl_band2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2212 pd=0.29 ps=0.3066 m=256 mult=256

* DAC legs d9..d3, each with its dump
XMNL_dac9 nl_dac9 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64
XMNW_dac9 vbot d9 nl_dac9 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64
XMND_dac9 vdd d9_b nl_dac9 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64
XMPL_dac9 pl_dac9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64
XMPW_dac9 vtop d9_b pl_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64
XMPD_dac9 0 d9 pl_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64
XMNL_dac8 nl_dac8 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32
XMNW_dac8 vbot d8 nl_dac8 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32
XMND_dac8 vdd d8_b nl_dac8 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32
XMPL_dac8 pl_dac8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32
XMPW_dac8 vtop d8_b pl_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32
XMPD_dac8 0 d8 pl_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32
XMNL_dac7 nl_dac7 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.09219 pd=0.29 ps=0.4312 m=16 mult=16
XMNW_dac7 vbot d7 nl_dac7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.09219 pd=0.29 ps=0.4312 m=16 mult=16
XMND_dac7 vdd d7_b nl_dac7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.09219 pd=0.29 ps=0.4312 m=16 mult=16
XMPL_dac7 pl_dac7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2766 pd=0.29 ps=0.5562 m=16 mult=16
XMPW_dac7 vtop d7_b pl_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2766 pd=0.29 ps=0.5562 m=16 mult=16
XMPD_dac7 0 d7 pl_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2766 pd=0.29 ps=0.5562 m=16 mult=16
XMNL_dac6 nl_dac6 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.1119 pd=0.29 ps=0.5725 m=8 mult=8
XMNW_dac6 vbot d6 nl_dac6 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1119 pd=0.29 ps=0.5725 m=8 mult=8
XMND_dac6 vdd d6_b nl_dac6 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1119 pd=0.29 ps=0.5725 m=8 mult=8
XMPL_dac6 pl_dac6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.3356 pd=0.29 ps=0.8225 m=8 mult=8
XMPW_dac6 vtop d6_b pl_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.3356 pd=0.29 ps=0.8225 m=8 mult=8
XMPD_dac6 0 d6 pl_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.3356 pd=0.29 ps=0.8225 m=8 mult=8
XMNL_dac5 nl_dac5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.1512 pd=0.29 ps=0.855 m=4 mult=4
XMNW_dac5 vbot d5 nl_dac5 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1512 pd=0.29 ps=0.855 m=4 mult=4
XMND_dac5 vdd d5_b nl_dac5 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1512 pd=0.29 ps=0.855 m=4 mult=4
XMPL_dac5 pl_dac5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.4537 pd=0.29 ps=1.355 m=4 mult=4
XMPW_dac5 vtop d5_b pl_dac5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.4537 pd=0.29 ps=1.355 m=4 mult=4
XMPD_dac5 0 d5 pl_dac5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.4537 pd=0.29 ps=1.355 m=4 mult=4
XMNL_dac4 nl_dac4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.23 pd=0.29 ps=1.42 m=2 mult=2
XMNW_dac4 vbot d4 nl_dac4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.23 pd=0.29 ps=1.42 m=2 mult=2
XMND_dac4 vdd d4_b nl_dac4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.23 pd=0.29 ps=1.42 m=2 mult=2
XMPL_dac4 pl_dac4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.69 pd=0.29 ps=2.42 m=2 mult=2
XMPW_dac4 vtop d4_b pl_dac4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.69 pd=0.29 ps=2.42 m=2 mult=2
XMPD_dac4 0 d4 pl_dac4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.69 pd=0.29 ps=2.42 m=2 mult=2
XMNL_dac3 nl_dac3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_dac3 vbot d3 nl_dac3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMND_dac3 vdd d3_b nl_dac3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMPL_dac3 pl_dac3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_dac3 vtop d3_b pl_dac3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPD_dac3 0 d3 pl_dac3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42

* d2..d0: stacks of 2, 4 and 8 units
XMNL_d2_0 nl_d2_0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d2_1 nl_d2_1 vbn nl_d2_0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_d2 vbot d2 nl_d2_1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMND_d2 vdd d2_b nl_d2_1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMPL_d2_0 pl_d2_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d2_1 pl_d2_1 vbp pl_d2_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_d2 vtop d2_b pl_d2_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPD_d2 0 d2 pl_d2_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMNL_d1_0 nl_d1_0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d1_1 nl_d1_1 vbn nl_d1_0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d1_2 nl_d1_2 vbn nl_d1_1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d1_3 nl_d1_3 vbn nl_d1_2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_d1 vbot d1 nl_d1_3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMND_d1 vdd d1_b nl_d1_3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMPL_d1_0 pl_d1_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d1_1 pl_d1_1 vbp pl_d1_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d1_2 pl_d1_2 vbp pl_d1_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d1_3 pl_d1_3 vbp pl_d1_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_d1 vtop d1_b pl_d1_3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPD_d1 0 d1 pl_d1_3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMNL_d0_0 nl_d0_0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_1 nl_d0_1 vbn nl_d0_0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_2 nl_d0_2 vbn nl_d0_1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_3 nl_d0_3 vbn nl_d0_2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_4 nl_d0_4 vbn nl_d0_3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_5 nl_d0_5 vbn nl_d0_4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_6 nl_d0_6 vbn nl_d0_5 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_7 nl_d0_7 vbn nl_d0_6 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_d0 vbot d0 nl_d0_7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMND_d0 vdd d0_b nl_d0_7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMPL_d0_0 pl_d0_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_1 pl_d0_1 vbp pl_d0_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_2 pl_d0_2 vbp pl_d0_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_3 pl_d0_3 vbp pl_d0_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_4 pl_d0_4 vbp pl_d0_3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_5 pl_d0_5 vbp pl_d0_4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_6 pl_d0_6 vbp pl_d0_5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_7 pl_d0_7 vbp pl_d0_6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_d0 vtop d0_b pl_d0_7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPD_d0 0 d0 pl_d0_7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42

* injection current reference: copies into the vpi and vni diodes
XMNR_base nr_base vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.104 as=0.104 pd=0.516 ps=0.516 m=5 mult=5
XMNRW_base vpi vdd nr_base 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.104 as=0.104 pd=0.516 ps=0.516 m=5 mult=5
XMPR_base pr_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.312 as=0.312 pd=0.716 ps=0.716 m=5 mult=5
XMPRW_base vni 0 pr_base vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.312 as=0.312 pd=0.716 ps=0.716 m=5 mult=5
XMNR_band0 nr_band0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6
XMNRW_band0 vpi b0 nr_band0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6
XMPR_band0 pr_band0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6
XMPRW_band0 vni b0_b pr_band0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6
XMNR_band1 nr_band1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.09875 pd=0.29 ps=0.4783 m=12 mult=12
XMNRW_band1 vpi b1 nr_band1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.09875 pd=0.29 ps=0.4783 m=12 mult=12
XMPR_band1 pr_band1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2962 pd=0.29 ps=0.645 m=12 mult=12
XMPRW_band1 vni b1_b pr_band1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2962 pd=0.29 ps=0.645 m=12 mult=12
XMNR_band2 nr_band2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.07833 as=0.07833 pd=0.3319 ps=0.3319 m=27 mult=27
XMNRW_band2 vpi b2 nr_band2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07833 as=0.07833 pd=0.3319 ps=0.3319 m=27 mult=27
XMPR_band2 pr_band2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.235 as=0.235 pd=0.3689 ps=0.3689 m=27 mult=27
XMPRW_band2 vni b2_b pr_band2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.235 as=0.235 pd=0.3689 ps=0.3689 m=27 mult=27
XMNR_dac9 nr_dac9 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6
XMNRW_dac9 vpi d9 nr_dac9 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6
XMNRD_dac9 vdd d9_b nr_dac9 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6
XMPR_dac9 pr_dac9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6
XMPRW_dac9 vni d9_b pr_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6
XMPRD_dac9 0 d9 pr_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6
XMNR_dac8 nr_dac8 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRW_dac8 vpi d8 nr_dac8 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRD_dac8 vdd d8_b nr_dac8 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMPR_dac8 pr_dac8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRW_dac8 vni d8_b pr_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRD_dac8 0 d8 pr_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMNR_dac7_0 nr_d7_0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNR_dac7_1 nr_dac7 vbn nr_d7_0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRW_dac7 vpi d7 nr_dac7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRD_dac7 vdd d7_b nr_dac7 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMPR_dac7_0 pr_d7_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPR_dac7_1 pr_dac7 vbp pr_d7_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRW_dac7 vni d7_b pr_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRD_dac7 0 d7 pr_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMNR_dac6_0 nr_d6_0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNR_dac6_1 nr_d6_1 vbn nr_d6_0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNR_dac6_2 nr_d6_2 vbn nr_d6_1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNR_dac6_3 nr_dac6 vbn nr_d6_2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRW_dac6 vpi d6 nr_dac6 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRD_dac6 vdd d6_b nr_dac6 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMPR_dac6_0 pr_d6_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPR_dac6_1 pr_d6_1 vbp pr_d6_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPR_dac6_2 pr_d6_2 vbp pr_d6_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPR_dac6_3 pr_dac6 vbp pr_d6_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRW_dac6 vni d6_b pr_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRD_dac6 0 d6 pr_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPD vpi vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.4475 pd=0.29 ps=0.9475 m=8 mult=8
XMND vni vni 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.2238 pd=0.29 ps=0.6975 m=8 mult=8

.save v(vbn) v(vbp)
.control
set num_threads=1
* every vector is made before the first run, so that it lives in the const plot
let tn = vector(5)
let tn[0] = 5u
let tn[1] = 10u
let tn[2] = 15u
let tn[3] = 25u
let tn[4] = 40u
let tp = vector(5)
let tp[0] = 0.2u
let tp[1] = 0.5u
let tp[2] = 0.8u
let tp[3] = 1.2u
let tp[4] = 2u
let held = vector(10)
let kicked = vector(10)
let d = vector(5)
let x = vector(5)
let y = vector(5)
let q = 0
let r = 0
let k = 0
let tq = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let slope = 0
let icpt = 0
let tau = 0
let err = 0
let worst = 0
let ok = 1

* ============================================================================================
* Held run, then a pulse into vbn and one into vbp
* ============================================================================================
let r = 0
while r < 3
  alterparam qn_on = 0
  alterparam qp_on = 0
  if r = 1
    alterparam qn_on = 1
  end
  if r = 2
    alterparam qp_on = 1
  end
  reset
  tran 2n 43.1u 0 10n
  let k = 0
  while k < 5
    let tq = 3u + tn[k]
    let q = 0
    meas tran q find v(vbn) at=$&tq > /dev/null
    if r = 0
      let held[k] = q
    end
    if r = 1
      let kicked[k] = q
    end
    let tq = 3u + tp[k]
    let q = 0
    meas tran q find v(vbp) at=$&tq > /dev/null
    if r = 0
      let held[5 + k] = q
    end
    if r = 2
      let kicked[5 + k] = q
    end
    let k = k + 1
  end
  let r = r + 1
end

* ============================================================================================
* One line through log|dv| for each node
* ============================================================================================
let r = 0
while r < 2
  let k = 0
  while k < 5
    let d[k] = kicked[5*r + k] - held[5*r + k]
    if r = 0
      let x[k] = tn[k]
    else
      let x[k] = tp[k]
    end
    if d[k]*d[0] <= 0
      let ok = 0
    end
    let k = k + 1
  end
  if ok = 0
    echo "bias_tau: the pulse's dv changes sign or is lost"
    quit 1
  end
  let y = ln(abs(d))
  let sx = mean(x)
  let sy = mean(y)
  let sxx = mean(x*x)
  let sxy = mean(x*y)
  let slope = (sxy - sx*sy)/(sxx - sx*sx)
  let icpt = sy - slope*sx
  if slope >= 0
    echo "bias_tau: dv does not decay"
    quit 1
  end
  let tau = -1e6/slope
  let k = 0
  while k < 5
    let err = 100*abs(exp(icpt + slope*x[k])/abs(d[k]) - 1)
    if err > worst
      let worst = err
    end
    let k = k + 1
  end
  let q = d[0]*1e6
  if r = 0
    echo tau_vbn_us = $&tau
    echo dv_vbn_5us_uv = $&q
  else
    echo tau_vbp_us = $&tau
    echo dv_vbp_0u2_uv = $&q
  end
  let r = r + 1
end
echo fit_err_pct = $&worst
.endc
.end
