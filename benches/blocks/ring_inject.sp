Tiavo ring injection: phase response curve and edge map
* Run: benches/blocks/run.sh benches/blocks/ring_inject.sp [CORNER]
* tiavo_ring + tiavo_bias (fast = 1) free-running at the corner's own 600 MHz code, found
* first as benches/ring.sp finds it (band by SAR at code 256, code by two secant steps from
* 256 and 768), or the band_in and code_in that the caller gives (then no search runs and
* band600/code600 print them); inputs through sky130_fd_sc_hd__buf_1; ph0..ph7 carry
* tiavo_ring_load.
* One injection pulse (about 420 ps, PWL through one sky130_fd_sc_hd__inv_4 per polarity)
* on one edge; the phase it leaves is read from ph0 near 19 ns, about 5 ns later, against an
* uninjected run.
* Offset x (edges) = (pulse centre at the injn pin - natural rising crossing of ph_k) / (T/8).
* Phase shift (edges, + = advanced) = (t_ref - t_inj) / (T/8).
* Prints: band600, code600, period_ps, prc_x<i> / prc_s<i> pairs (edge 0, x from -4 to +4 in
* 0.25 steps), prc_zero_edges (stable zero: shift falls through 0; the edge crosses this far
* before the pulse centre), prc_zero_ps, beta (minus the slope there, from two more runs 0.25
* edge either side of the interpolated zero), prc_peak_edges (largest |shift| of the sweep),
* prc_adv_edges and prc_ret_edges (largest advance and largest retard), and edge_k_ok (1 when,
* at the centre of a pulse on edge k fired one edge early, ph_k has risen most and ph_(k+4)
* fallen most against the uninjected run).
* Then, with beta_codes = 1, beta again at codes 256 and 767 of the same band (beta_c256,
* beta_c767, with prc_zero_edges_c256 and _c767): a reference run at the code, then two runs
* 0.25 edge either side of the 600 MHz code's zero, and two more about the new zero when it
* falls outside them.
.option method=trap
.param band=0 code=256
* PRC points over +/-4 edges (33: 0.25-edge steps), and the edge map on or off
.param prc_pts=33
.param edge_map=1
.csparam npts={prc_pts}
.csparam emap={edge_map}
* the band and code to run at when the caller gives them (-1: searched here, as the logic does)
.param band_in=-1
.param code_in=-1
.csparam bin={band_in}
.csparam cin={code_in}
* beta at codes 256 and 767 on or off (the loop bench needs only the PRC)
.param beta_codes=1
.csparam bcodes={beta_codes}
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
+ injn0 injn1 injn2 injn3 injn4 injn5 injn6 injn7
+ injp0 injp1 injp2 injp3 injp4 injp5 injp6 injp7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
Xload vdd_r 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring_load
* injection pulses: one PWL pair per edge into a sky130_fd_sc_hd__inv_4 each (the pulse
* generator's output stage); edge k fires when tc<k> falls inside the run (default: never)
.param wp=420p tr=60p tc0=1 tc1=1 tc2=1 tc3=1 tc4=1 tc5=1 tc6=1 tc7=1
Vpn0 pn0 0 PWL(0 {vdd} {tc0-wp/2-tr/2} {vdd} {tc0-wp/2+tr/2} 0 {tc0+wp/2-tr/2} 0 {tc0+wp/2+tr/2} {vdd})
Vpp0 pp0 0 PWL(0 0 {tc0-wp/2-tr/2} 0 {tc0-wp/2+tr/2} {vdd} {tc0+wp/2-tr/2} {vdd} {tc0+wp/2+tr/2} 0)
Xin0 pn0 0 0 vdd_l vdd_l injn0 sky130_fd_sc_hd__inv_4
Xip0 pp0 0 0 vdd_l vdd_l injp0 sky130_fd_sc_hd__inv_4
cw_inj0 injn0 0 5f  $ pulse wire, about 50 um
cw_inp0 injp0 0 5f  $ pulse wire, about 50 um
Vpn1 pn1 0 PWL(0 {vdd} {tc1-wp/2-tr/2} {vdd} {tc1-wp/2+tr/2} 0 {tc1+wp/2-tr/2} 0 {tc1+wp/2+tr/2} {vdd})
Vpp1 pp1 0 PWL(0 0 {tc1-wp/2-tr/2} 0 {tc1-wp/2+tr/2} {vdd} {tc1+wp/2-tr/2} {vdd} {tc1+wp/2+tr/2} 0)
Xin1 pn1 0 0 vdd_l vdd_l injn1 sky130_fd_sc_hd__inv_4
Xip1 pp1 0 0 vdd_l vdd_l injp1 sky130_fd_sc_hd__inv_4
cw_inj1 injn1 0 5f  $ pulse wire, about 50 um
cw_inp1 injp1 0 5f  $ pulse wire, about 50 um
Vpn2 pn2 0 PWL(0 {vdd} {tc2-wp/2-tr/2} {vdd} {tc2-wp/2+tr/2} 0 {tc2+wp/2-tr/2} 0 {tc2+wp/2+tr/2} {vdd})
Vpp2 pp2 0 PWL(0 0 {tc2-wp/2-tr/2} 0 {tc2-wp/2+tr/2} {vdd} {tc2+wp/2-tr/2} {vdd} {tc2+wp/2+tr/2} 0)
Xin2 pn2 0 0 vdd_l vdd_l injn2 sky130_fd_sc_hd__inv_4
Xip2 pp2 0 0 vdd_l vdd_l injp2 sky130_fd_sc_hd__inv_4
cw_inj2 injn2 0 5f  $ pulse wire, about 50 um
cw_inp2 injp2 0 5f  $ pulse wire, about 50 um
Vpn3 pn3 0 PWL(0 {vdd} {tc3-wp/2-tr/2} {vdd} {tc3-wp/2+tr/2} 0 {tc3+wp/2-tr/2} 0 {tc3+wp/2+tr/2} {vdd})
Vpp3 pp3 0 PWL(0 0 {tc3-wp/2-tr/2} 0 {tc3-wp/2+tr/2} {vdd} {tc3+wp/2-tr/2} {vdd} {tc3+wp/2+tr/2} 0)
Xin3 pn3 0 0 vdd_l vdd_l injn3 sky130_fd_sc_hd__inv_4
Xip3 pp3 0 0 vdd_l vdd_l injp3 sky130_fd_sc_hd__inv_4
cw_inj3 injn3 0 5f  $ pulse wire, about 50 um
cw_inp3 injp3 0 5f  $ pulse wire, about 50 um
Vpn4 pn4 0 PWL(0 {vdd} {tc4-wp/2-tr/2} {vdd} {tc4-wp/2+tr/2} 0 {tc4+wp/2-tr/2} 0 {tc4+wp/2+tr/2} {vdd})
Vpp4 pp4 0 PWL(0 0 {tc4-wp/2-tr/2} 0 {tc4-wp/2+tr/2} {vdd} {tc4+wp/2-tr/2} {vdd} {tc4+wp/2+tr/2} 0)
Xin4 pn4 0 0 vdd_l vdd_l injn4 sky130_fd_sc_hd__inv_4
Xip4 pp4 0 0 vdd_l vdd_l injp4 sky130_fd_sc_hd__inv_4
cw_inj4 injn4 0 5f  $ pulse wire, about 50 um
cw_inp4 injp4 0 5f  $ pulse wire, about 50 um
Vpn5 pn5 0 PWL(0 {vdd} {tc5-wp/2-tr/2} {vdd} {tc5-wp/2+tr/2} 0 {tc5+wp/2-tr/2} 0 {tc5+wp/2+tr/2} {vdd})
Vpp5 pp5 0 PWL(0 0 {tc5-wp/2-tr/2} 0 {tc5-wp/2+tr/2} {vdd} {tc5+wp/2-tr/2} {vdd} {tc5+wp/2+tr/2} 0)
Xin5 pn5 0 0 vdd_l vdd_l injn5 sky130_fd_sc_hd__inv_4
Xip5 pp5 0 0 vdd_l vdd_l injp5 sky130_fd_sc_hd__inv_4
cw_inj5 injn5 0 5f  $ pulse wire, about 50 um
cw_inp5 injp5 0 5f  $ pulse wire, about 50 um
Vpn6 pn6 0 PWL(0 {vdd} {tc6-wp/2-tr/2} {vdd} {tc6-wp/2+tr/2} 0 {tc6+wp/2-tr/2} 0 {tc6+wp/2+tr/2} {vdd})
Vpp6 pp6 0 PWL(0 0 {tc6-wp/2-tr/2} 0 {tc6-wp/2+tr/2} {vdd} {tc6+wp/2-tr/2} {vdd} {tc6+wp/2+tr/2} 0)
Xin6 pn6 0 0 vdd_l vdd_l injn6 sky130_fd_sc_hd__inv_4
Xip6 pp6 0 0 vdd_l vdd_l injp6 sky130_fd_sc_hd__inv_4
cw_inj6 injn6 0 5f  $ pulse wire, about 50 um
cw_inp6 injp6 0 5f  $ pulse wire, about 50 um
Vpn7 pn7 0 PWL(0 {vdd} {tc7-wp/2-tr/2} {vdd} {tc7-wp/2+tr/2} 0 {tc7+wp/2-tr/2} 0 {tc7+wp/2+tr/2} {vdd})
Vpp7 pp7 0 PWL(0 0 {tc7-wp/2-tr/2} 0 {tc7-wp/2+tr/2} {vdd} {tc7+wp/2-tr/2} {vdd} {tc7+wp/2+tr/2} 0)
Xin7 pn7 0 0 vdd_l vdd_l injn7 sky130_fd_sc_hd__inv_4
Xip7 pp7 0 0 vdd_l vdd_l injp7 sky130_fd_sc_hd__inv_4
cw_inj7 injn7 0 5f  $ pulse wire, about 50 um
cw_inp7 injp7 0 5f  $ pulse wire, about 50 um
.ic v(ph0)=0 v(ph4)={vdd}
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(injn0)
.control
set num_threads=1
* bookkeeping in the const plot
let t0 = 12e-9
let trefv = 0
let tnat = vector(8)
let vref = vector(64)
let xs = vector(npts)
let ss = vector(npts)
let xstep = 8/(npts - 1)
let okv = vector(8)
let per = 0
let edge = 0
* scratch scalars, made here so that they live in the const plot across runs
let pa = 0
let pb = 0
let per_ps = 0
let k = 0
let j = 0
let i = 0
let tk = 0
let tdk = 0
let tr0 = 0
let tq = 0
let vq = 0
let xi = 0
let tc = 0
let n1 = 0
let n2 = 0
let ti = 0
let tdc = 0
let tdr = 0
let xv = 0
let sv = 0
let found = 0
let tries = 0
let slope = 0
let x0 = 0
let beta = 0
let x0ps = 0
let pk = 0
let jmax = 0
let jmin = 0
let dmax = 0
let dmin = 0
let dv = 0
let kp4 = 0
let ok = 0
let dly = 0
let m = 0
let xr = vector(2)
let xcen = 0
let xcodes = vector(2)
let q = 0
let cq = 0
let xc = 0
let xz = 0
let bq = 0
let pass = 0
let sr = vector(2)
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
if (bin >= 0) & (cin >= 0)
  let bsel = bin
  let cc = cin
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
end
alterparam band = $&bsel
alterparam code = $&cc
echo band600 = $&bsel
echo code600 = $&cc
* ---- reference run: no pulse
reset
tran 15p 21n 0 15p
let pa = -1
let pb = -1
meas tran pa when v(ph0)=0.9 rise=1 td=12n > /dev/null
meas tran pb when v(ph0)=0.9 rise=5 td=12n > /dev/null
if (pa < 0) | (pb <= pa)
  echo "ring_inject: the ring does not oscillate"
  quit 1
end
let per = (pb - pa)/4
let edge = per/8
let per_ps = per*1e12
echo "period_ps = $&per_ps"
* natural crossing of each ph_k: first rising crossing after t0 + 2 periods
let k = 0
while k < 8
  let tk = -1
  let tdk = t0 + 2*per
  meas tran tk when v(ph$&k)=0.9 rise=1 td=$&tdk > /dev/null
  let tnat[k] = tk
  let k = k + 1
end
* reference ph0 crossing near 20 ns
let tr0 = -1
meas tran tr0 when v(ph0)=0.9 rise=1 td=19n > /dev/null
let trefv = tr0
* reference voltages of all nodes at the moment each edge test reads them
let k = 0
while k < 8
  let tq = tnat[k] - edge
  let j = 0
  while j < 8
    let vq = 0
    meas tran vq find v(ph$&j) at=$&tq > /dev/null
    let vref[8*k+j] = vq
    let j = j + 1
  end
  let k = k + 1
end
* ---- phase response on edge 0
let i = 0
while i < npts
  let xi = -4 + xstep*i
  let tc = tnat[0] + xi*edge
  * a run that stops on a time-step failure is repeated once with the pulse 2 ps later
  let tries = 0
  let n1 = -1
  while (n1 < 0) & (tries < 2)
    alterparam tc0 = $&tc
    reset
    tran 15p 21n 0 15p
    let n1 = -1
    let n2 = -1
    let ti = -1
    let tdc = tc - 0.4e-9
    meas tran n1 when v(injn0)=0.9 rise=1 td=$&tdc > /dev/null
    meas tran n2 when v(injn0)=0.9 fall=1 td=$&tdc > /dev/null
    let tdr = trefv - per/2
    meas tran ti when v(ph0)=0.9 rise=1 td=$&tdr > /dev/null
    if (n1 < 0) | (n2 <= n1) | (ti < 0)
      let n1 = -1
      let tc = tc + 2e-12
    end
    let tries = tries + 1
  end
  if (n1 > 0) & (n2 > n1) & (ti > 0)
    let xs[i] = ((n1 + n2)/2 - tnat[0])/edge
    let ss[i] = (trefv - ti)/edge
    let xv = xs[i]
    let sv = ss[i]
    echo "prc_x$&i = $&xv"
    echo "prc_s$&i = $&sv"
  else
    echo "ring_inject: PRC point $&i failed"
    quit 1
  end
  let i = i + 1
end
alterparam tc0 = 1
* stable zero: shift goes from + to - as x increases
let found = 0
let i = 0
while i < npts - 1
  if (found = 0) & (ss[i] > 0) & (ss[i+1] <= 0)
    let slope = (ss[i+1] - ss[i])/(xs[i+1] - xs[i])
    let x0 = xs[i] - ss[i]/slope
    let dly = xs[i] - (-4 + xstep*i)
    let found = 1
  end
  let i = i + 1
end
if found = 0
  echo "ring_inject: no stable zero in the PRC"
  quit 1
end
* refine: two runs 0.25 edge either side of the interpolated zero give the slope there
let m = 0
while m < 2
  let xi = x0 - dly - 0.25 + 0.5*m
  let tc = tnat[0] + xi*edge
  * a run that stops on a time-step failure is repeated once with the pulse 2 ps later
  let tries = 0
  let n1 = -1
  while (n1 < 0) & (tries < 2)
    alterparam tc0 = $&tc
    reset
    tran 15p 21n 0 15p
    let n1 = -1
    let n2 = -1
    let ti = -1
    let tdc = tc - 0.4e-9
    meas tran n1 when v(injn0)=0.9 rise=1 td=$&tdc > /dev/null
    meas tran n2 when v(injn0)=0.9 fall=1 td=$&tdc > /dev/null
    let tdr = trefv - per/2
    meas tran ti when v(ph0)=0.9 rise=1 td=$&tdr > /dev/null
    if (n1 < 0) | (n2 <= n1) | (ti < 0)
      let n1 = -1
      let tc = tc + 2e-12
    end
    let tries = tries + 1
  end
  if (n1 > 0) & (n2 > n1) & (ti > 0)
    let xr[m] = ((n1 + n2)/2 - tnat[0])/edge
    let sr[m] = (trefv - ti)/edge
  else
    echo "ring_inject: refinement run failed"
    quit 1
  end
  let m = m + 1
end
alterparam tc0 = 1
let slope = (sr[1] - sr[0])/(xr[1] - xr[0])
let x0 = xr[0] - sr[0]/slope
let beta = -slope
let x0ps = x0*edge*1e12
echo "prc_zero_edges = $&x0"
echo "prc_zero_ps = $&x0ps"
echo "beta = $&beta"
let pk = 0
let padv = 0
let pret = 0
let i = 0
while i < npts
  if abs(ss[i]) > pk
    let pk = abs(ss[i])
  end
  if ss[i] > padv
    let padv = ss[i]
  end
  if -ss[i] > pret
    let pret = -ss[i]
  end
  let i = i + 1
end
echo "prc_peak_edges = $&pk"
echo "prc_adv_edges = $&padv"
echo "prc_ret_edges = $&pret"
* ---- edge map: fire each edge alone, one edge before its natural crossing
let k = 0
if emap = 0
  let k = 8
end
while k < 8
  let tc = tnat[k] - edge
  alterparam tc$&k = $&tc
  reset
  tran 15p 18n 0 15p
  alterparam tc$&k = 1
  let jmax = -1
  let jmin = -1
  let dmax = -10
  let dmin = 10
  let j = 0
  while j < 8
    let vq = 0
    meas tran vq find v(ph$&j) at=$&tc > /dev/null
    let dv = vq - vref[8*k+j]
    if dv > dmax
      let dmax = dv
      let jmax = j
    end
    if dv < dmin
      let dmin = dv
      let jmin = j
    end
    let j = j + 1
  end
  let kp4 = k + 4 - 8*floor((k + 4)/8)
  let ok = 0
  if (jmax = k) & (jmin = kp4)
    let ok = 1
  end
  echo edge_{$&k}_ok = $&ok
  let k = k + 1
end

* ---- beta at codes 256 and 767 of the band, about the 600 MHz code's zero
let xcen = x0
let xcodes[0] = 256
let xcodes[1] = 767
let q = 0
while q < 2*bcodes
  let cq = xcodes[q]
  alterparam code = $&cq
  reset
  tran 15p 21n 0 15p
  let pa = -1
  let pb = -1
  meas tran pa when v(ph0)=0.9 rise=1 td=12n > /dev/null
  meas tran pb when v(ph0)=0.9 rise=5 td=12n > /dev/null
  if (pa < 0) | (pb <= pa)
    echo "ring_inject: the ring does not oscillate at code $&cq"
    quit 1
  end
  let per = (pb - pa)/4
  let edge = per/8
  let tk = -1
  let tdk = t0 + 2*per
  meas tran tk when v(ph0)=0.9 rise=1 td=$&tdk > /dev/null
  let tnat[0] = tk
  let tr0 = -1
  meas tran tr0 when v(ph0)=0.9 rise=1 td=19n > /dev/null
  let trefv = tr0
  let xc = xcen
  let pass = 0
  while pass < 2
    let m = 0
    while m < 2
      let xi = xc - dly - 0.25 + 0.5*m
      let tc = tnat[0] + xi*edge
      * a run that stops on a time-step failure is repeated once with the pulse 2 ps later
      let tries = 0
      let n1 = -1
      while (n1 < 0) & (tries < 2)
        alterparam tc0 = $&tc
        reset
        tran 15p 21n 0 15p
        let n1 = -1
        let n2 = -1
        let ti = -1
        let tdc = tc - 0.4e-9
        meas tran n1 when v(injn0)=0.9 rise=1 td=$&tdc > /dev/null
        meas tran n2 when v(injn0)=0.9 fall=1 td=$&tdc > /dev/null
        let tdr = trefv - per/2
        meas tran ti when v(ph0)=0.9 rise=1 td=$&tdr > /dev/null
        if (n1 < 0) | (n2 <= n1) | (ti < 0)
          let n1 = -1
          let tc = tc + 2e-12
        end
        let tries = tries + 1
      end
      if (n1 > 0) & (n2 > n1) & (ti > 0)
        let xr[m] = ((n1 + n2)/2 - tnat[0])/edge
        let sr[m] = (trefv - ti)/edge
      else
        echo "ring_inject: run at code $&cq failed"
        quit 1
      end
      let m = m + 1
    end
    alterparam tc0 = 1
    let slope = (sr[1] - sr[0])/(xr[1] - xr[0])
    let xz = xr[0] - sr[0]/slope
    let pass = pass + 1
    * a zero outside the pair is read again from a pair about it
    if (slope < 0) & (abs(xz - xc) > 0.25)
      let xc = xz
    else
      let pass = 2
    end
  end
  let bq = -slope
  if q = 0
    echo "prc_zero_edges_c256 = $&xz"
    echo "beta_c256 = $&bq"
  else
    echo "prc_zero_edges_c767 = $&xz"
    echo "beta_c767 = $&bq"
  end
  let q = q + 1
end
.endc
.end
