Tiavo ring: free-running range, 600 MHz code, edge spacing and supply step
* Cell: tiavo_ring; the corner header comes from signoff, or from benches/blocks/run.sh after
* this title line. The bias generator and tiavo_ring_load are included by path (ROOT must
* name the project root, as signoff sets it), so that the drawn ring's own configuration,
* which holds the ring alone, runs the same deck.
* Everything runs from the parameter vdd. Band, code and en reach the ring through
* sky130_fd_sc_hd__buf_1 cells fed from ideal levels; ph0..ph7 carry tiavo_ring_load;
* injection inputs idle. The bias runs with fast = 1.
* f is taken over 3 periods of ph0 from 20 ns (en released at 0.5 ns), once the bias has
* taken up the kick of the ring start. fmin is taken over the whole periods between 20 and
* 42 ns instead, which holds two crossings down to 100 MHz (a slow corner at band 0, code 0
* runs near 200 MHz).
* The 600 MHz code is found as the logic finds it: band by SAR at code 256 (largest band with
* f <= 600 MHz), then code by two secant steps from codes 256 and 768 of that band. At that
* code: the eight rising crossings at vdd/2 after 20 ns give edge_err_ps = max_k |t_k - t_0 -
* k T/8| in port order; lsb_mhz is the mean step over codes 256..768; then the ring and bias
* supply drops 50 mV in 1 ns at 30 ns and df_dvdd_mhz_per_v compares f over 3 periods from
* 32 ns with f in the same window of a run without the step. ring_mw and bias_mw are the
* mean supply power of the ring (its bench load included) and of the bias over the 3
* periods from 20 ns of that run, before the step.
* cslow (0 in use) adds a capacitor on each ph node, to try the fmin window on a ring that
* runs near 100 MHz.
* The start-up runs (latched state, supply ramp) are benches/ring_start.sp, which the model
* bench runs at the corners, not at every mismatch sample.
* A figure is printed only when its crossings were found (a ring that does not oscillate
* prints nothing for it and the bench fails).
.include $ROOT/spice/tiavo_ring_load.sp
.include $ROOT/spice/tiavo_bias.sp
.option method=trap
.param band=0 code=0 dstep=0 cslow=0
.csparam vdd0={vdd}
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}

* ---- supplies: ring and bias step by dstep
Vsup vdd_s 0 {vdd}
Vring vdd_s vdd_r PWL(0 0 30n 0 31n {dstep})
Vbias vdd_s vdd_b PWL(0 0 30n 0 31n {dstep})
Vlog vdd_s vdd_l 0

* ---- ideal levels into kit buffers
* en released at 0.5 ns
Bben ben_i 0 V = v(vdd_s)
Ben en_i 0 V = v(vdd_s) * min(max((time - 0.5n)/50p, 0), 1)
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
cs0 ph0 0 {cslow}
cs1 ph1 0 {cslow}
cs2 ph2 0 {cslow}
cs3 ph3 0 {cslow}
cs4 ph4 0 {cslow}
cs5 ph5 0 {cslow}
cs6 ph6 0 {cslow}
cs7 ph7 0 {cslow}

* ---- start state on stage 0 only: the en = 0 state
.ic v(ph0)=0 v(ph4)={vdd}
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vring) i(vbias)
.control
set num_threads=1
* scalars live in the const plot (made before the first run)
let vh = $&vdd0/2
let fr = 0
let ta = 0
let tb = 0
let fnow = 0
let fmin = 0
let fmax = 0
let f1 = 0
let f2 = 0
let f3 = 0
let c1 = 0
let c2 = 0
let c3 = 0
let bsel = 0
let btry = 0
let bbit = 4
let fsel = -1
let cbest = 0
let per = 0
let eerr = 0
let tk = 0
let dk = 0
let k = 0
let ok = 0
let lsb = 0
let fstep = 0
let fhold = 0
let dfdv = 0
let nrun = 0
let tl = 0
let np = 0
let pw = 0

