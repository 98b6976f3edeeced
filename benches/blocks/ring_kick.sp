Tiavo ring: the filtered bias's share of code steps inside a group and across a carry
* ============================================================================================
* ring_kick.sp   code-step share of the filtered bias, fast low
* ============================================================================================
* Run: benches/blocks/run.sh benches/blocks/ring_kick.sp [CORNER]
* The code steps about the carry m next to code600 (found with fast = 1 as in ring_step.sp,
* or next to code_in in band_in when the caller gives them): m+32 -> m+8 inside the group
* that starts at m (kick_step = 0), m+8 -> m-16 across the carry (kick_step = 1), each
* 0.25 us after fast falls and read for 0.44 us. kick_step = -1 takes both in one pair of
* runs, the carry step 0.44 us after the group step. A run held at the start code (m+32 with
* -1) is subtracted from every reading.
* K is read as the loop's tune reads it: fast = 1, each code from the ring's start, 24 ns,
* the whole periods of the last 14 ns.
* The df windows count periods from the first ph0 crossing after the step: 0 to 36 (the
* first 60 ns), then 30 at a time (about 50 ns) up to 216. df_60ns uses periods 36 to 52,
* df_end and the lag 234 to 250. gain_* is df over (code step x K). The tail is a one-pole
* fit to the windows after 60 ns, df = final + tail exp(-(t - 60 ns)/tau) averaged over each
* window. tail_mhz is its part at 60 ns (+ = the ring above its fitted final frequency),
* tail_lsb_per_code the same over |code step| x K, and lag_edges is taken against a ring
* that took the end frequency at the first crossing (+ = behind). A figure whose crossings
* are not all found is not printed. The model's share is read from the windows with the final
* value held at 24 K (benches/model.py, kick_tail), which a window of 0.44 us resolves far
* better than this free fit; the free fit is printed for reading beside it.
.option method=trap
.param band=0 code=256 tfall=1 t1=1 t2=2 t3=3 s1=256 s2=256 s3=256
.param band_in=-1
.param code_in=-1
* The model and loop benches run steps 0 and 1 as two decks side by side, because both
* steps in one pair of runs made this the longest deck of CI's critical path.
.param kick_step = -1
.csparam bin={band_in}
.csparam cin={code_in}
.csparam kst={kick_step}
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
Vd0 d0_i 0 PWL(0 {vdd*bit(code,0)} {t1} {vdd*bit(code,0)} {t1+50p} {vdd*bit(s1,0)} {t2} {vdd*bit(s1,0)} {t2+50p} {vdd*bit(s2,0)} {t3} {vdd*bit(s2,0)} {t3+50p} {vdd*bit(s3,0)})
Vd1 d1_i 0 PWL(0 {vdd*bit(code,1)} {t1} {vdd*bit(code,1)} {t1+50p} {vdd*bit(s1,1)} {t2} {vdd*bit(s1,1)} {t2+50p} {vdd*bit(s2,1)} {t3} {vdd*bit(s2,1)} {t3+50p} {vdd*bit(s3,1)})
Vd2 d2_i 0 PWL(0 {vdd*bit(code,2)} {t1} {vdd*bit(code,2)} {t1+50p} {vdd*bit(s1,2)} {t2} {vdd*bit(s1,2)} {t2+50p} {vdd*bit(s2,2)} {t3} {vdd*bit(s2,2)} {t3+50p} {vdd*bit(s3,2)})
Vd3 d3_i 0 PWL(0 {vdd*bit(code,3)} {t1} {vdd*bit(code,3)} {t1+50p} {vdd*bit(s1,3)} {t2} {vdd*bit(s1,3)} {t2+50p} {vdd*bit(s2,3)} {t3} {vdd*bit(s2,3)} {t3+50p} {vdd*bit(s3,3)})
Vd4 d4_i 0 PWL(0 {vdd*bit(code,4)} {t1} {vdd*bit(code,4)} {t1+50p} {vdd*bit(s1,4)} {t2} {vdd*bit(s1,4)} {t2+50p} {vdd*bit(s2,4)} {t3} {vdd*bit(s2,4)} {t3+50p} {vdd*bit(s3,4)})
Vd5 d5_i 0 PWL(0 {vdd*bit(code,5)} {t1} {vdd*bit(code,5)} {t1+50p} {vdd*bit(s1,5)} {t2} {vdd*bit(s1,5)} {t2+50p} {vdd*bit(s2,5)} {t3} {vdd*bit(s2,5)} {t3+50p} {vdd*bit(s3,5)})
Vd6 d6_i 0 PWL(0 {vdd*bit(code,6)} {t1} {vdd*bit(code,6)} {t1+50p} {vdd*bit(s1,6)} {t2} {vdd*bit(s1,6)} {t2+50p} {vdd*bit(s2,6)} {t3} {vdd*bit(s2,6)} {t3+50p} {vdd*bit(s3,6)})
Vd7 d7_i 0 PWL(0 {vdd*bit(code,7)} {t1} {vdd*bit(code,7)} {t1+50p} {vdd*bit(s1,7)} {t2} {vdd*bit(s1,7)} {t2+50p} {vdd*bit(s2,7)} {t3} {vdd*bit(s2,7)} {t3+50p} {vdd*bit(s3,7)})
Vd8 d8_i 0 PWL(0 {vdd*bit(code,8)} {t1} {vdd*bit(code,8)} {t1+50p} {vdd*bit(s1,8)} {t2} {vdd*bit(s1,8)} {t2+50p} {vdd*bit(s2,8)} {t3} {vdd*bit(s2,8)} {t3+50p} {vdd*bit(s3,8)})
Vd9 d9_i 0 PWL(0 {vdd*bit(code,9)} {t1} {vdd*bit(code,9)} {t1+50p} {vdd*bit(s1,9)} {t2} {vdd*bit(s1,9)} {t2+50p} {vdd*bit(s2,9)} {t3} {vdd*bit(s2,9)} {t3+50p} {vdd*bit(s3,9)})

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
let tfl = 0.05u
let tst = 0.3u
let wst = 0.44u
let nfirst = 36
let nwin = 30
let nend = 250
* every vector is made before the first run: a vector made after it lives in that run's
* plot and is gone once the next run starts
let pa = 0
let pb = 0
let pc = 0
let nk = 0
let nq = 0
let j = 0
let k = 0
let r = 0
let i = 0
let m = 0
let ctop = 0
let cmid = 0
let clow = 0
let fq = 0
let kgrp = 0
let kcry = 0
let nst = 0
let cstart = 0
let cs1 = 0
let cs2 = 0
let cs3 = 0
let tq = 0
let tq2 = 0
let tstop = 0
let nw = 0
let nb = 0
let ts = 0
let tend = 0
let ok = 0
let fbf = 0
let t0 = 0
let tdq = 0
let tlast = 0
let nlast = 0
let qa = 0
let qb = 0
let qc = 0
let qd = 0
let qe = 0
let qf = 0
let ta = 0
let tb = 0
let cfrom = 0
let cto = 0
let dc = 0
let kq = 0
let base = 0
let fbs = 0
let fbh = 0
let n1 = 0
let n2 = 0
let fs = 0
let fh = 0
let tc = 0
let d60 = 0
let fae = 0
let fhe = 0
let dend = 0
let ls = 0
let lh = 0
let nf = 0
let best = 0
let taub = 0
let ab = 0
let cfin = 0
let pass = 0
let tlo = 0
let rstep = 0
let npt = 0
let tau = 0
let sg = 0
let sy = 0
let sgg = 0
let sgy = 0
let det = 0
let aq = 0
let cq = 0
let res = 0
let kcode = vector(3)
let kf = vector(3)
let tsv = vector(3)
let cbefore = vector(3)
let cafter = vector(3)
let bnd = vector(10)
let cref = vector(30)
let cst = vector(30)
let fbref = vector(3)
let fbst = vector(3)
let okref = vector(3)
let okst = vector(3)
let vref = vector(18)
let vst = vector(18)
let c60 = vector(6)
let dfw = vector(7)
let twb = vector(6)
let twc = vector(6)
let yv = vector(6)
let gv = vector(6)

