Tiavo ring: free-running range, edge spacing at the 600 MHz code, start from the latched state and from a supply ramp
* Cells: tiavo_ring, tiavo_bias (no models or block files are included here: signoff, or
* benches/blocks/run.sh for local runs, puts the corner header after this title line).
* Everything runs from the parameter vdd. Band, code and en reach the ring through
* sky130_fd_sc_hd__buf_1 cells fed from ideal levels; every ph node carries an inverter-gate
* replica (nfet 0.42/0.15 + pfet 0.84/0.15) plus 2 fF; injection inputs idle.
* Runs (one transient each, trap, step at most 25 ps: over 60 steps a period up to 650 MHz):
*   fmin: band 0, code 0; fmax: band 3, code 1023 (en released at 0.5 ns, f over 3 periods
*   from 20 ns, once the bias has taken up the kick of the ring start);
*   600 MHz code: band 1 code 512, then the band whose middle is nearest, then a second code
*   and a linear interpolation to the code nearest 600 MHz; at that code the eight rising
*   crossings at vdd/2 after 20 ns give edge_err_ps = max_k |t_k - t_0 - k T/8|, port order;
*   latch: band 0, code 0, en = 1 from t = 0, started from a_k = b_k (.ic);
*   ramp: band 0, code 0, every source (supply, en, levels) ramps from 0 V to vdd in 1 us;
*   the .ic values are then all 0 V, which is the operating point at t = 0 itself, so no
*   state is imposed; f over 3 periods from 1.045 us.
* A figure is printed only when its crossings were found (a ring that does not oscillate
* prints nothing for it and the bench fails).
.option method=trap
.param band=0 code=0 ramp=0 latch=0
.csparam vdd0={vdd}
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}
.func lvl(on) {vdd*on}
* supply: DC, or a 0 -> vdd ramp over 1 us (ramp = 1)
Vsup vdd_s 0 PWL(0 {vdd*(1-ramp)} 1u {vdd})
Vring vdd_s vdd_r 0
Vbias vdd_s vdd_b 0
Vlog vdd_s vdd_l 0
* ideal levels, scaled from the (ramping) supply, into kit buffers; the bias is enabled
* from t = 0 (fast = 1); ring en released at 0.5 ns
* unless the run starts latched (en high from t = 0) or ramps (en follows the supply)
Bben ben_i 0 V = v(vdd_s)
Ben en_i 0 V = v(vdd_s) * ((ramp + latch > 0) ? 1 : min(max((time - 0.5n)/50p, 0), 1))
Bfast fast 0 V = v(vdd_s)
Bb0 b0_i 0 V = v(vdd_s) * bit(band, 0)
Bb1 b1_i 0 V = v(vdd_s) * bit(band, 1)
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
Xbias vdd_b 0 ben fast vbn vbp tiavo_bias
Xring vdd_r 0 en vbn vbp b0 b1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ 0 0 0 0 0 0 0 0
+ vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
* next-stage replica on every ph node
XLN0 0 ph0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP0 vdd_l ph0 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL0 ph0 0 2f
XLN1 0 ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP1 vdd_l ph1 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL1 ph1 0 2f
XLN2 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP2 vdd_l ph2 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL2 ph2 0 2f
XLN3 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP3 vdd_l ph3 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL3 ph3 0 2f
XLN4 0 ph4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP4 vdd_l ph4 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL4 ph4 0 2f
XLN5 0 ph5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP5 vdd_l ph5 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL5 ph5 0 2f
XLN6 0 ph6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP6 vdd_l ph6 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL6 ph6 0 2f
XLN7 0 ph7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.193 as=0.193 pd=1.34 ps=1.34
XLP7 vdd_l ph7 vdd_l vdd_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.386 as=0.386 pd=1.76 ps=1.76
CL7 ph7 0 2f
* start state, set on stage 0 only (the operating point carries it down the ring): latch = 1
* gives a0 = b0 high, hence a_k = b_k in every stage; otherwise a0 low, b0 high (the en = 0
* state); 0 V in a ramp run
.param hi={vdd*(1-ramp)}
.ic v(ph0)={hi*latch} v(ph4)={hi}
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.control
set num_threads=1
* scalars live in the const plot (made before the first run)
let vh = $&vdd0/2
let fr = 0
let ta = 0
let tb = 0
let fmin = 0
let fmax = 0
let f1 = 0
let f2 = 0
let c1 = 0
let c2 = 0
let bsel = 1
let cbest = 0
let per = 0
let eerr = 0
let tk = 0
let tz = 0
let dk = 0
let k = 0
let ok = 0
let tdk = 0
* ---- fmin: band 0, code 0
alterparam band = 0
alterparam code = 0
reset
tran 25p 33n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
if (ta > 0) & (tb > ta)
  let fmin = 3/(tb - ta)/1e6
  echo fmin_mhz = $&fmin
end
* ---- fmax: band 3, code 1023
alterparam band = 3
alterparam code = 1023
reset
tran 25p 30n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
if (ta > 0) & (tb > ta)
  let fmax = 3/(tb - ta)/1e6
  echo fmax_mhz = $&fmax
end
* ---- 600 MHz code: band 1 code 512 first
alterparam band = 1
alterparam code = 512
reset
tran 25p 30n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
let f1 = -1
if (ta > 0) & (tb > ta)
  let f1 = 3/(tb - ta)/1e6
end
let c1 = 512
let bsel = 1
* a band spans about 150 MHz at 0.15 MHz a code: move one band when 600 MHz is far off
if (f1 > 0) & (f1 < 540)
  let bsel = 2
end
if f1 > 660
  let bsel = 0
end
if bsel <> 1
  alterparam band = $&bsel
  reset
  tran 25p 30n 0 25p
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
  let f1 = -1
  if (ta > 0) & (tb > ta)
    let f1 = 3/(tb - ta)/1e6
  end
end
* second point 256 codes toward 600 MHz, then the interpolated code
let c2 = 768
if f1 > 600
  let c2 = 256
end
alterparam code = $&c2
reset
tran 25p 30n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
let f2 = -1
if (ta > 0) & (tb > ta)
  let f2 = 3/(tb - ta)/1e6
end
if (f1 > 0) & (f2 > 0)
  let cbest = floor(c1 + (600 - f1)*(c2 - c1)/(f2 - f1) + 0.5)
  if cbest < 0
    let cbest = 0
  end
  if cbest > 1023
    let cbest = 1023
  end
  alterparam code = $&cbest
  reset
  tran 25p 30n 0 25p
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
  if (ta > 0) & (tb > ta)
    let per = (tb - ta)/3
    let eerr = 0
    let ok = 1
    let k = 1
    while k < 8
      let tk = -1
      meas tran tk when v(ph$&k)=$&vh rise=1 td=$&ta > /dev/null
      if tk > 0
        let dk = abs(tk - ta - k*per/8)
        if dk > eerr
          let eerr = dk
        end
      else
        let ok = 0
      end
      let k = k + 1
    end
    if ok = 1
      let eerr = eerr*1e12
      echo edge_err_ps = $&eerr
    end
  end
end
* ---- latch: band 0, code 0, started from a_k = b_k with en high
alterparam band = 0
alterparam code = 0
alterparam latch = 1
reset
tran 25p 33n 0 25p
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
tran 40p 1.06u 0 40p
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
