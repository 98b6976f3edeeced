Tiavo ring: response to DAC code steps with the bias filtered
* Run: benches/blocks/run.sh benches/blocks/ring_step.sp [CORNER]
* tiavo_ring + tiavo_bias; band, code, en and fast through sky130_fd_sc_hd__buf_1 cells from
* ideal levels, the code bits stepping with 50 ps edges into the buffers; ph0..ph7 carry
* tiavo_ring_load; injection inputs idle.
* The corner's 600 MHz code c600 is found first with fast = 1 (as in benches/ring.sp). The
* steps run about the carry m = 64 floor((c600 + 32)/64) next to it, so every step flips the
* bits below m: fast falls at 0.2 us, then the code goes m-1 -> m (0.45 us) -> m-1 (0.6 us)
* -> m+23 (0.75 us) -> m-1 (0.9 us), 150 ns a step.
* Two runs: one holds the code (the drift of the bias after fast falls), one steps; every
* figure is the stepped run minus the held one. Each step is read from the rising crossings
* of ph0: f before (16 periods ending 3 ns before the step) and after (the last 16 periods of
* the window); tau_ns, the time from the step to the end of the first period whose frequency
* has moved 63% of the way; the lag in edges at the end of the window against a ring that
* took the new frequency at once; kick_edges = 8 (f_after - f_before) tau - lag (edges,
* + = ahead of a first-order response of that tau).
* Prints, for the 24-code steps: step_up_mhz, step_up_tau_ns, step_up_kick_edges,
* step_dn_mhz, step_dn_tau_ns, step_dn_kick_edges; the same with step1_ for the 1-code steps;
* code600, carry_code, lsb_mhz.
.option method=trap
.param band=0 code=256 tfall=1 t1=1 t2=2 t3=3 t4=4 s1=256 s2=256 s3=256 s4=256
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
Vd0 d0_i 0 PWL(0 {vdd*bit(code,0)} {t1} {vdd*bit(code,0)} {t1+50p} {vdd*bit(s1,0)} {t2} {vdd*bit(s1,0)} {t2+50p} {vdd*bit(s2,0)} {t3} {vdd*bit(s2,0)} {t3+50p} {vdd*bit(s3,0)} {t4} {vdd*bit(s3,0)} {t4+50p} {vdd*bit(s4,0)})
Vd1 d1_i 0 PWL(0 {vdd*bit(code,1)} {t1} {vdd*bit(code,1)} {t1+50p} {vdd*bit(s1,1)} {t2} {vdd*bit(s1,1)} {t2+50p} {vdd*bit(s2,1)} {t3} {vdd*bit(s2,1)} {t3+50p} {vdd*bit(s3,1)} {t4} {vdd*bit(s3,1)} {t4+50p} {vdd*bit(s4,1)})
Vd2 d2_i 0 PWL(0 {vdd*bit(code,2)} {t1} {vdd*bit(code,2)} {t1+50p} {vdd*bit(s1,2)} {t2} {vdd*bit(s1,2)} {t2+50p} {vdd*bit(s2,2)} {t3} {vdd*bit(s2,2)} {t3+50p} {vdd*bit(s3,2)} {t4} {vdd*bit(s3,2)} {t4+50p} {vdd*bit(s4,2)})
Vd3 d3_i 0 PWL(0 {vdd*bit(code,3)} {t1} {vdd*bit(code,3)} {t1+50p} {vdd*bit(s1,3)} {t2} {vdd*bit(s1,3)} {t2+50p} {vdd*bit(s2,3)} {t3} {vdd*bit(s2,3)} {t3+50p} {vdd*bit(s3,3)} {t4} {vdd*bit(s3,3)} {t4+50p} {vdd*bit(s4,3)})
Vd4 d4_i 0 PWL(0 {vdd*bit(code,4)} {t1} {vdd*bit(code,4)} {t1+50p} {vdd*bit(s1,4)} {t2} {vdd*bit(s1,4)} {t2+50p} {vdd*bit(s2,4)} {t3} {vdd*bit(s2,4)} {t3+50p} {vdd*bit(s3,4)} {t4} {vdd*bit(s3,4)} {t4+50p} {vdd*bit(s4,4)})
Vd5 d5_i 0 PWL(0 {vdd*bit(code,5)} {t1} {vdd*bit(code,5)} {t1+50p} {vdd*bit(s1,5)} {t2} {vdd*bit(s1,5)} {t2+50p} {vdd*bit(s2,5)} {t3} {vdd*bit(s2,5)} {t3+50p} {vdd*bit(s3,5)} {t4} {vdd*bit(s3,5)} {t4+50p} {vdd*bit(s4,5)})
Vd6 d6_i 0 PWL(0 {vdd*bit(code,6)} {t1} {vdd*bit(code,6)} {t1+50p} {vdd*bit(s1,6)} {t2} {vdd*bit(s1,6)} {t2+50p} {vdd*bit(s2,6)} {t3} {vdd*bit(s2,6)} {t3+50p} {vdd*bit(s3,6)} {t4} {vdd*bit(s3,6)} {t4+50p} {vdd*bit(s4,6)})
Vd7 d7_i 0 PWL(0 {vdd*bit(code,7)} {t1} {vdd*bit(code,7)} {t1+50p} {vdd*bit(s1,7)} {t2} {vdd*bit(s1,7)} {t2+50p} {vdd*bit(s2,7)} {t3} {vdd*bit(s2,7)} {t3+50p} {vdd*bit(s3,7)} {t4} {vdd*bit(s3,7)} {t4+50p} {vdd*bit(s4,7)})
Vd8 d8_i 0 PWL(0 {vdd*bit(code,8)} {t1} {vdd*bit(code,8)} {t1+50p} {vdd*bit(s1,8)} {t2} {vdd*bit(s1,8)} {t2+50p} {vdd*bit(s2,8)} {t3} {vdd*bit(s2,8)} {t3+50p} {vdd*bit(s3,8)} {t4} {vdd*bit(s3,8)} {t4+50p} {vdd*bit(s4,8)})
Vd9 d9_i 0 PWL(0 {vdd*bit(code,9)} {t1} {vdd*bit(code,9)} {t1+50p} {vdd*bit(s1,9)} {t2} {vdd*bit(s1,9)} {t2+50p} {vdd*bit(s2,9)} {t3} {vdd*bit(s2,9)} {t3+50p} {vdd*bit(s3,9)} {t4} {vdd*bit(s3,9)} {t4+50p} {vdd*bit(s4,9)})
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
let m = 0
let cm1 = 0
let cp23 = 0
let tsv = vector(4)
let fref = vector(240)
let fst = vector(240)
let dref = vector(4)
let lref = vector(4)
let fbref = vector(4)
let r = 0
let kv = vector(4)
let j = 0
let ts = 0
let tdq = 0
let fbf = 0
let faf = 0
let t0 = 0
let tn = 0
let tn1 = 0
let nmax = 0
let n = 0
let ta = 0
let tb = 0
let tau = 0
let fr = 0
let fq = 0
let lag = 0
let kick = 0
let dfm = 0
let taun = 0
let tq = 0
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