* ============================================================================================
* 600 MHz code
* ============================================================================================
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
if bin >= 0
  let bsel = bin
  let cc = cin
  alterparam band = $&bsel
else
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
    echo "ring_kick: no 600 MHz code found"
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
  echo lsb_mhz = $&lsb
end
alterparam code = $&cc
echo band600 = $&bsel
echo code600 = $&cc

* ============================================================================================
* Codes about the carry
* ============================================================================================
let m = 64*floor((cc + 32)/64)
if m < 64
  let m = 64
end
if m > 960
  let m = 960
end
let ctop = m + 32
let cmid = m + 8
let clow = m - 16
echo carry_code = $&m

* ============================================================================================
* K with fast = 1
* ============================================================================================
let kcode[0] = ctop
let kcode[1] = cmid
let kcode[2] = clow
let j = 0
while j < 3
  let nq = kcode[j]
  alterparam code = $&nq
  reset
  tran 25p 24n 0 25p
  let kf[j] = -1
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=10n > /dev/null
  meas tran pb when v(ph0)=0.9 rise=2 td=10n > /dev/null
  if (pa > 0) & (pb > pa)
    * drop a crossing closer than half a period to the run's end, so the count always exists
    let nk = floor((24n - pa)/(pb - pa) - 0.5)
    if nk >= 2
      let nq = nk + 1
      let pc = -1
      meas tran pc when v(ph0)=0.9 rise=$&nq td=10n > /dev/null
      if pc > pb
        let kf[j] = nk/(pc - pa)
      end
    end
  end
  let j = j + 1
