Tiavo bias: vbn and vbp after one-code DAC steps, fast low
* ============================================================================================
* bias_step.sp   filtered bias after one-code DAC steps
* ============================================================================================
* Run: benches/blocks/run.sh benches/blocks/bias_step.sp [CORNER]
* Two circuits share the supply and the bit lines, and each run switches one of them off:
* tiavo_ring with its own tiavo_bias (fast = 1) and tiavo_ring_load, and a second tiavo_bias
* loaded by a replica of every current leg of the ring and of its injection reference
* (mirror, switch and dump devices and bit inverters as in tiavo_ring, the ring's rails held
* at vbot 0.33 V and vtop vdd - 0.45 V). Band, code, en and fast reach both through
* sky130_fd_sc_hd__buf_1 cells fed from ideal levels.
* Ring runs: band600 and code600 found as benches/ring.sp finds them (lsb_mhz the mean step
* over codes 256..768), then f at code600 over 3 periods from 20 ns with vbn and then vbp
* moved 2 mV by a source in series with the ring's gate line; sens_vbn_mhz_per_mv and
* sens_vbp_mhz_per_mv are the differences from the unmoved run.
* Replica runs, fast falling at 1.1 us and the code stepping at 3 us: 511 -> 512 (step
* "c512") and m -> m-1 across the carry m = 64 floor((code600 + 32)/64) (step "carry").
* Each stepped run is read against a run held at the step's end code, so the readings hold
* only the step's share: <step>_vbn_<t>us_uv and _vbp_ at 1, 5 and 20 us after the step, the
* same through the ring's sensitivities in fine LSBs (_vbn_, _vbp_ and their sum _f_, _lsb).
* bias_step_max_lsb is the largest of the LSB readings, bias_step_ok is 1 when it is at most 2.
.option method=trap
.param band=0 ca=256 cb=256 tst=3u ringon=1 repon=0 dvn=0 dvp=0
.csparam vdd0={vdd}
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}
Vsup vdd 0 {vdd}

* ---- ideal levels into kit buffers
Bren ren_i 0 V = vdd*ringon*min(max((time - 0.5n)/50p, 0), 1)
Vrbias rben_i 0 {vdd*ringon}
Vpen pen_i 0 PWL(0 0 0.1u 0 {0.1u + 50p} {vdd*repon})
Vpfa pfast_i 0 PWL(0 {vdd} 1.1u {vdd} {1.1u + 50p} 0)
Vb0 b0_i 0 {vdd*bit(band,0)}
Vb1 b1_i 0 {vdd*bit(band,1)}
Vb2 b2_i 0 {vdd*bit(band,2)}
Vd0 d0_i 0 PWL(0 {vdd*bit(ca,0)} {tst} {vdd*bit(ca,0)} {tst + 50p} {vdd*bit(cb,0)})
Vd1 d1_i 0 PWL(0 {vdd*bit(ca,1)} {tst} {vdd*bit(ca,1)} {tst + 50p} {vdd*bit(cb,1)})
Vd2 d2_i 0 PWL(0 {vdd*bit(ca,2)} {tst} {vdd*bit(ca,2)} {tst + 50p} {vdd*bit(cb,2)})
Vd3 d3_i 0 PWL(0 {vdd*bit(ca,3)} {tst} {vdd*bit(ca,3)} {tst + 50p} {vdd*bit(cb,3)})
Vd4 d4_i 0 PWL(0 {vdd*bit(ca,4)} {tst} {vdd*bit(ca,4)} {tst + 50p} {vdd*bit(cb,4)})
Vd5 d5_i 0 PWL(0 {vdd*bit(ca,5)} {tst} {vdd*bit(ca,5)} {tst + 50p} {vdd*bit(cb,5)})
Vd6 d6_i 0 PWL(0 {vdd*bit(ca,6)} {tst} {vdd*bit(ca,6)} {tst + 50p} {vdd*bit(cb,6)})
Vd7 d7_i 0 PWL(0 {vdd*bit(ca,7)} {tst} {vdd*bit(ca,7)} {tst + 50p} {vdd*bit(cb,7)})
Vd8 d8_i 0 PWL(0 {vdd*bit(ca,8)} {tst} {vdd*bit(ca,8)} {tst + 50p} {vdd*bit(cb,8)})
Vd9 d9_i 0 PWL(0 {vdd*bit(ca,9)} {tst} {vdd*bit(ca,9)} {tst + 50p} {vdd*bit(cb,9)})
Xuren ren_i 0 0 vdd vdd ren sky130_fd_sc_hd__buf_1
Xurb rben_i 0 0 vdd vdd rben sky130_fd_sc_hd__buf_1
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

