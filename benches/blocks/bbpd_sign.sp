bbpd_sign -- tiavo_bbpd decision against the inp/inn crossing time around the clk edge
* Run: benches/blocks/run.sh benches/blocks/bbpd_sign.sp [CORNER]
*
* inp/inn: two complementary 600 MHz pulse sources through 5 kohm each (no ring stand-in).
* Run 1: 0.3-1.5 V, 200 ps 20-80% edges (333 ps 0-100%); run 2: rail to rail, 100 ps 20-80%.
* clk and rclk: ideal 30 ps edges through 1 kohm into two kit inverters each (refbuf-like
* drivers); clk 50 MHz with 10 ns high, rclk its complement (rising 10 ns after clk).
* early drives a kit sky130_fd_sc_hd__buf_1 (on its own supply, vddl).
* dt = (rising crossing of V(inp) - V(inn) at the ports) - (50% rising crossing of clk at the
* port). A first short run measures both port delays (clk driver, 5 kohm RC at the inputs)
* with no decision near the crossing; then the clk period is set to 12 T - step, so each
* clk edge sees the crossing 'step' later than the one before: 11 decisions per run.
* Coarse run: dt = -50 ps .. +50 ps in 10 ps steps, printed as bbpd_early_m50ps ..
* bbpd_early_p50ps (run 1) and bbpd_rr_early_* (run 2). If the flip is outside that range,
* one more coarse run spans -250 .. +250 ps in 50 ps steps. Then runs of 11 steps of a tenth
* of the bracket each narrow it down to 1 ps: bbpd_flip_ps (run 1), bbpd_rr_flip_ps (run 2)
* is the centre of the final 1 ps bracket, the detector's input-referred time offset
* (decision = early for dt below it). bbpd_monotonic = 0 if any run saw more than one flip.
* Also: strong-arm decision time 50 ps before the flip (clk to sn at vdd/2), clk-to-SR-latch
* and rclk-to-early delays of the first decision past the flip, power from vdd (run 1 coarse),
* load on
* clk (fF, charge drawn over one clk period) and on inp (fF, charge drawn over 5 ring periods
* while clk is low and the switches track: the heavier phase).
* rail_run = 0 leaves run 2 out (the model bench reads run 1 only); bbpd_monotonic then covers
* run 1 alone.

.param T = {1/600e6}
.param tck0 = 3n
.param step = 10p
.param dt0 = -50p
.param dd = 50p
.param dx = 10p
.param rr = 0
.param rail_run = 1
.csparam rail = {rail_run}
.param vlo = {0.3*(1-rr)}
.param vhi = {1.5*(1-rr) + vdd*rr}
.param trr = {333p*(1-rr) + 167p*rr}
.param Tc = {12*T - step}
* the source crossing that the first clk edge must see at dt0, placed one ring period earlier
.param tdp = {tck0 + 15p + dd + dt0 - dx - trr/2 - T}

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

Vip sp 0 pulse({vlo} {vhi} {tdp} {trr} {trr} {T/2 - trr} {T})
Vin sn 0 pulse({vhi} {vlo} {tdp} {trr} {trr} {T/2 - trr} {T})
Rip sp mp 5k
Vamp mp inp 0
Rin sn inn 5k

.subckt drvinv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ bench clock driver
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ bench clock driver
.ends drvinv
Vck ck0 0 pulse(0 {vdd} {tck0} 30p 30p {10n - 30p} {Tc})
Rck ck0 ck1 1k
Xd1 ck1 ck2 vddl 0 drvinv
Xd2 ck2 ckm vddl 0 drvinv
Vamc ckm clk 0
Vrk rk0 0 pulse(0 {vdd} {tck0 + Tc/2} 30p 30p {Tc/2 - 30p} {Tc})
Rrk rk0 rk1 1k
Xr1 rk1 rk2 vddl 0 drvinv
Xr2 rk2 rclk vddl 0 drvinv

XDUT vdd 0 clk inp inn rclk early tiavo_bbpd
XB early 0 0 vddl vddl xo sky130_fd_sc_hd__buf_1