end
if kf[0] > 0
  let fq = kf[0]/1e6
  echo f_fast_top_mhz = $&fq
end
if kf[1] > 0
  let fq = kf[1]/1e6
  echo f_fast_mid_mhz = $&fq
end
if kf[2] > 0
  let fq = kf[2]/1e6
  echo f_fast_low_mhz = $&fq
end
let kgrp = -1
let kcry = -1
if (kf[0] > 0) & (kf[1] > 0)
  let kgrp = (kf[0] - kf[1])/24
  let fq = kgrp/1e6
  echo group_k_mhz = $&fq
end
if (kf[1] > 0) & (kf[2] > 0)
  let kcry = (kf[1] - kf[2])/24
  let fq = kcry/1e6
  echo carry_k_mhz = $&fq
end

* ============================================================================================
* Stepped runs, fast low: run 0 holds the start code, run 1 steps
* ============================================================================================
let nst = 2
let cstart = ctop
let cs1 = cmid
let cs2 = clow
let cs3 = clow
if kst = 0
  let nst = 1
  let cs2 = cmid
  let cs3 = cmid
end
if kst = 1
  let nst = 1
  let cstart = cmid
  let cs1 = clow
end
let tsv[0] = tst
let tsv[1] = tst + wst
let tsv[2] = tst + 2*wst
let tstop = tst + nst*wst
let cbefore[0] = cstart
let cafter[0] = cs1
let cbefore[1] = cs1
let cafter[1] = cs2
let cbefore[2] = cs2
let cafter[2] = cs3
let tq = tsv[1]
let tq2 = tsv[2]

* crossing counts: window bounds 0, 36, 66 .. 216, then 234 and 250 for the end
let nw = 7
let bnd[0] = 0
let k = 1
while k <= nw
  let bnd[k] = nfirst + nwin*(k - 1)
  let k = k + 1
end
let bnd[8] = nend - 16
let bnd[9] = nend
let nb = 10