* ---- the steps about the carry next to the 600 MHz code
let m = 64*floor((cc + 32)/64)
if m < 64
  let m = 64
end
if m > 960
  let m = 960
end
let cm1 = m - 1
let cp23 = m + 23
echo carry_code = $&m
* run 0 holds the code at m-1 (the drift of the filtered bias alone), run 1 steps; each
* figure is the stepped run minus run 0
let r = 0
while r < 2
  alterparam code = $&cm1
  if r = 0
    alterparam s1 = $&cm1
    alterparam s3 = $&cm1
  else
    alterparam s1 = $&m
    alterparam s3 = $&cp23
  end
  alterparam s2 = $&cm1
  alterparam s4 = $&cm1
  alterparam tfall = 0.2u
  alterparam t1 = 0.45u
  alterparam t2 = 0.6u
  alterparam t3 = 0.75u
  alterparam t4 = 0.9u
  reset
  tran 25p 1.05u 0 25p
  let tsv[0] = 0.45u
  let tsv[1] = 0.6u
  let tsv[2] = 0.75u
  let tsv[3] = 0.9u
  let j = 0
  while j < 4
    let ts = tsv[j] + 0.05n
    let tdq = ts - 30n
    let pa = -1
    let pb = -1
    meas tran pa when v(ph0)=0.9 rise=1 td=$&tdq > /dev/null
    meas tran pb when v(ph0)=0.9 rise=17 td=$&tdq > /dev/null
    let fbf = 16/(pb - pa)
    let tdq = ts + 120n
    let pa = -1
    let pb = -1
    meas tran pa when v(ph0)=0.9 rise=1 td=$&tdq > /dev/null
    meas tran pb when v(ph0)=0.9 rise=17 td=$&tdq > /dev/null
    let faf = 16/(pb - pa)
    let t0 = -1
    meas tran t0 when v(ph0)=0.9 rise=1 td=$&ts > /dev/null
    let nmax = floor((pb - t0)*faf + 0.5)
    let lag = ((pb - t0) - nmax/faf)*8*faf
    * per-period frequency over the first 60 periods after the step
    let n = 1
    let tn = t0
    let tq = t0 + 0.1n
    while n <= 60
      let tn1 = -1
      meas tran tn1 when v(ph0)=0.9 rise=$&n td=$&tq > /dev/null
      let fq = 1/(tn1 - tn)
      if r = 0
        let fref[60*j + n - 1] = fq
      else
        let fst[60*j + n - 1] = fq
      end
      let tn = tn1
      let n = n + 1
    end
    if r = 0
      let dref[j] = faf - fbf
      let lref[j] = lag
    else
      let dfm = (faf - fbf) - dref[j]
      let lag = lag - lref[j]
      let taun = -1
      let n = 1
      while (taun < 0) & (n <= 60)
        if ((fst[60*j + n - 1] - fref[60*j + n - 1]) - (fbf - fbref[j]))/dfm >= 0.632
          let taun = n/faf
        end
        let n = n + 1
      end
      let kick = 8*dfm*taun - lag
      let tau = taun*1e9
      let dfm = dfm/1e6
      if j = 0
        echo step1_up_mhz = $&dfm
        echo step1_up_tau_ns = $&tau
        echo step1_up_kick_edges = $&kick
      end
      if j = 1
        echo step1_dn_mhz = $&dfm
        echo step1_dn_tau_ns = $&tau
        echo step1_dn_kick_edges = $&kick
      end
      if j = 2
        echo step_up_mhz = $&dfm
        echo step_up_tau_ns = $&tau
        echo step_up_kick_edges = $&kick
      end
      if j = 3
        echo step_dn_mhz = $&dfm
        echo step_dn_tau_ns = $&tau
        echo step_dn_kick_edges = $&kick
      end
    end
    if r = 0
      let fbref[j] = fbf
    end
    let j = j + 1
  end
  let r = r + 1
end
.endc
.end