.option method=trap
.control
set num_threads=1
* meas results go to /dev/null: only the name = number figures below reach the log
* vectors belong to the plot of one tran: state that crosses runs is kept in shell variables
set monov = 1
foreach r 1 2
  if ($r = 2) & (rail = 0)
    break
  end
  if $r = 1
    set pre = "bbpd"
  else
    set pre = "bbpd_rr"
  end
  * ---- port delays: clk driver (dd) and input RC (dx), far from any decision ----
  let rrv = $r - 1
  alterparam rr = $&rrv
  alterparam dt0 = -800p
  alterparam step = 10p
  alterparam dd = 50p
  alterparam dx = 10p
  reset
  tran 5p 6n 0 20p
  let vddv = mean(v(vdd))
  let vh = vddv/2
  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=1 > /dev/null
  let txp = -1
  let vdi = v(inp) - v(inn)
  meas tran txp when vdi=0 rise=1 from=4n > /dev/null
  if (tclk < 0) | (txp < 0)
    echo "bbpd_sign: port delay measure failed"
    quit 1
  end
  let ddv = tclk - 3n - 15p
  let tt = 1/600e6
  let trrv = (333p*(2 - $r) + 167p*($r - 1))
  let tdpv = 3n + 15p + 50p - 800p - 10p - trrv/2 - tt
  let tsrc = tdpv + trrv/2
  let nper = floor((txp - tsrc)/tt + 0.5)
  let dxv = txp - tsrc - nper*tt
  alterparam dd = $&ddv
  alterparam dx = $&dxv
  * ---- sweeps ----
  set lov = -50p
  set stpv = 10p
  set passv = 0
  set foundv = 0
  let stp = 10p
  while stp > 0.99p
    alterparam dt0 = $lov
    alterparam step = $stpv
    reset
    tran 5p 224n 0 20p
    let lo = $lov
    let stp = $stpv
    let pass = $passv
    let found = $foundv
    let vddv = mean(v(vdd))
    let vh = vddv/2
    let d = vector(11)*0
    let j = 0
    let bad = 0
    while j < 11
      let jr = j + 1
      let tcl = -1
      meas tran tcl when v(clk)=$&vh rise=$&jr > /dev/null
      let ts = tcl + 14n
      let ve = -99
      meas tran ve find v(early) at=$&ts > /dev/null
      if (tcl < 0) | (ve < -50)
        let bad = 1
        break
      end
      let d[$&j] = ve gt vh
      let j = j + 1
    end
    if bad
      echo "bbpd_sign: a decision measure failed"
      quit 1
    end
    let nflip = 0
    let j = 0
    while j < 10
      let nflip = nflip + abs(d[j + 1] - d[j])
      let j = j + 1
    end
    if nflip > 1
      set monov = 0
    end
    * bracket the flip: last early = 1 followed by early = 0
    let k = -1
    let j = 0
    while j < 10
      if (d[j] = 1) & (d[j + 1] = 0)
        let k = j
      end
      let j = j + 1
    end
    if pass = 0
      * the coarse run prints every decision
      let j = 0
      while j < 11
        let dps = -50 + 10*j
        let dv = d[j]
        if dps < 0
          let an = -dps
          echo "{$pre}_early_m{$&an}ps = $&dv"
        else
          echo "{$pre}_early_p{$&dps}ps = $&dv"
        end
        let j = j + 1
      end
      if $r = 1
        * clk-to-SR-latch and rclk-to-early delays of the first decision after the flip
        * (the slowest of the run: its input is within 10 ps of the flip), power, loads
        let jf = k + 2
        if k < 0
          let jf = 1
        end
        let t1 = -1
        let tq = -1
        let tr1 = -1
        let te = -1
        meas tran t1 when v(clk)=$&vh rise=$&jf > /dev/null
        meas tran tq when v(xdut.q)=$&vh cross=1 from=$&t1 > /dev/null
        meas tran tr1 when v(rclk)=$&vh rise=$&jf > /dev/null
        meas tran te when v(early)=$&vh cross=1 from=$&tr1 > /dev/null
        let t2 = -1
        let t3 = -1
        let t11 = -1
        meas tran t2 when v(clk)=$&vh rise=2 > /dev/null
        meas tran t3 when v(clk)=$&vh rise=3 > /dev/null
        meas tran t11 when v(clk)=$&vh rise=11 > /dev/null
        let pdut = -i(vdd)*vddv
        let iac = abs(i(vamc))
        let iap = abs(i(vamp))
        let pw = -1
        let qc = -1
        let qp = -1
        let t0 = -1
        meas tran t0 when v(clk)=$&vh rise=1 > /dev/null
        meas tran pw avg pdut from=$&t0 to=$&t11 > /dev/null
        meas tran qc integ iac from=$&t2 to=$&t3 > /dev/null
        let tpa = t3 - 0.2n - 5/600e6
        let tpb = t3 - 0.2n
        meas tran qp integ iap from=$&tpa to=$&tpb > /dev/null
        * strong-arm resolution at the first decision (dt = -50 ps): sn falls (early = 1)
        let tsn = -1
        meas tran tsn when v(xdut.sn)=$&vh fall=1 from=$&t0 > /dev/null
        if tsn > 0
          let sd = (tsn - t0)*1e12
          echo "bbpd_tdec_m50_ps = $&sd"
        end
        if (tq > 0) & (te > 0) & (t0 > 0) & (t11 > 0) & (pw > 0) & (qc > 0) & (qp > 0)
          let a = (tq - t1)*1e12
          let b = (te - tr1)*1e12
          let c = pw*1e6
          let cc = qc/(2*vddv)*1e15
          let cp = qp/(10*1.2)*1e15
          echo "bbpd_tclk_q_ps = $&a"
          echo "bbpd_trclk_early_ps = $&b"
          echo "bbpd_power_uw = $&c"
          echo "bbpd_cclk_ff = $&cc"
          echo "bbpd_cinp_ff = $&cp"
        else
          echo "bbpd_sign: delay, power or load measure failed"
        end
      end
    end
    if k < 0
      if pass = 0
        let lo = -250p
        let stp = 50p
      else
        * no 1-to-0 step inside a finer run: near the flip the comparator resolves slowly and
        * the flip sits at one end of the span (within one step), so take that end
        if d[0] = 1
          let lo = lo + 10*stp
        end
        let stp = stp/10
        let lo = lo - 5*stp
        let found = 1
      end
    else
      let lo = lo + k*stp
      let stp = stp/10
      let found = 1
    end
    let pass = pass + 1
    set lov = "$&lo"
    set stpv = "$&stp"
    set passv = "$&pass"
    set foundv = "$&found"
    if pass > 4
      break
    end
  end
  let found = $foundv
  let lo = $lov
  let stp = $stpv
  if found & (stp < 0.99p)
    let fl = (lo + 5*stp)*1e12
    echo "{$pre}_flip_ps = $&fl"
  end
end
echo "bbpd_monotonic = $monov"
.endc
.end