let r = 0
while r < 2
  alterparam code = $&cstart
  if r = 0
    alterparam s1 = $&cstart
    alterparam s2 = $&cstart
    alterparam s3 = $&cstart
  else
    alterparam s1 = $&cs1
    alterparam s2 = $&cs2
    alterparam s3 = $&cs3
  end
  alterparam tfall = $&tfl
  alterparam t1 = $&tst
  alterparam t2 = $&tq
  alterparam t3 = $&tq2
  reset
  tran 25p $&tstop 0 25p
  let j = 0
  while j < nst
    let ts = tsv[j] + 0.05n
    let tend = ts + wst - 0.05n
    let ok = 0
    let fbf = -1
    let t0 = -1
    let tdq = ts - 56n
    let pa = -1
    let pb = -1
    meas tran pa when v(ph0)=0.9 rise=1 td=$&tdq > /dev/null
    meas tran pb when v(ph0)=0.9 rise=33 td=$&tdq > /dev/null
    if (pa > 0) & (pb > pa) & (pb < ts)
      let fbf = 32/(pb - pa)
      meas tran t0 when v(ph0)=0.9 rise=1 td=$&ts > /dev/null
    end
    * every crossing the windows need, in order; a count is measured only where the latest
    * frequency puts it half a period inside the window, so no measure runs past the next step
    if t0 > 0
      let ok = 1
      let tdq = t0 + 0.1n
      let tlast = t0
      let nlast = 0
      let fnow = fbf
      let k = 1
      while k < nb
        let nq = bnd[k]
        let pc = -1
        if (ok = 1) & (tlast + (nq - nlast + 0.5)/fnow < tend)
          meas tran pc when v(ph0)=0.9 rise=$&nq td=$&tdq > /dev/null
        end
        if pc > tlast
          let fnow = (nq - nlast)/(pc - tlast)
          let tlast = pc
          let nlast = nq
        else
          let ok = 0
        end
        if r = 0
          let cref[nb*j + k] = pc
        else
          let cst[nb*j + k] = pc
        end
        let k = k + 1
      end
      let pc = -1
      let nq = nfirst + 16
      meas tran pc when v(ph0)=0.9 rise=$&nq td=$&tdq > /dev/null
      let c60[2*j + r] = pc
      if pc < 0
        let ok = 0
      end
    end

    * bias lines: before, 60 to 110 ns, end window
    if ok = 1
      let qa = -1
      let qb = -1
      let qc = -1
      let qd = -1
      let qe = -1
      let qf = -1
      let ta = pa
      let tb = pb
      meas tran qa avg v(vbn) from=$&ta to=$&tb > /dev/null
      meas tran qb avg v(vbp) from=$&ta to=$&tb > /dev/null
      if r = 0
        let ta = cref[nb*j + 1]
        let tb = cref[nb*j + 2]
      else
        let ta = cst[nb*j + 1]
        let tb = cst[nb*j + 2]
      end
      meas tran qc avg v(vbn) from=$&ta to=$&tb > /dev/null
      meas tran qd avg v(vbp) from=$&ta to=$&tb > /dev/null
      if r = 0
        let ta = cref[nb*j + 8]
        let tb = cref[nb*j + 9]
      else
        let ta = cst[nb*j + 8]
        let tb = cst[nb*j + 9]
      end
      meas tran qe avg v(vbn) from=$&ta to=$&tb > /dev/null
      meas tran qf avg v(vbp) from=$&ta to=$&tb > /dev/null
      if r = 0
        let vref[6*j] = qa
        let vref[6*j + 1] = qb
        let vref[6*j + 2] = qc
        let vref[6*j + 3] = qd
        let vref[6*j + 4] = qe
        let vref[6*j + 5] = qf
      else
        let vst[6*j] = qa
        let vst[6*j + 1] = qb
        let vst[6*j + 2] = qc
        let vst[6*j + 3] = qd
        let vst[6*j + 4] = qe
        let vst[6*j + 5] = qf
      end
    end
    if r = 0
      let fbref[j] = fbf
      let cref[nb*j] = t0
      let okref[j] = ok
    else
      let fbst[j] = fbf
      let cst[nb*j] = t0
      let okst[j] = ok
    end
    let j = j + 1
  end
  let r = r + 1
end

