ppi_decode -- tiavo_ppi samples the eight ring phases at 14 clk offsets across one ring period
* Run: benches/blocks/run.sh benches/blocks/ppi_decode.sp [CORNER]
*
* Phases: eight pulse sources through 5 kohm each (no ring stand-in), 600 MHz, rising
* crossings T/8 = 208 ps apart in port order, ph_(k+4) the complement of ph_k.
* Two runs: (1) 0.3-1.5 V with 200 ps 20-80% edges (333 ps 0-100%), the weakest ring the
* block must accept; (2) rail to rail (0 to vdd) with 100 ps 20-80% edges.
* clk (ref_det stand-in): a 30 ps pulse through 1 kohm into two kit inverters, 50 MHz with
* 10 ns high, period Tc = 20 ns + T/12, so each clk edge lands T/12 = 139 ps later in the ring
* period than the one before: samples 0..11 cover one ring period. en is driven through
* 5 kohm, high for samples 0..11, falls in the low phase before sample 12: samples 12 and 13
* check that q holds while en = 0.
* Loads: each q drives a kit sky130_fd_sc_hd__buf_1 (on its own supply, vddl).
* Printed per run r (1, 2) and sample j: ppi_q_rR_jJ (q7..q0 as an integer, bit k = q_k),
* ppi_exp_rR_jJ (the ideal comparator at the clk port's 50% instant: bit k = 1 when
* V(ph_k) > V(ph_(k+4)) there). ppi_lag_min/max_edges: the decoded edge (the rotation of
* 0x0F nearest q) minus the ideal one, over all enabled samples of both runs: the PPI's
* latency in edges, bracketed by the T/12 sample step. ppi_ok = 1 when every enabled sample
* is a circular run of four ones with at most one bubble (Hamming distance <= 1 from a
* rotation of 0x0F), the lag spans at most one edge (max - min <= 1), and both en = 0
* samples equal sample 11.
* Also: clk-to-q delay (min, max over all bit changes), power from vdd (run 1, samples 0..11),
* load on clk (fF, from the charge drawn over one clk period), load on ph0 (fF, from the
* charge drawn over 5 ring periods, 10 transitions, while clk is low (flops in reset) and while
* it is high (flops decided); it includes the 1 fF estimated wire inside the block).
* rail_run = 0 leaves run 2 out (the model bench reads run 1 only): the lag, clk-to-q and
* ppi_ok figures then cover run 1 alone.

.param T = {1/600e6}
.param Tc = {20e-9 + T/12}
.param td0 = 100p
.param tck0 = 2n
.param rr = 0
.param rail_run = 1
.csparam rail = {rail_run}
.param vlo = {0.3*(1-rr)}
.param vhi = {1.5*(1-rr) + vdd*rr}
.param trr = {333p*(1-rr) + 167p*rr}
.param ten = {tck0 + 11*Tc + 14n}

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* eight ring phases through 5 kohm; vam0 measures the current into ph0
Vp0 s0 0 pulse({vlo} {vhi} {td0 + 0*T/8} {trr} {trr} {T/2 - trr} {T})
Vp1 s1 0 pulse({vlo} {vhi} {td0 + 1*T/8} {trr} {trr} {T/2 - trr} {T})
Vp2 s2 0 pulse({vlo} {vhi} {td0 + 2*T/8} {trr} {trr} {T/2 - trr} {T})
Vp3 s3 0 pulse({vlo} {vhi} {td0 + 3*T/8} {trr} {trr} {T/2 - trr} {T})
Vp4 s4 0 pulse({vlo} {vhi} {td0 + 4*T/8} {trr} {trr} {T/2 - trr} {T})
Vp5 s5 0 pulse({vlo} {vhi} {td0 + 5*T/8} {trr} {trr} {T/2 - trr} {T})
Vp6 s6 0 pulse({vlo} {vhi} {td0 + 6*T/8} {trr} {trr} {T/2 - trr} {T})
Vp7 s7 0 pulse({vlo} {vhi} {td0 + 7*T/8} {trr} {trr} {T/2 - trr} {T})
Rp0 s0 m0 5k
Vam0 m0 ph0 0
Rp1 s1 ph1 5k
Rp2 s2 ph2 5k
Rp3 s3 ph3 5k
Rp4 s4 ph4 5k
Rp5 s5 ph5 5k
Rp6 s6 ph6 5k
Rp7 s7 ph7 5k

