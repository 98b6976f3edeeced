Tiavo loop logic in ngspice: d_cosim smoke deck of tiavo_cosim.so
* Runs outside signoff, without kit models, from the folder that holds the library:
*   make -C rtl cosim-smoke   (builds ../build/rtl/tiavo_cosim.so and runs this deck there)
* Sequence (REF 50 MHz, rising edges at 20k ns; register bus changes on REF falling edges):
*   rst_n low to 45 ns; PRESET = 0x0580 (band 1, code 384) at 100 ns; MSTEP = -1966 at 140 ns;
*   KFF = 0x0050 (5 codes per edge) at 180 ns; CTRL = run|inj|acq at 220 ns (integer mode,
*   acquisition from the PPI, then the walk to P_det = 0); CTRL = run|inj|ff|acq|spread at
*   1020 ns: the pointer steps by the MASH 1-1 at m = -0.48 edge; dac = 384 + round(-0.48*5).
* PPI pattern 0x3C (run of ones on edges 2..5, most recent edge 5): pointer 5 + 6 = 3 mod 8.
* Figures are sampled at 20k + 15 ns (REF low, after the pointer update on the falling edge).

* --- stimuli: ideal sources with 100 ps edges, into adc_bridges
vref  vref  0 PULSE(0 1.8 0 100p 100p 9.9n 20n)
vrstn vrstn 0 PWL(0 0 44.9n 0 45n 1.8)
vdiv8 vdiv8 0 0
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
* register bus: one window a write, from the REF falling edge before the sampling edge to the one after
vwd0 vwd0 0 PWL(0 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd1 vwd1 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
vwd2 vwd2 0 0
vwd3 vwd3 0 PWL(0 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)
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
va0 va0 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0)
va1 va1 0 PWL(0 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0)
va2 va2 0 0
va3 va3 0 0
vwe vwe 0 PWL(0 0 89.9n 0 90n 1.8 109.9n 1.8 110n 0 129.9n 0 130n 1.8 149.9n 1.8 150n 0 169.9n 0 170n 1.8 189.9n 1.8 190n 0 209.9n 0 210n 1.8 229.9n 1.8 230n 0 1009.9n 0 1010n 1.8 1029.9n 1.8 1030n 0)

* threshold at mid-supply, 10 ps input delay
.model adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=10p fall_delay=10p)
aref [vwe vwd15 vwd14 vwd13 vwd12 vwd11 vwd10 vwd9 vwd8 vwd7 vwd6 vwd5 vwd4 vwd3 vwd2 vwd1 vwd0
+     va3 va2 va1 va0 vq7 vq6 vq5 vq4 vq3 vq2 vq1 vq0 vearly vdiv8 vrstn vref]
+    [we wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+     a3 a2 a1 a0 q7 q6 q5 q4 q3 q2 q1 q0 early div8 rstn ref] adc

* --- the logic: din[32:0] and dout[38:0], each listed from the MSB down
* delay = 100 ps output delay (clock-to-output stand-in)
.model ctrl d_cosim(simulation="./tiavo_cosim.so" delay=100p)
actrl [we wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+      a3 a2 a1 a0 q7 q6 q5 q4 q3 q2 q1 q0 early div8 rstn ref]
+     [z38 z37 acqd i2 i1 i0 p2 p1 p0 dead calf lock bfast bias ring ppien injen w1 w0
+      s7 s6 s5 s4 s3 s2 s1 s0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b1 b0] ctrl

* --- outputs back to voltages, 100 ps edges
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
aout [acqd i2 i1 i0 p2 p1 p0 ppien injen s7 s6 s5 s4 s3 s2 s1 s0
+     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b1 b0]
+    [vacqd vi2 vi1 vi0 vp2 vp1 vp0 vppien vinjen vs7 vs6 vs5 vs4 vs3 vs2 vs1 vs0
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
let bv  = (v(vb0) gt hi) + 2*(v(vb1) gt hi)
let npts = length(time)
* cycles sampled: k = 1 .. 213 (t = 20k + 15 ns); spread from the first REF edge after 1020 ns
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
else
  echo "cosim_smoke: no acquisition or too few samples; no figures"
end
quit
.endc
.end
