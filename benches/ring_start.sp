Tiavo ring start-up: from the latched state and under a 1 us supply ramp
* Cells: tiavo_ring, tiavo_bias; the corner header comes from signoff, or from
* benches/blocks/run.sh after this title line. The circuit is benches/ring.sp's: band, code
* and en through sky130_fd_sc_hd__buf_1 cells fed from ideal levels, ph0..ph7 carrying
* tiavo_ring_load, injection inputs idle, the bias with fast = 1.
* latch: band 0, code 0, en high from t = 0, started from a_k = b_k (.ic on stage 0); f over
* 3 periods from 20 ns. The run lasts 48 ns, so that a ring near 240 MHz still shows its
* fourth rise (36 ns lost the figure at ff_025C_1v80_rchigh, 243.6 MHz);
* ramp: band 0, code 0, every source ramps from 0 V to vdd in 1 us, no state imposed; f over
* 3 periods from 1.045 us. Each figure is printed only when its crossings were found.
.include $ROOT/spice/tiavo_ring_load.sp
.option method=trap
.param band=0 code=0 ramp=0 latch=0
.csparam vdd0={vdd}
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}

* ---- supplies: DC, or a 0 -> vdd ramp over 1 us (ramp = 1)
Vsup vdd_s 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
Vring vdd_s vdd_r 0
Vbias vdd_s vdd_b 0
Vlog vdd_s vdd_l 0

* ---- ideal levels into kit buffers
* en released at 0.5 ns, unless the run starts latched or ramps (en follows the supply)
Bben ben_i 0 V = v(vdd_s)
Ben en_i 0 V = v(vdd_s) * ((ramp + latch > 0) ? 1 : min(max((time - 0.5n)/50p, 0), 1))
Bfast fast 0 V = v(vdd_s)
Bb0 b0_i 0 V = v(vdd_s) * bit(band, 0)
Bb1 b1_i 0 V = v(vdd_s) * bit(band, 1)
Bb2 b2_i 0 V = v(vdd_s) * bit(band, 2)
Bd0 d0_i 0 V = v(vdd_s) * bit(code, 0)
Bd1 d1_i 0 V = v(vdd_s) * bit(code, 1)
Bd2 d2_i 0 V = v(vdd_s) * bit(code, 2)
Bd3 d3_i 0 V = v(vdd_s) * bit(code, 3)
Bd4 d4_i 0 V = v(vdd_s) * bit(code, 4)
Bd5 d5_i 0 V = v(vdd_s) * bit(code, 5)
Bd6 d6_i 0 V = v(vdd_s) * bit(code, 6)
Bd7 d7_i 0 V = v(vdd_s) * bit(code, 7)
Bd8 d8_i 0 V = v(vdd_s) * bit(code, 8)
Bd9 d9_i 0 V = v(vdd_s) * bit(code, 9)
Xuen en_i 0 0 vdd_l vdd_l en sky130_fd_sc_hd__buf_1
Xuben ben_i 0 0 vdd_l vdd_l ben sky130_fd_sc_hd__buf_1
Xub0 b0_i 0 0 vdd_l vdd_l b0 sky130_fd_sc_hd__buf_1
Xub1 b1_i 0 0 vdd_l vdd_l b1 sky130_fd_sc_hd__buf_1
Xub2 b2_i 0 0 vdd_l vdd_l b2 sky130_fd_sc_hd__buf_1
Xud0 d0_i 0 0 vdd_l vdd_l d0 sky130_fd_sc_hd__buf_1
Xud1 d1_i 0 0 vdd_l vdd_l d1 sky130_fd_sc_hd__buf_1
Xud2 d2_i 0 0 vdd_l vdd_l d2 sky130_fd_sc_hd__buf_1
Xud3 d3_i 0 0 vdd_l vdd_l d3 sky130_fd_sc_hd__buf_1
Xud4 d4_i 0 0 vdd_l vdd_l d4 sky130_fd_sc_hd__buf_1
Xud5 d5_i 0 0 vdd_l vdd_l d5 sky130_fd_sc_hd__buf_1
Xud6 d6_i 0 0 vdd_l vdd_l d6 sky130_fd_sc_hd__buf_1
Xud7 d7_i 0 0 vdd_l vdd_l d7 sky130_fd_sc_hd__buf_1
Xud8 d8_i 0 0 vdd_l vdd_l d8 sky130_fd_sc_hd__buf_1
Xud9 d9_i 0 0 vdd_l vdd_l d9 sky130_fd_sc_hd__buf_1

* ---- ring, bias and the core's load
Xbias vdd_b 0 ben fast vbn vbp tiavo_bias
Xring vdd_r 0 en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ 0 0 0 0 0 0 0 0
+ vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
Xload vdd_r 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring_load

* ---- start state on stage 0 only: latch = 1 gives a0 = b0 high (a_k = b_k in every
* stage), otherwise the en = 0 state; 0 V in a ramp run
.param hi={vdd*(1-ramp)}
.ic v(ph0)={hi*latch} v(ph4)={hi}
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.control
set num_threads=1
let vh = $&vdd0/2
let fr = 0
let ta = 0
let tb = 0

* ---- latch: band 0, code 0, started from a_k = b_k with en high
alterparam band = 0
alterparam code = 0
alterparam latch = 1
reset
tran 25p 48n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
if (ta > 0) & (tb > ta)
  let fr = 3/(tb - ta)/1e6
  echo latch_start_mhz = $&fr
end

* ---- ramp: band 0, code 0, supply from 0 V over 1 us, no state imposed
alterparam latch = 0
alterparam ramp = 1
reset
tran 40p 1.07u 0 40p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=1.045u > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=1.045u > /dev/null
if (ta > 0) & (tb > ta)
  let fr = 3/(tb - ta)/1e6
  echo ramp_start_mhz = $&fr
end
.endc
.end