* clk: ideal 30 ps edge through 1 kohm into two kit inverters (a refbuf-like driver)
.subckt drvinv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ bench clock driver
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ bench clock driver
.ends drvinv
Vck ck0 0 pulse(0 {vdd} {tck0} 30p 30p {10n - 30p} {Tc})
Rck ck0 ck1 1k
Xd1 ck1 ck2 vddl 0 drvinv
Xd2 ck2 ckm vddl 0 drvinv
Vamc ckm clk 0

Ven ens 0 pwl(0 {vdd} {ten} {vdd} {ten + 100p} 0)
Ren ens en 5k

XDUT vdd 0 clk en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 q4 q5 q6 q7 tiavo_ppi

XB0 q0 0 0 vddl vddl x0 sky130_fd_sc_hd__buf_1
XB1 q1 0 0 vddl vddl x1 sky130_fd_sc_hd__buf_1
XB2 q2 0 0 vddl vddl x2 sky130_fd_sc_hd__buf_1
XB3 q3 0 0 vddl vddl x3 sky130_fd_sc_hd__buf_1
XB4 q4 0 0 vddl vddl x4 sky130_fd_sc_hd__buf_1
XB5 q5 0 0 vddl vddl x5 sky130_fd_sc_hd__buf_1
XB6 q6 0 0 vddl vddl x6 sky130_fd_sc_hd__buf_1
XB7 q7 0 0 vddl vddl x7 sky130_fd_sc_hd__buf_1

