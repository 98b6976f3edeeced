Tiavo loop logic in ngspice: d_cosim smoke deck of tiavo_cosim.so
* Runs without kit models by `make -C rtl cosim`, right after the library is built, in
* build/rtl/smoke/ (the library is ../tiavo_cosim.so). It prints figures as "name = value"
* and, last, smoke_failures; the build fails unless that is 0.
* REF rises at 20k ns. Each write's bus is driven from the REF falling edge before its
* sampling edge to the one after, and reg_rdata is read 5 ns after the sampling edge, when
* it already shows the register at reg_addr. Writes (reset: CTRL.auto set, sequencer in BIAS):
*   100 ns  PRESET = 0x0580 (band 1, code 384)       140 ns  MSTEP = -1966
*   180 ns  KFF = 0x0050 (5 codes per edge)          220 ns  CTRL = run|inj|acq (manual)
*   300 ns  N = 13, refused                          340 ns  STATUS read (no write)
*  1020 ns  CTRL = run|inj|ff|acq|spread: the MASH 1-1 at m = -0.48 edge, dac = 384 - 2
* PPI 0x3C (ones on edges 2..5, most recent edge 5) loads pointer 5 + 6 = 3, which walks to
* edge 4. Cycles are sampled at 20k + 15 ns, on REF low after the pointer update.

* --- stimuli: ideal sources with 100 ps edges, into adc_bridges
vref  vref  0 PULSE(0 1.8 0 100p 100p 9.9n 20n)
vrstn vrstn 0 PWL(0 0 44.9n 0 45n 1.8)
vdiv8 vdiv8 0 PULSE(0 1.8 3n 100p 100p 6.57n 13.33n)
vearly vearly 0 0
* ppi[7:0] = 0011 1100
vq7 vq7 0 0
vq6 vq6 0 0
vq5 vq5 0 1.8
vq4 vq4 0 1.8
vq3 vq3 0 1.8
vq2 vq2 0 1.8
vq1 vq1 0 0
vq0 vq0 0 0
* register bus
vwd0 vwd0 0 PWL(0 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd1 vwd1 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd2 vwd2 0 PWL(0 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0)
vwd3 vwd3 0 PWL(0 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd4 vwd4 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd5 vwd5 0 PWL(0 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd6 vwd6 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0)
vwd7 vwd7 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0)
vwd8 vwd8 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0)
vwd9 vwd9 0 0
vwd10 vwd10 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0)
vwd11 vwd11 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0)
vwd12 vwd12 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0)
vwd13 vwd13 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0)
vwd14 vwd14 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0)
vwd15 vwd15 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0)
va0 va0 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0 329.9n 0 330n 1.8 349.9n 1.8 350n 0)
va1 va1 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0 329.9n 0 330n 1.8 349.9n 1.8 350n 0)
va2 va2 0 PWL(0 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0 329.9n 0 330n 1.8 349.9n 1.8 350n 0)
va3 va3 0 PWL(0 0 329.9n 0 330n 1.8 349.9n 1.8 350n 0)
vwe vwe 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 289.9n 0 290n 1.8 309.9n 1.8 310n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)

* threshold at mid-supply, 10 ps input delay
.model adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10p fall_delay=10p)
aref [vwe vwd15 vwd14 vwd13 vwd12 vwd11 vwd10 vwd9 vwd8 vwd7 vwd6 vwd5 vwd4 vwd3 vwd2 vwd1 vwd0
+     va3 va2 va1 va0 vq7 vq6 vq5 vq4 vq3 vq2 vq1 vq0 vearly vdiv8 vrstn vref]
+    [we wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+     a3 a2 a1 a0 q7 q6 q5 q4 q3 q2 q1 q0 early div8 rstn ref] adc

* --- the logic: din[32:0] and dout[53:0], each listed from the MSB down
* delay = 100 ps output delay (clock-to-output stand-in)
.model ctrl d_cosim(simulation="../tiavo_cosim.so" delay=100p)
actrl [we wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+      a3 a2 a1 a0 q7 q6 q5 q4 q3 q2 q1 q0 early div8 rstn ref]
+     [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 b2
+      acqd i2 i1 i0 p2 p1 p0 dead calf lock bfast bias ring ppien injen w1 w0
+      s7 s6 s5 s4 s3 s2 s1 s0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b1 b0] ctrl

