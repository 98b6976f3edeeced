Tiavo ring: frequency step when the bias filter is switched in (fast falls)
* Run: benches/blocks/run.sh benches/blocks/ring_fast.sp [CORNER]
* tiavo_ring + tiavo_bias; band, code, en and fast through sky130_fd_sc_hd__buf_1 cells from
* ideal levels; ph0..ph7 carry tiavo_ring_load; injection inputs idle.
* The corner's 600 MHz code is found first with fast = 1 (band by SAR at code 256, code by
* two secant steps from 256 and 768; lsb_mhz is the mean step over codes 256..768). Then one
* run at that code: fast falls at 0.3 us and f is averaged over 64 periods before the fall
* (from 0.18 us) and over 64 periods ending at 3.3 us (five filter time constants later).
* Prints: band600, code600, lsb_mhz, f_fast_mhz, f_filt_mhz, fast_step_mhz (f_filt - f_fast),
* fast_step_lsb (the same in fine LSBs), vbn_step_mv and vbp_step_mv (filtered minus bypassed).
.option method=trap
.param band=0 code=256 tfall=1
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}
Vring vdd_r 0 {vdd}
Vbias vdd_b 0 {vdd}
Vlog vdd_l 0 {vdd}

* ---- ideal levels into kit buffers
Ven en_i 0 PWL(0 0 0.5n 0 0.55n {vdd})
Vfa fast_i 0 PWL(0 {vdd} {tfall} {vdd} {tfall + 50p} 0)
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
Xuen en_i 0 0 vdd_l vdd_l en sky130_fd_sc_hd__buf_1
Xufa fast_i 0 0 vdd_l vdd_l fast sky130_fd_sc_hd__buf_1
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
Xbias vdd_b 0 vdd_l fast vbn vbp tiavo_bias
Xring vdd_r 0 en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ 0 0 0 0 0 0 0 0
+ vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
Xload vdd_r 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring_load
.ic v(ph0)=0 v(ph4)={vdd}
.save v(ph0) v(vbn) v(vbp)
.control
set num_threads=1
let pa = 0
let pb = 0
let fx = 0
let fy = 0
let dfs = 0
let dls = 0
let vn1 = 0
let vn2 = 0
let vp1 = 0
let vp2 = 0
let dvn = 0
let dvp = 0
* ---- the corner's 600 MHz code: band by SAR at code 256, code by two secant steps
let fa = 0
let fb = 0
let fc = 0
let ca = 256
let cb = 768
let cc = 0
let bsel = 0
let btry = 0
let bbit = 4
let fsel = -1
let fnow = 0
let lsb = 0
alterparam code = 256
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
  tran 25p 33n 0 25p
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=20n > /dev/null
  meas tran pb when v(ph0)=0.9 rise=4 td=20n > /dev/null
  if (pa > 0) & (pb > pa)
    let fsel = 3/(pb - pa)/1e6
  end
end
let fa = fsel
alterparam code = 768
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
  echo "ring_inject: no 600 MHz code found"
  quit 1
end
let lsb = (fb - fa)/512
let cc = floor(ca + (600 - fa)/lsb + 0.5)
if cc < 0
  let cc = 0
end
if cc > 1023
  let cc = 1023
end
alterparam code = $&cc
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
    let cb = ca
    let fb = fa
  end
  if abs(cc - cb) > 0
    let cc = floor(cc + (600 - fc)*(cc - cb)/(fc - fb) + 0.5)
  end
  if cc < 0
    let cc = 0
  end
  if cc > 1023
    let cc = 1023
  end
end
alterparam code = $&cc
echo band600 = $&bsel
echo code600 = $&cc
echo lsb_mhz = $&lsb

* ---- fast falls at 0.3 us
alterparam tfall = 0.3u
reset
tran 50p 3.3u 0 50p
let pa = -1
let pb = -1
meas tran pa when v(ph0)=0.9 rise=1 td=0.18u > /dev/null
meas tran pb when v(ph0)=0.9 rise=65 td=0.18u > /dev/null
if (pa > 0) & (pb > pa) & (pb < 0.3u)
  let fx = 64/(pb - pa)/1e6
  echo f_fast_mhz = $&fx
  meas tran vn1 avg v(vbn) from=$&pa to=$&pb > /dev/null
  meas tran vp1 avg v(vbp) from=$&pa to=$&pb > /dev/null
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=3.18u > /dev/null
  meas tran pb when v(ph0)=0.9 rise=65 td=3.18u > /dev/null
  if (pa > 0) & (pb > pa)
    let fy = 64/(pb - pa)/1e6
    echo f_filt_mhz = $&fy
    let dfs = fy - fx
    let dls = dfs/lsb
    echo fast_step_mhz = $&dfs
    echo fast_step_lsb = $&dls
    meas tran vn2 avg v(vbn) from=$&pa to=$&pb > /dev/null
    meas tran vp2 avg v(vbp) from=$&pa to=$&pb > /dev/null
    let dvn = (vn2 - vn1)*1e3
    let dvp = (vp2 - vp1)*1e3
    echo vbn_step_mv = $&dvn
    echo vbp_step_mv = $&dvp
  end
end
.endc
.end
