Tiavo ring tuning: f versus band and code, LSB and ring power near 600 MHz
* Run: benches/blocks/run.sh benches/blocks/ring_tune.sp [CORNER]
* tiavo_ring + tiavo_bias; band, code and en driven through sky130_fd_sc_hd__buf_1 cells from
* ideal levels; ph0..ph7 carry tiavo_ring_load; injection inputs idle (injp at vdd, injn at
* vss). The bias runs with fast = 1 (filters bypassed) so each run starts settled.
* f over 3 periods from 20 ns (the bias takes up the kick of the ring start by then).
* Prints f_b<band>_c<code>_mhz for five codes in each of the eight bands; then band600 (the
* largest band with f <= 600 MHz at code 256, as the SAR decides it) and code600
* (piecewise-linear interpolation), f600_mhz at code600 with ring_mw and bias_mw (mean supply
* power over 8 periods), the ph0 swing (ph_high_v, ph_low_v) and its 20-80% rise time
* (rise_20_80_ps), lsb_mhz from f at code600 -/+ 16 (8 periods each), and the headroom of
* band600 both ways, up_mhz = f(1023) - 600 and down_mhz = 600 - f(0).
.option method=trap
.param band=0 code=0
.csparam vdd0={vdd}
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}
Vring vdd_r 0 {vdd}
Vbias vdd_b 0 {vdd}
Vlog vdd_l 0 {vdd}
Vfast fast 0 {vdd}
* ideal levels into kit buffers (the logic's drive)
Ven en_i 0 {vdd}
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
Xbias vdd_b 0 en fast vbn vbp tiavo_bias
Xring vdd_r 0 en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ 0 0 0 0 0 0 0 0
+ vdd_r vdd_r vdd_r vdd_r vdd_r vdd_r vdd_r vdd_r
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
Xload vdd_r 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring_load
.ic v(ph0)=0 v(ph4)={vdd}
.save v(ph0) v(ph4) i(vring) i(vbias)
.control
set num_threads=1
* bookkeeping vectors live in the const plot (made before the first run)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 256
let codes[2] = 512
let codes[3] = 768
let codes[4] = 1023
let ftab = vector(40)
let fnow = 0
let vh = $&vdd0/2
let bsel = -1
let dbest = 1e9
let up = 0
let down = 0
let c600 = 0
let dmid = 0
let fa = 0
let fb = 0
let fc = 0
let lsb = 0
let pr = 0
let pb = 0
let cc = 0
let vmx = 0
let vmn = 0
let v20 = 0
let v80 = 0
let r20 = 0
let r80 = 0
let trise = 0
let tl = 0
let pring = 0
let pbias = 0
let b = 0
let c = 0
let cv = 0
let t1 = 0
let t2 = 0
while b < 8
  let c = 0
  while c < 5
    let cv = codes[c]
    alterparam band = $&b
    alterparam code = $&cv
    reset
    tran 25p 36n 0 25p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ph0)=$&vh rise=1 td=20n > /dev/null
    meas tran t2 when v(ph0)=$&vh rise=4 td=20n > /dev/null
    let ftab[5*b+c] = -1
    if (t1 > 0) & (t2 > t1)
      let fnow = 3/(t2-t1)/1e6
      let ftab[5*b+c] = fnow
      echo f_b{$&b}_c{$&cv}_mhz = $&fnow
    end
    let c = c + 1
  end
  let b = b + 1
end
* band as the SAR decides it: the largest with f <= 600 MHz at code 256
let b = 0
while b < 8
  if (ftab[5*b+1] > 0) & (ftab[5*b+1] <= 600)
    let bsel = b
  end
  let b = b + 1
end
if bsel < 0
  let bsel = 0
end
if (ftab[5*bsel] > 600) | (ftab[5*bsel+4] < 600)
  echo "ring_tune: band $&bsel does not hold 600 MHz"
  quit 1
end
let up = ftab[5*bsel+4] - 600
let down = 600 - ftab[5*bsel]
echo up_mhz = $&up
echo down_mhz = $&down
let c = 0
while c < 4
  let fa = ftab[5*bsel+c]
  let fb = ftab[5*bsel+c+1]
  if (fa <= 600) & (fb >= 600)
    let c600 = floor(codes[c] + (600 - fa)*(codes[c+1] - codes[c])/(fb - fa) + 0.5)
  end
  let c = c + 1
end
echo band600 = $&bsel
echo code600 = $&c600
alterparam band = $&bsel
* f, ring and bias power at code600
alterparam code = $&c600
reset
tran 25p 36n 0 25p
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran t2 when v(ph0)=$&vh rise=9 td=20n > /dev/null
if (t1 > 0) & (t2 > t1)
  let fc = 8/(t2-t1)/1e6
  echo f600_mhz = $&fc
  let pr = 0
  let pb = 0
  meas tran pr avg i(vring) from=$&t1 to=$&t2 > /dev/null
  meas tran pb avg i(vbias) from=$&t1 to=$&t2 > /dev/null
  let pr = -pr*$&vdd0*1e3
  let pb = -pb*$&vdd0*1e3
  echo ring_mw = $&pr
  echo bias_mw = $&pb
  let vmx = -1
  let vmn = -1
  meas tran vmx max v(ph0) from=$&t1 to=$&t2 > /dev/null
  meas tran vmn min v(ph0) from=$&t1 to=$&t2 > /dev/null
  if (vmx > 0) & (vmn >= 0) & (vmx > vmn)
    echo ph_high_v = $&vmx
    echo ph_low_v = $&vmn
    let v20 = vmn + 0.2*(vmx - vmn)
    let v80 = vmn + 0.8*(vmx - vmn)
    let r20 = -1
    let r80 = -1
    let tl = t1 + (t2 - t1)/16
    meas tran r20 when v(ph0)=$&v20 rise=1 td=$&tl > /dev/null
    meas tran r80 when v(ph0)=$&v80 rise=1 td=$&tl > /dev/null
    if (r20 > 0) & (r80 > r20)
      let trise = (r80 - r20)*1e12
      echo rise_20_80_ps = $&trise
    end
  end
end
* LSB from code600 -/+ 16
let fa = -1
let fb = -1
let cc = c600 - 16
alterparam code = $&cc
reset
tran 25p 36n 0 25p
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran t2 when v(ph0)=$&vh rise=9 td=20n > /dev/null
if (t1 > 0) & (t2 > t1)
  let fa = 8/(t2-t1)/1e6
end
let cc = c600 + 16
alterparam code = $&cc
reset
tran 25p 36n 0 25p
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran t2 when v(ph0)=$&vh rise=9 td=20n > /dev/null
if (t1 > 0) & (t2 > t1)
  let fb = 8/(t2-t1)/1e6
end
if (fa > 0) & (fb > 0)
  let lsb = (fb - fa)/32
  echo lsb_mhz = $&lsb
end
.endc
.end