* --- outputs back to voltages, 100 ps edges
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
aout [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 b2 bfast ring
+     acqd i2 i1 i0 p2 p1 p0 ppien injen s7 s6 s5 s4 s3 s2 s1 s0
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b1 b0]
+    [vr15 vr14 vr13 vr12 vr11 vr10 vr9 vr8 vr7 vr6 vr5 vr4 vr3 vr2 vr1 vr0 vb2 vbfast vring
+     vacqd vi2 vi1 vi0 vp2 vp1 vp0 vppien vinjen vs7 vs6 vs5 vs4 vs3 vs2 vs1 vs0
+     vd9 vd8 vd7 vd6 vd5 vd4 vd3 vd2 vd1 vd0 vb1 vb0] dac
* each analog output loaded by 1 pF to ground
cl0 vacqd 0 1p
cl1 vp0 0 1p

.control
set num_threads=1
tran 1n 4300n 0 0.1n
linearize
let hi = 0.9
let acq = v(vacqd) gt hi
let p   = (v(vp0) gt hi) + 2*(v(vp1) gt hi) + 4*(v(vp2) gt hi)
let st  = (v(vi0) gt hi) + 2*(v(vi1) gt hi) - 4*(v(vi2) gt hi)
let sv  = (v(vs0) gt hi) + 2*(v(vs1) gt hi) + 4*(v(vs2) gt hi) + 8*(v(vs3) gt hi)
+       + 16*(v(vs4) gt hi) + 32*(v(vs5) gt hi) + 64*(v(vs6) gt hi) + 128*(v(vs7) gt hi)
let dv  = (v(vd0) gt hi) + 2*(v(vd1) gt hi) + 4*(v(vd2) gt hi) + 8*(v(vd3) gt hi)
+       + 16*(v(vd4) gt hi) + 32*(v(vd5) gt hi) + 64*(v(vd6) gt hi) + 128*(v(vd7) gt hi)
+       + 256*(v(vd8) gt hi) + 512*(v(vd9) gt hi)
let bv  = (v(vb0) gt hi) + 2*(v(vb1) gt hi) + 4*(v(vb2) gt hi)
let rv  = (v(vr0) gt hi) + 2*(v(vr1) gt hi) + 4*(v(vr2) gt hi) + 8*(v(vr3) gt hi)
+       + 16*(v(vr4) gt hi) + 32*(v(vr5) gt hi) + 64*(v(vr6) gt hi) + 128*(v(vr7) gt hi)
+       + 256*(v(vr8) gt hi) + 512*(v(vr9) gt hi) + 1024*(v(vr10) gt hi) + 2048*(v(vr11) gt hi)
+       + 4096*(v(vr12) gt hi) + 8192*(v(vr13) gt hi) + 16384*(v(vr14) gt hi)
+       + 32768*(v(vr15) gt hi)
let bf  = v(vbfast) gt hi
let rg  = v(vring) gt hi
let npts = length(time)
let nfail = 0

* --- reset values and register read-back
if npts lt 1100
  echo "cosim_smoke: the run ended at sample $&npts"
  let nfail = nfail + 1