* ============================================================================================
* Ring, its bias and the core's load
* ============================================================================================
Xrbias vdd 0 rben vdd vbn_x vbp_x tiavo_bias
Vsn vbn_r vbn_x {dvn}
Vsp vbp_r vbp_x {dvp}
Xring vdd 0 ren vbn_r vbp_r b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
Xload vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring_load
.ic v(ph0)=0 v(ph4)={vdd}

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

.save v(ph0) v(vbn) v(vbp)
.control
set num_threads=1
* every vector is made before the first run, so that it lives in the const plot
let pa = 0
let pb = 0
let fa = 0
let fb = 0
let fc = 0
let ca0 = 256
let cb0 = 768
let cc = 0
let bsel = 0
let btry = 0
let bbit = 4
let fsel = -1
let fnow = 0
let lsb = 0
let f0 = 0
let fn = 0
let fp = 0
let sn = 0
let sp = 0
let dv = 2e-3
let m = 0
let r = 0
let j = 0
let k = 0
let cfrom = 0
let cto = 0
let tq = 0
let qn = 0
let qp = 0
let wmax = 0
let ok = 1
let fq = 0
let tread = vector(3)
let tread[0] = 1u
let tread[1] = 5u
let tread[2] = 20u
let vstep = vector(6)
let vheld = vector(6)
let cfv = vector(2)
let ctv = vector(2)

* ============================================================================================
* 600 MHz code, fast = 1
* ============================================================================================
alterparam ringon = 1
alterparam repon = 0
alterparam ca = 256
alterparam cb = 256
while bbit >= 1
  let btry = bsel + bbit
  alterparam band = $&btry
  reset
  tran 25p 36n 0 25p
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=20n > /dev/null
  meas tran pb when v(ph0)=0.9 rise=4 td=20n > /dev/null
  let fnow = -1
  if (pa > 0) & (pb > pa)
    let fnow = 3/(pb - pa)/1e6
  end
  if (fnow > 0) & (fnow <= 600)
    let bsel = btry
    let fsel = fnow
  end
  let bbit = floor(bbit/2)
end
alterparam band = $&bsel
if fsel < 0
  reset
  tran 25p 36n 0 25p
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=20n > /dev/null
  meas tran pb when v(ph0)=0.9 rise=4 td=20n > /dev/null
  if (pa > 0) & (pb > pa)
    let fsel = 3/(pb - pa)/1e6
  end
end
let fa = fsel
alterparam ca = 768
alterparam cb = 768
reset
tran 25p 30n 0 25p
let pa = -1
let pb = -1
meas tran pa when v(ph0)=0.9 rise=1 td=20n > /dev/null
meas tran pb when v(ph0)=0.9 rise=4 td=20n > /dev/null
let fb = -1
if (pa > 0) & (pb > pa)
  let fb = 3/(pb - pa)/1e6
end
if (fa <= 0) | (fb <= fa)
  echo "bias_step: no 600 MHz code found"
  quit 1
end
let lsb = (fb - fa)/512
let cc = floor(ca0 + (600 - fa)/lsb + 0.5)
if cc < 0
  let cc = 0
end
if cc > 1023
  let cc = 1023
end
alterparam ca = $&cc
alterparam cb = $&cc
reset
tran 25p 30n 0 25p
let pa = -1
let pb = -1
meas tran pa when v(ph0)=0.9 rise=1 td=20n > /dev/null
meas tran pb when v(ph0)=0.9 rise=4 td=20n > /dev/null
let fc = -1
if (pa > 0) & (pb > pa)
  let fc = 3/(pb - pa)/1e6
end
if fc > 0
  if abs(600 - fa) < abs(600 - fb)
    let cb0 = ca0
    let fb = fa
  end
  if abs(cc - cb0) > 0
    let cc = floor(cc + (600 - fc)*(cc - cb0)/(fc - fb) + 0.5)
  end
  if cc < 0
    let cc = 0
  end
  if cc > 1023
    let cc = 1023
  end
