Tiavo ring: one code step across a carry with fast low, read for 40 us
* ============================================================================================
* ring_kick_long.sp   40 us of the filtered bias's share of a code step
* ============================================================================================
* Run: benches/kick_long.py (make bias-kick-long), which gives band, cstart and cend.
* tiavo_ring with tiavo_bias and tiavo_ring_load, as in ring_kick.sp. fast falls at 0.25 us
* and the code steps cstart -> cend at 0.5 us. f is read over 64 periods before the step
* (f_before_mhz) and over 64 periods from each read time after it (df_<t>ns_mhz against
* f_before), with vbn and vbp over the same periods (dvbn_<t>ns_uv, dvbp_<t>ns_uv). There is
* no held run beside it: the filtered bias's own drift after fast falls, about 10 uV at
* typical, stays in the readings.
.option method=trap
.param band = 0
.param cstart = 512
.param cend = 512
.param tfall = 0.25u
.param tstep = 0.5u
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
Vd0 d0_i 0 PWL(0 {vdd*bit(cstart,0)} {tstep} {vdd*bit(cstart,0)} {tstep+50p} {vdd*bit(cend,0)})
Vd1 d1_i 0 PWL(0 {vdd*bit(cstart,1)} {tstep} {vdd*bit(cstart,1)} {tstep+50p} {vdd*bit(cend,1)})
Vd2 d2_i 0 PWL(0 {vdd*bit(cstart,2)} {tstep} {vdd*bit(cstart,2)} {tstep+50p} {vdd*bit(cend,2)})
Vd3 d3_i 0 PWL(0 {vdd*bit(cstart,3)} {tstep} {vdd*bit(cstart,3)} {tstep+50p} {vdd*bit(cend,3)})
Vd4 d4_i 0 PWL(0 {vdd*bit(cstart,4)} {tstep} {vdd*bit(cstart,4)} {tstep+50p} {vdd*bit(cend,4)})
Vd5 d5_i 0 PWL(0 {vdd*bit(cstart,5)} {tstep} {vdd*bit(cstart,5)} {tstep+50p} {vdd*bit(cend,5)})
Vd6 d6_i 0 PWL(0 {vdd*bit(cstart,6)} {tstep} {vdd*bit(cstart,6)} {tstep+50p} {vdd*bit(cend,6)})
Vd7 d7_i 0 PWL(0 {vdd*bit(cstart,7)} {tstep} {vdd*bit(cstart,7)} {tstep+50p} {vdd*bit(cend,7)})
Vd8 d8_i 0 PWL(0 {vdd*bit(cstart,8)} {tstep} {vdd*bit(cstart,8)} {tstep+50p} {vdd*bit(cend,8)})
Vd9 d9_i 0 PWL(0 {vdd*bit(cstart,9)} {tstep} {vdd*bit(cstart,9)} {tstep+50p} {vdd*bit(cend,9)})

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
let tr = vector(9)
let tr[0] = 100n
let tr[1] = 300n
let tr[2] = 1u
let tr[3] = 2u
let tr[4] = 5u
let tr[5] = 10u
let tr[6] = 20u
let tr[7] = 30u
let tr[8] = 39.5u
let pa = -1
let pb = -1
let f0 = 0
let n0 = 0
let p0 = 0
let fq = 0
let qn = 0
let qp = 0
let tq = 0
let k = 0
let ok = 1
tran 25p 40.5u 0 25p
meas tran pa when v(ph0)=0.9 rise=1 td=0.38u > /dev/null
meas tran pb when v(ph0)=0.9 rise=65 td=0.38u > /dev/null
if (pa < 0) | (pb <= pa) | (pb > 0.5u)
  echo "ring_kick_long: no frequency before the step"
  quit 1
end
let f0 = 64/(pb - pa)
meas tran n0 avg v(vbn) from=$&pa to=$&pb > /dev/null
meas tran p0 avg v(vbp) from=$&pa to=$&pb > /dev/null
let fq = f0/1e6
echo f_before_mhz = $&fq
while k < 9
  let tq = 0.5u + tr[k]
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=$&tq > /dev/null
  meas tran pb when v(ph0)=0.9 rise=65 td=$&tq > /dev/null
  if (pa > 0) & (pb > pa)
    let qn = 0
    let qp = 0
    meas tran qn avg v(vbn) from=$&pa to=$&pb > /dev/null
    meas tran qp avg v(vbp) from=$&pa to=$&pb > /dev/null
    let tq = floor(tr[k]*1e9 + 0.5)
    let fq = (64/(pb - pa) - f0)/1e6
    echo df_{$&tq}ns_mhz = $&fq
    let fq = (qn - n0)*1e6
    echo dvbn_{$&tq}ns_uv = $&fq
    let fq = (qp - p0)*1e6
    echo dvbp_{$&tq}ns_uv = $&fq
  else
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  echo "ring_kick_long: a read window has no 64 periods"
  quit 1
end
.endc
.end