* ============================================================================================
* Figures per step, the held run subtracted
* ============================================================================================
let j = 0
while j < nst
  let cfrom = cbefore[j]
  let cto = cafter[j]
  let dc = cto - cfrom
  set pre = carry_down
  let kq = kcry
  if (cfrom = ctop) & (cto = cmid)
    set pre = group_down
    let kq = kgrp
  end
  echo {$pre}_start_code = $&cfrom
  echo {$pre}_end_code = $&cto
  if (okref[j] = 1) & (okst[j] = 1)
    let base = nb*j
    let ts = tsv[j] + 0.05n
    let fbs = fbst[j]
    let fbh = fbref[j]

    * windows
    let k = 0
    while k < nw
      let n1 = bnd[k]
      let n2 = bnd[k + 1]
      let fs = (n2 - n1)/(cst[base + k + 1] - cst[base + k])
      let fh = (n2 - n1)/(cref[base + k + 1] - cref[base + k])
      let dfw[k] = (fs - fbs) - (fh - fbh)
      if k > 0
        let twb[k - 1] = cst[base + k] - ts
        let twc[k - 1] = cst[base + k + 1] - ts
        let yv[k - 1] = dfw[k]
      end
      let k = k + 1
    end
    let fq = dfw[0]/1e6
    echo {$pre}_df_30ns_mhz = $&fq
    let k = 1
    while k < nw
      let tc = floor((nfirst + nwin*(k - 0.5))/0.6 + 0.5)
      let fq = dfw[k]/1e6
      echo {$pre}_df_{$&tc}ns_mhz = $&fq
      let k = k + 1
    end

    * 60 ns and end
    let fs = 16/(c60[2*j + 1] - cst[base + 1])
    let fh = 16/(c60[2*j] - cref[base + 1])
    let d60 = (fs - fbs) - (fh - fbh)
    let fae = 16/(cst[base + 9] - cst[base + 8])
    let fhe = 16/(cref[base + 9] - cref[base + 8])
    let dend = (fae - fbs) - (fhe - fbh)
    let fq = d60/1e6
    echo {$pre}_df_60ns_mhz = $&fq
    let fq = dend/1e6
    echo {$pre}_df_end_mhz = $&fq
    if kq > 0
      let fq = d60/(dc*kq)
      echo {$pre}_gain_60ns = $&fq
      let fq = dend/(dc*kq)
      echo {$pre}_gain_end = $&fq
    end
    let ls = 8*(fae*(cst[base + 9] - cst[base]) - nend)
    let lh = 8*(fhe*(cref[base + 9] - cref[base]) - nend)
    let fq = ls - lh
    echo {$pre}_lag_edges = $&fq

    * bias lines, microvolts
    let fq = ((vst[6*j + 2] - vst[6*j]) - (vref[6*j + 2] - vref[6*j]))*1e6
    echo {$pre}_vbn_85ns_uv = $&fq
    let fq = ((vst[6*j + 3] - vst[6*j + 1]) - (vref[6*j + 3] - vref[6*j + 1]))*1e6
    echo {$pre}_vbp_85ns_uv = $&fq
    let fq = ((vst[6*j + 4] - vst[6*j]) - (vref[6*j + 4] - vref[6*j]))*1e6
    echo {$pre}_vbn_end_uv = $&fq
    let fq = ((vst[6*j + 5] - vst[6*j + 1]) - (vref[6*j + 5] - vref[6*j + 1]))*1e6
    echo {$pre}_vbp_end_uv = $&fq

    * one-pole fit after 60 ns: a grid of tau from 20 ns to 20 us, then a finer one about the best
    let nf = nw - 1
    let best = -1
    let taub = 0
    let ab = 0
    let cfin = 0
    let pass = 0
    let tlo = 20n
    let rstep = 1000^(1/39)
    let npt = 40
    while pass < 2
      let i = 0
      while i < npt
        let tau = tlo*rstep^i
        let gv = tau/(twc - twb)*(exp(-(twb - 60n)/tau) - exp(-(twc - 60n)/tau))
        let sg = mean(gv)
        let sy = mean(yv)
        let sgg = mean(gv*gv)
        let sgy = mean(gv*yv)
        let det = sgg - sg*sg
        if det > 0
          let aq = (sgy - sg*sy)/det
          let cq = sy - aq*sg
          let res = mean((yv - cq - aq*gv)*(yv - cq - aq*gv))
          if (best < 0) | (res < best)
            let best = res
            let taub = tau
            let ab = aq
            let cfin = cq
          end
        end
        let i = i + 1
      end
      let tlo = taub/1000^(1/39)
      let rstep = 1000^(2/39/20)
      let npt = 21
      let pass = pass + 1
    end
    if best >= 0
      let fq = ab/1e6
      echo {$pre}_tail_mhz = $&fq
      let fq = taub*1e9
      echo {$pre}_tail_ns = $&fq
      let fq = cfin/1e6
      echo {$pre}_fit_final_mhz = $&fq
      let fq = sqrt(best)/1e6
      echo {$pre}_fit_rms_mhz = $&fq
      if kq > 0
        let fq = ab/(abs(dc)*kq)
        echo {$pre}_tail_lsb_per_code = $&fq
      end
    end
  end
  let j = j + 1
end
.endc
.end