* ---- fmin: band 0, code 0, whole periods from 20 to 42 ns
alterparam band = 0
alterparam code = 0
reset
tran 25p 42n 0 25p
let ta = -1
let tb = -1
let tl = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=2 td=20n > /dev/null
meas tran tl when v(ph0)=$&vh rise=last td=20n > /dev/null
if (ta > 0) & (tb > ta) & (tl >= tb)
  let np = floor((tl - ta)/(tb - ta) + 0.5)
  let fmin = np/(tl - ta)/1e6
  echo fmin_mhz = $&fmin
end

* ---- fmax: band 7, code 1023
alterparam band = 7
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

* ---- band by SAR at code 256: keep a bit while f stays at or below 600 MHz
alterparam code = 256
while bbit >= 1
  let btry = bsel + bbit
  alterparam band = $&btry
  reset
  tran 25p 36n 0 25p
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
  let fnow = -1
  if (ta > 0) & (tb > ta)
    let fnow = 3/(tb - ta)/1e6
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
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
  if (ta > 0) & (tb > ta)
    let fsel = 3/(tb - ta)/1e6
  end
end
echo band600 = $&bsel

* ---- code: secant from codes 256 and 768, twice
let c1 = 256
let f1 = fsel
let c2 = 768
alterparam code = 768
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
if (f1 > 0) & (f2 > f1)
  let lsb = (f2 - f1)/512
  echo lsb_mhz = $&lsb
  let c3 = floor(c1 + (600 - f1)/lsb + 0.5)
  if c3 < 0
    let c3 = 0
  end
  if c3 > 1023
    let c3 = 1023
  end
  alterparam code = $&c3
  reset
  tran 25p 30n 0 25p
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
  let f3 = -1
  if (ta > 0) & (tb > ta)
    let f3 = 3/(tb - ta)/1e6
  end
  * second secant step through the nearer of the two first points
  let cbest = c3
  if f3 > 0
    if abs(600 - f1) < abs(600 - f2)
      let c2 = c1
      let f2 = f1
    end
    if abs(c3 - c2) > 0
      let cbest = floor(c3 + (600 - f3)*(c3 - c2)/(f3 - f2) + 0.5)
    end
    if cbest < 0
      let cbest = 0
    end
    if cbest > 1023
      let cbest = 1023
    end
  end

  * ---- the 600 MHz code held, no step: the bias still drifts from the ring's start, so
  * the step's figure is taken against this run's f in the same window
  alterparam code = $&cbest
  alterparam dstep = 0
  reset
  tran 25p 40n 0 25p
  let fhold = -1
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=32n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=32n > /dev/null
  if (ta > 0) & (tb > ta)
    let fhold = 3/(tb - ta)/1e6
  end

  * ---- final run at the 600 MHz code, with the 50 mV supply step at 30 ns
  alterparam dstep = 0.05
  reset
  tran 25p 40n 0 25p
  alterparam dstep = 0
  echo code600 = $&cbest
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
  meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
  if (ta > 0) & (tb > ta) & (tb < 30n)
    let fnow = 3/(tb - ta)/1e6
    echo f600_mhz = $&fnow
    let pw = 0
    meas tran pw avg i(vring) from=$&ta to=$&tb > /dev/null
    let pw = pw*$&vdd0*1e3
    echo ring_mw = $&pw
    let pw = 0
    meas tran pw avg i(vbias) from=$&ta to=$&tb > /dev/null
    let pw = pw*$&vdd0*1e3
    echo bias_mw = $&pw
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
    let ta = -1
    let tb = -1
    meas tran ta when v(ph0)=$&vh rise=1 td=32n > /dev/null
    meas tran tb when v(ph0)=$&vh rise=4 td=32n > /dev/null
    if (ta > 0) & (tb > ta) & (fhold > 0)
      let fstep = 3/(tb - ta)/1e6
      let dfdv = (fhold - fstep)/0.05
      echo df_dvdd_mhz_per_v = $&dfdv
    end
  end
end

.endc
.end