end
echo band600 = $&bsel
echo code600 = $&cc
echo lsb_mhz = $&lsb

* ============================================================================================
* The ring's f against vbn and vbp at code600
* ============================================================================================
alterparam ca = $&cc
alterparam cb = $&cc
let r = 0
while r < 3
  alterparam dvn = 0
  alterparam dvp = 0
  if r = 1
    alterparam dvn = $&dv
  end
  if r = 2
    alterparam dvp = $&dv
  end
  reset
  tran 25p 30n 0 25p
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=20n > /dev/null
  meas tran pb when v(ph0)=0.9 rise=4 td=20n > /dev/null
  if (pa < 0) | (pb <= pa)
    echo "bias_step: the ring does not oscillate in sensitivity run $&r"
    quit 1
  end
  let fnow = 3/(pb - pa)/1e6
  if r = 0
    let f0 = fnow
  end
  if r = 1
    let fn = fnow
  end
  if r = 2
    let fp = fnow
  end
  let r = r + 1
end
alterparam dvn = 0
alterparam dvp = 0
let sn = (fn - f0)/(dv*1e3)
let sp = (fp - f0)/(dv*1e3)
echo f600_mhz = $&f0
echo sens_vbn_mhz_per_mv = $&sn
echo sens_vbp_mhz_per_mv = $&sp

* ============================================================================================
* Replica steps, fast low: each stepped run against a run held at its end code
* ============================================================================================
let m = 64*floor((cc + 32)/64)
if m < 64
  let m = 64
end
if m > 960
  let m = 960
end
echo carry_code = $&m
let cfv[0] = 511
let ctv[0] = 512
let cfv[1] = m
let ctv[1] = m - 1
alterparam ringon = 0
alterparam repon = 1
let j = 0
while j < 2
  let r = 0
  while r < 2
    let cfrom = cfv[j]
    let cto = ctv[j]
    if r = 1
      let cfrom = cto
    end
    alterparam ca = $&cfrom
    alterparam cb = $&cto
    reset
    tran 2n 23.2u 0 10n
    let k = 0
    while k < 3
      let tq = 3u + tread[k]
      let qn = 0
      let qp = 0
      meas tran qn find v(vbn) at=$&tq > /dev/null
      meas tran qp find v(vbp) at=$&tq > /dev/null
      if r = 0
        let vstep[2*k] = qn
        let vstep[2*k + 1] = qp
      else
        let vheld[2*k] = qn
        let vheld[2*k + 1] = qp
      end
      let k = k + 1
    end
    let r = r + 1
  end
  set pre = carry
  if j = 0
    set pre = c512
  end
  let cfrom = cfv[j]
  let cto = ctv[j]
  echo {$pre}_start_code = $&cfrom
  echo {$pre}_end_code = $&cto
  let k = 0
  while k < 3
    let tq = floor(tread[k]*1e6 + 0.5)
    let qn = vstep[2*k] - vheld[2*k]
    let qp = vstep[2*k + 1] - vheld[2*k + 1]
    let fq = qn*1e6
    echo {$pre}_vbn_{$&tq}us_uv = $&fq
    let fq = qp*1e6
    echo {$pre}_vbp_{$&tq}us_uv = $&fq
    let fq = qn*1e3*sn/lsb
    echo {$pre}_vbn_{$&tq}us_lsb = $&fq
    if abs(fq) > wmax
      let wmax = abs(fq)
    end
    let fq = qp*1e3*sp/lsb
    echo {$pre}_vbp_{$&tq}us_lsb = $&fq
    if abs(fq) > wmax
      let wmax = abs(fq)
    end
    let fq = (qn*sn + qp*sp)*1e3/lsb
    echo {$pre}_f_{$&tq}us_lsb = $&fq
    if abs(fq) > wmax
      let wmax = abs(fq)
    end
    let k = k + 1
  end
  let j = j + 1
end
echo bias_step_max_lsb = $&wmax
let ok = 0
if wmax <= 2
  let ok = 1
end
echo bias_step_ok = $&ok
.endc
.end