else
  let r_dac = dv[30]
  let r_band = bv[30]
  let r_fast = bf[30]
  let r_ring = rg[30]
  if (r_dac ne 512) or (r_band ne 2) or (r_fast ne 1) or (r_ring ne 1)
    echo "FAIL: reset outputs dac $&r_dac band $&r_band bias_fast $&r_fast ring_en $&r_ring"
    let nfail = nfail + 1
  end
  let rb_preset = rv[105]
  let rb_mstep = rv[145]
  let rb_kff = rv[185]
  let rb_ctrl = rv[225]
  let rb_n = rv[305]
  let rb_status = rv[345]
  let rb_ctrl2 = rv[1025]
  echo "readback_preset = $&rb_preset"
  echo "readback_mstep = $&rb_mstep"
  echo "readback_kff = $&rb_kff"
  echo "readback_ctrl = $&rb_ctrl"
  echo "readback_n = $&rb_n"
  echo "readback_status = $&rb_status"
  echo "readback_ctrl_spread = $&rb_ctrl2"
  if rb_preset ne 1408
    echo "FAIL: PRESET reads $&rb_preset, written 1408"
    let nfail = nfail + 1
  end
  if rb_mstep ne 63570
    echo "FAIL: MSTEP reads $&rb_mstep, written 63570 (-1966)"
    let nfail = nfail + 1
  end
  if rb_kff ne 80
    echo "FAIL: KFF reads $&rb_kff, written 80"
    let nfail = nfail + 1
  end
  if rb_ctrl ne 19
    echo "FAIL: CTRL reads $&rb_ctrl, written 19"
    let nfail = nfail + 1
  end
  if rb_n ne 12
    echo "FAIL: N reads $&rb_n after a refused 13"
    let nfail = nfail + 1
  end
  if (rb_status - 2*floor(rb_status/2)) ne 1
    echo "FAIL: STATUS $&rb_status does not show the refused write"
    let nfail = nfail + 1
  end
  if rb_ctrl2 ne 59
    echo "FAIL: CTRL reads $&rb_ctrl2, written 59"
    let nfail = nfail + 1
  end
  let m_fast = bf[240]
  let m_ring = rg[240]
  if (m_fast ne 0) or (m_ring ne 1)
    echo "FAIL: manual CTRL run without fast: bias_fast $&m_fast ring_en $&m_ring"
    let nfail = nfail + 1
  end
end

* --- pointer: acquisition, walk, spread (cycles k = 1 .. 213 at 20k + 15 ns)
let k = 1
let kspread = 52
let kacq = 0
let acq_ptr = -1
let walk_ptr = -1
let nsum_err = 0
let nhot_err = 0
let nsel_chg = 0
let nspread = 0
let ssum = 0
let smin = 9
let smax = -9
let ok = 1
while k le 213
  let j = 20*k + 15
  if j ge npts
    let ok = 0
    break
  end
  let jm = j - 20
  if acq[j] gt 0.5
    if kacq eq 0
      let kacq = k
      let acq_ptr = p[j]
    else
      let d = p[j] - p[jm] - st[j]
      if (d ne 0) and (d ne 8) and (d ne -8)
        let nsum_err = nsum_err + 1
      end
    end
    if sv[j] ne 2^p[j]
      let nhot_err = nhot_err + 1
    end
  end
  if k eq kspread - 1
    let walk_ptr = p[j]
  end
  if k ge kspread + 1
    let nspread = nspread + 1
    let ssum = ssum + st[j]
    if st[j] lt smin
      let smin = st[j]
    end
    if st[j] gt smax
      let smax = st[j]
    end
    if sv[j] ne sv[jm]
      let nsel_chg = nsel_chg + 1
    end
  end
  let k = k + 1
end
if (ok eq 1) and (kacq gt 0) and (nspread gt 0)
  echo "acq_cycle = $&kacq"
  echo "acq_ptr = $&acq_ptr"
  echo "walk_ptr = $&walk_ptr"
  echo "spread_cycles = $&nspread"
  echo "sel_changes = $&nsel_chg"
  echo "step_min = $&smin"
  echo "step_max = $&smax"
  let smean = ssum / nspread
  echo "step_mean = $&smean"
  echo "ptr_sum_errors = $&nsum_err"
  echo "onehot_errors = $&nhot_err"
  let dfin = dv[npts - 1]
  let bfin = bv[npts - 1]
  echo "dac_final = $&dfin"
  echo "band_final = $&bfin"
  if (acq_ptr ne 3) or (walk_ptr ne 4) or (nsum_err ne 0) or (nhot_err ne 0)
    echo "FAIL: pointer acquired $&acq_ptr, walked to $&walk_ptr (want 3, 4)"
    let nfail = nfail + 1
  end
  if (smin lt -2) or (smax gt 1) or (nsel_chg lt 40) or (abs(smean + 0.48) gt 0.02)
    echo "FAIL: spread steps from $&smin to $&smax, mean $&smean, $&nsel_chg sel changes"
    let nfail = nfail + 1
  end
  if (dfin ne 382) or (bfin ne 1)
    echo "FAIL: final dac $&dfin band $&bfin (want 382, 1)"
    let nfail = nfail + 1
  end
else
  echo "FAIL: no acquisition or too few samples"
  let nfail = nfail + 1
end
echo "smoke_failures = $&nfail"
quit
.endc
.end