.option method=trap
.control
set num_threads=1
* meas results go to /dev/null: only the name = number figures below reach the log
* vectors belong to the plot of one tran: state that crosses runs is kept in shell variables
set okv = 1
set lagminv = 9
set lagmaxv = -9
set tminv = 1
set tmaxv = 0
set nchgv = 0
foreach r 1 2
  if ($r = 2) & (rail = 0)
    break
  end
  if $r = 2
    alterparam rr = 1
    reset
  end
  * the last read (sample 13, 3 ns after its clk edge) is at 266.9 ns
  tran 5p 268n 0 20p
  let ok = $okv
  let lagmin = $lagminv
  let lagmax = $lagmaxv
  let tcqmin = $tminv
  let tcqmax = $tmaxv
  let nchg = $nchgv
  let vddv = mean(v(vdd))
  let vh = vddv/2
  let bprev = vector(8)*0
  let q11 = -1
  let j = 0
  while j < 14
    let jr = j + 1
    let tcl = -1
    meas tran tcl when v(clk)=$&vh rise=$&jr > /dev/null
    if tcl < 0
      echo "ppi_decode: no clk edge $&jr"
      let ok = 0
      break
    end
    let tq = tcl + 3n
    let b = vector(8)*0
    let e = vector(8)*0
    let qint = 0
    let eint = 0
    let fail = 0
    foreach k 0 1 2 3 4 5 6 7
      let kk = $k + 4 - 8*floor(($k + 4)/8)
      set kn = "$&kk"
      let vq = -99
      meas tran vq find v(q$k) at=$&tq > /dev/null
      let va = -99
      meas tran va find v(ph$k) at=$&tcl > /dev/null
      let vb = -99
      meas tran vb find v(ph$kn) at=$&tcl > /dev/null
      if (vq < -50) | (va < -50) | (vb < -50)
        let fail = 1
      end
      if vq > vh
        let b[$k] = 1
        let qint = qint + 2^$k
      end
      if va > vb
        let e[$k] = 1
        let eint = eint + 2^$k
      end
      * clk-to-q of every bit that changed since the previous sample (enabled samples only)
      if (j > 0) & (j < 12) & (b[$k] <> bprev[$k])
        let tx = -1
        meas tran tx when v(q$k)=$&vh cross=1 from=$&tcl > /dev/null
        if tx > 0
          let d = tx - tcl
          let nchg = nchg + 1
          if d < tcqmin
            let tcqmin = d
          end
          if d > tcqmax
            let tcqmax = d
          end
        else
          let fail = 1
        end
      end
    end
    if fail
      echo "ppi_decode: a measure failed at run $r sample $&j"
      let ok = 0
      break
    end
    echo "ppi_q_r{$r}_j{$&j} = $&qint"
    echo "ppi_exp_r{$r}_j{$&j} = $&eint"
    if j < 12
      * circular run of four ones, at most one bubble: the rotation of 0x0F nearest to q (rq)
      * and to the ideal pattern (re); lag = rq - re in edges, wrapped to -4..3
      let best = 8
      let beste = 8
      let rq = -1
      let re = -1
      let rot = 0
      while rot < 8
        let dist = 0
        let diste = 0
        let k2 = 0
        while k2 < 8
          let pos = k2 - rot - 8*floor((k2 - rot)/8)
          let ideal = pos lt 4
          let dist = dist + abs(b[k2] - ideal)
          let diste = diste + abs(e[k2] - ideal)
          let k2 = k2 + 1
        end
        if dist < best
          let best = dist
          let rq = rot
        end
        if diste < beste
          let beste = diste
          let re = rot
        end
        let rot = rot + 1
      end
      let lag = rq - re - 8*floor((rq - re + 4)/8)
      if lag < lagmin
        let lagmin = lag
      end
      if lag > lagmax
        let lagmax = lag
      end
      if best > 1
        let ok = 0
      end
      if j = 11
        let q11 = qint
      end
    else
      if qint <> q11
        let ok = 0
      end
    end
    let bprev = b
    let j = j + 1
  end
  if $r = 1
    * power from vdd over samples 0..11, loads over one clk period (samples 2 to 3)
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t0 when v(clk)=$&vh rise=1 > /dev/null
    meas tran t1 when v(clk)=$&vh rise=12 > /dev/null
    meas tran t2 when v(clk)=$&vh rise=2 > /dev/null
    meas tran t3 when v(clk)=$&vh rise=3 > /dev/null
    let pw = -1
    let pdut = -i(vdd)*vddv
    meas tran pw avg pdut from=$&t0 to=$&t1 > /dev/null
    let iac = abs(i(vamc))
    let iap = abs(i(vam0))
    let qc = -1
    let qp = -1
    meas tran qc integ iac from=$&t2 to=$&t3 > /dev/null
    let tpa = t3 - 0.2n - 5/600e6
    let tpb = t3 - 0.2n
    meas tran qp integ iap from=$&tpa to=$&tpb > /dev/null
    let tpc = t2 + 0.2n
    let tpd = t2 + 0.2n + 5/600e6
    let qh = -1
    meas tran qh integ iap from=$&tpc to=$&tpd > /dev/null
    if (t0 > 0) & (t1 > 0) & (t2 > 0) & (t3 > 0) & (pw > 0) & (qc > 0) & (qp > 0) & (qh > 0)
      let pw_uw = pw*1e6
      let cclk = qc/(2*vddv)*1e15
      let cph = qp/(10*1.2)*1e15
      let cphh = qh/(10*1.2)*1e15
      echo "ppi_power_uw = $&pw_uw"
      echo "ppi_cclk_ff = $&cclk"
      echo "ppi_cph_low_ff = $&cph"
      echo "ppi_cph_high_ff = $&cphh"
    else
      echo "ppi_decode: power or load measure failed"
      let ok = 0
    end
  end
  set okv = "$&ok"
  set lagminv = "$&lagmin"
  set lagmaxv = "$&lagmax"
  set tminv = "$&tcqmin"
  set tmaxv = "$&tcqmax"
  set nchgv = "$&nchg"
end
let ok = $okv
let lagmin = $lagminv
let lagmax = $lagmaxv
if (lagmax - lagmin) > 1
  let ok = 0
end
let tcqmin = $tminv
let tcqmax = $tmaxv
let nchg = $nchgv
if nchg > 0
  let a = tcqmin*1e12
  let z = tcqmax*1e12
  echo "ppi_tcq_min_ps = $&a"
  echo "ppi_tcq_max_ps = $&z"
end
echo "ppi_lag_min_edges = $&lagmin"
echo "ppi_lag_max_edges = $&lagmax"
echo "ppi_ok = $&ok"
.endc
.end
