Tiavo ring for the model: f map, code steps, fast fall, supply step and PRC in three runs
* ===========================================================================
* ring_model.sp: every ring figure the model bench fits, three transients
* ===========================================================================
* Run: benches/blocks/run.sh benches/blocks/ring_model.sp [CORNER]
* tiavo_ring + tiavo_bias (enabled from the start, as the sequencer does, with the ring
* released at 0.5 ns); band, code, en and fast reach the ring through
* sky130_fd_sc_hd__buf_1 cells fed from ideal levels; ph0..ph7 carry tiavo_ring_load. The
* pulses on edge 0 come through one sky130_fd_sc_hd__inv_4 per polarity; the other seven
* injection inputs idle.
*
* Run 1 (map, fast high): band 0 code 256 for 24 ns from the start, band 0 code 768 for
* 100 ns, then band 0 code 512 and the codes 256, 768 and 512 of bands 1..7 in turn, so that
* a code step within a band moves one DAC bit (d9 on, then d8 off) and never the d9/d8
* carry, whose slow part differs: 12 ns for a code step, 90 ns for a band's code 256. Each code step's
* setting is read over the whole periods from 4 ns after its step to the next (12 to 24 ns
* for the first, 4 to 16 ns for the second, whose periods are long at ss). A code step with
* fast high leaves a slow part behind it: the 100 ns hold gives its size at the read
* (map_slow_frac, of the step) and its time constant (map_slow_tau_ns) from three 26 ns
* windows, and every reading is corrected for its own step's part and the decayed parts of
* the earlier ones (fread_* are the raw readings, f_b<band>_c<code>_mhz the corrected ones).
* A band step kicks the drawn ring far harder than its f step: at tt the extracted ring dips
* to 433 MHz for about 8 ns after band 3 code 768 -> band 4 code 256, swings 22 MHz over its
* settled f and decays over about 40 ns (doc/notes/ring-model-band-kick.md). A band's code 256
* is therefore read in three windows of about 18 ns from 30 ns after the step, and its settled
* f fitted as for the hold (f_b<band>_c256_mhz; fread_ is the last window, kick_b<band>_tau_ns
* and kick_b<band>_left_mhz the fit); what is left of the kick at that window, decaying at the
* fitted time constant, is the slow part carried into the band's next readings. band600 is the
* largest band whose code 256 is not above 600 MHz (the SAR's rule), code600 the code
* interpolated in that band, lsb_mhz the mean step over codes 256..768.
*
* Run 2 (band600, about the carry m = 64 round(code600/64)): the code is held at m-1 with
* fast high; edge_err_ps from the eight rising crossings after 20 ns; the ring and bias
* supplies drop 50 mV at 30 ns for 10 ns (df_dvdd_mhz_per_v from 3 periods from 32 ns,
* against the same window of a run without the drop);
* fast falls at 60 ns and its tail is read in three contiguous 40 ns windows from 70 ns
* (fast_step_mhz to the last one, fast_settled_mhz and fast_tau_ns from the fit where the
* windows resolve a decay: the first difference above 0.01 MHz, the ratio of the two
* between 0.05 and 0.8). Then the code goes m-1 -> m+23 (200 ns) -> m-1 (300 ns) -> m
* (400 ns) -> m-1 (460 ns), fast low. Each step is read as f before (16 periods ending before it),
* per-period f after, and three contiguous windows from 10 ns after it to the next step.
* step_*_mhz is f in the last window minus f before; tau_ns the time to the end of the
* first period that has moved 63% of the way; kick_edges = 8 df tau - lag (edges, + = ahead
* of a first-order response of that tau), the lag taken at the end of the last window; and
* where the windows resolve a decay (as for the fall), step_*_settled_mhz and
* step_*_slow_tau_ns from the fit.
*
* Run 3 (PRC, fast high, code600): 35 pulses of about 420 ps on edge 0, one in each 10 ns
* slot, placed 8 frac(k/phi) edges of 600 MHz into slot k (a pulse train of fixed spacing
* is pulled in by the injection and samples two or three offsets only). Offset x (edges) =
* (pulse centre at injn0 - the natural crossing of ph0 that the last crossing before the
* pulse predicts) / (T/8), with T read before the first pulse; shift (edges, + = advanced) from the first ph0 crossing 3.5 periods after the
* pulse. The stable zero lies between a point with shift > 0 and its right neighbour in x
* with shift <= 0, where the points within 1 edge of it (three at least, one either side)
* fall with x; beta is minus their least-squares slope.
* Run 3 runs only when prc_run is 1 (run.sh's default). The model bench takes its PRC from
* ring_inject.sp and sets prc_run = 0, which saves about 380 ns of ring (a third of the deck).
* Every figure is printed only when its crossings were found; a missing one stops the deck.
.option method=trap
.param prc_run=1
.csparam prun={prc_run}
.param mode=1 band=0 code=256 t1=1 t2=2 t3=3 t4=4 s1=256 s2=256 s3=256 s4=256
.param tfall=1 dstep=0 tdrop=1 tpulse=1
.param mpre=24n mlong=100n mdw=12n mband=90n
* start of map setting k: k = 3, 6, .. 21 (a band's code 256) hold mband, the others mdw
.func maptk(k) {k < 1 ? 0 : k < 2 ? mpre : mpre + mlong + (k - 2)*mdw + floor((k - 1)/3)*(mband - mdw)}
.func bit(c,i) {floor(c/pow(2,i)) - 2*floor(c/pow(2,i+1))}
* setting k at time t: 0, 1 and 2 first, then groups of a band's code 256 (mband) and two
* code steps (mdw each) from mpre + mlong + mdw; the same schedule as maptk, in closed form
* (the deck took 1072 to 1170 s of CPU in CI run C16 with a sum of 23 comparisons here)
.func mapg(t) {floor((t - mpre - mlong - mdw)/(mband + 2*mdw))}
.func mapr(t) {t - mpre - mlong - mdw - mapg(t)*(mband + 2*mdw)}
.func mapk(t) {t < mpre ? 0 : t < mpre + mlong ? 1 : t < mpre + mlong + mdw ? 2 :
+ min(3 + 3*mapg(t) + (mapr(t) >= mband) + (mapr(t) >= mband + mdw), 23)}
.func mapband(t) {floor(mapk(t)/3)}
* a band's codes in the order 256, 768, 512: each code step within a band moves one bit
* (d9 on, then d8 off), never the d9/d8 carry
.func mapj(t) {mapk(t) - 3*floor(mapk(t)/3)}
.func mapcode(t) {256*(1 + 3.5*mapj(t) - 1.5*mapj(t)*mapj(t))}

* ---- supplies; the ring and bias drop by dstep for 10 ns at tdrop
Vsup vdd_s 0 {vdd}
Vring vdd_s vdd_r PWL(0 0 {tdrop} 0 {tdrop+1n} {dstep} {tdrop+10n} {dstep} {tdrop+11n} 0)
Vbias vdd_s vdd_b PWL(0 0 {tdrop} 0 {tdrop+1n} {dstep} {tdrop+10n} {dstep} {tdrop+11n} 0)
Vlog vdd_l 0 {vdd}

* ---- ideal levels into kit buffers
* code steps: cs is the code as a level, stepping in 20 ps at t1..t4
Vcs cs 0 PWL(0 {code} {t1} {code} {t1+20p} {s1} {t2} {s1} {t2+20p} {s2} {t3} {s2}
+ {t3+20p} {s3} {t4} {s3} {t4+20p} {s4})
Ven en_i 0 PWL(0 0 0.5n 0 0.55n {vdd})
Vfa fast_i 0 PWL(0 {vdd} {tfall} {vdd} {tfall + 50p} 0)
Bb0 b0_i 0 V = {vdd}*bit(mode == 1 ? mapband(time) : band, 0)
Bb1 b1_i 0 V = {vdd}*bit(mode == 1 ? mapband(time) : band, 1)
Bb2 b2_i 0 V = {vdd}*bit(mode == 1 ? mapband(time) : band, 2)
Bd0 d0_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 0)
Bd1 d1_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 1)
Bd2 d2_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 2)
Bd3 d3_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 3)
Bd4 d4_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 4)
Bd5 d5_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 5)
Bd6 d6_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 6)
Bd7 d7_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 7)
Bd8 d8_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 8)
Bd9 d9_i 0 V = {vdd}*bit(mode == 1 ? mapcode(time) : floor(v(cs) + 0.5), 9)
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

* ---- injection pulses on edge 0: one in each 10 ns slot from tpulse, at 8 frac(k/phi)
* edges of 600 MHz into slot k, so that the offsets fall apart from the injection's pull
.func pslot(t) {floor((t - tpulse)/10n)}
.func pstart(t) {tpulse + 10n*pslot(t) + 1.6667n*(pslot(t)*0.618034 - floor(pslot(t)*0.618034))}
.func pwave(t) {(t > tpulse)*min(max((t - pstart(t))/60p, 0), 1)*min(max((pstart(t) + 480p - t)/60p, 0), 1)}
Bpn0 pn0 0 V = {vdd}*(1 - pwave(time))
Bpp0 pp0 0 V = {vdd}*pwave(time)
Xin0 pn0 0 0 vdd_l vdd_l injn0 sky130_fd_sc_hd__inv_4
Xip0 pp0 0 0 vdd_l vdd_l injp0 sky130_fd_sc_hd__inv_4
cw_inj0 injn0 0 5f  $ pulse wire, about 50 um
cw_inp0 injp0 0 5f  $ pulse wire, about 50 um

* ---- ring, bias and the core's load
Xbias vdd_b 0 vdd_l fast vbn vbp tiavo_bias
Xring vdd_r 0 en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ injn0 0 0 0 0 0 0 0
+ injp0 vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l vdd_l
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring
Xload vdd_r 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tiavo_ring_load
.ic v(ph0)=0 v(ph4)={vdd}
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(injn0)
.control
set num_threads=1
* bookkeeping in the const plot, so that it lives across runs
let vh = 0.9
let fail = 0
let fmap = vector(24)
let fc = vector(24)
let q = 0
let d1m = 0
let fread = vector(24)
let trd = vector(24)
let sacc = 0
let alpha = 0
let tauk = 0
let tauk_ns = 0
let fq = 0
let f1 = vector(6)
let k = 0
let b = 0
let c = 0
let ts = 0
let te = 0
let ta = 0
let tb = 0
let tk = 0
let dk = 0
let fnow = 0
let bsel = -1
let c600 = -1
let lsb = 0
let fa = 0
let fb = 0
let m = 0
let per = 0
let eerr = 0
let fdrop = 0
let fhold = 0
let dfdv = 0
let fref = 0
let w = vector(3)
let j = 0
let r = 0
let fin = 0
let tau = 0
let tsv = vector(4)
let csv = vector(5)
let fbf = 0
let fend = 0
let fset = 0
let tau63 = 0
let lag = 0
let kick = 0
let n = 0
let tn = 0
let tn1 = 0
let t0 = 0
let nmax = 0
let dfm = 0
let d1 = 0
let d2 = 0
let ws = 0
let wl = 0

* ===========================================================================
* Run 1: f map
* ===========================================================================
alterparam mode = 1
reset
* to 6 ns past the last setting's 934 ns, so that a crossing follows its last read period
tran 25p 940n 0 25p
* the schedule of maptk: a code step's setting from tk0 for 12 ns, a band's code 256 for 90 ns
let k = 0
let fbk = vector(24)
let tbk = vector(24)
let rbk = vector(24)
while k < 24
  let b = floor(k/3)
  let j = k - 3*b
  let c = 256*(1 + 3.5*j - 1.5*j*j)
  let tk0 = 124n + (k - 2)*12n + floor((k - 1)/3)*78n
  let ts = tk0 + 4n
  let te = tk0 + 12n
  if k = 0
    let ts = 12n
    let te = 24n
  end
  if k = 1
    let ts = 28n
    let te = 40n
  end
  let trd[k] = (ts + te)/2
  let fnow = -1
  if (k > 2) & (k - 3*b = 0)
    * a band's code 256: three windows of about 18 ns from 30 ns after the step, a settled f fitted
    let tk = tk0 + 30n
    let j = 0
    while j < 3
      let ta = -1
      let tb = -1
      meas tran ta when v(ph0)=$&vh rise=1 td=$&tk > /dev/null
      let n = floor(18n*fread[k-1]) + 1
      meas tran tb when v(ph0)=$&vh rise=$&n td=$&tk > /dev/null
      if (ta < 0) | (tb <= ta) | (tb > tk0 + 90n)
        echo "ring_model: band $&b code 256 window $&j failed"
        quit 1
      end
      let w[j] = (n - 1)/(tb - ta)
      let ws = tb - ta
      let tk = tb - 0.1n
      let j = j + 1
    end
    let d1 = w[1] - w[0]
    let d2 = w[2] - w[1]
    let fset = w[2]
    let tauk = 1
    if (d1*d2 > 0) & (abs(d2) < abs(d1))
      let r = d2/d1
      let tauk = -ws/ln(r)
      let fset = w[2] + d2*r/(1 - r)
    else
      if abs(d1) > 2e5
        echo "ring_model: the kick of band $&b is not a decay at its code 256"
        quit 1
      end
      * within 0.2 MHz between windows: the last window is taken as settled, and said so
      let d1m = d1/1e6
      echo "ring_model: band $&b code 256: no decay resolved ($&d1m MHz), last window taken"
    end
    let fnow = w[2]
    let fbk[k] = fset
    let tbk[k] = tauk
    let rbk[k] = w[2] - fset
    let trd[k] = tb - ws/2
    let tbn = tauk*1e9
    let rbn = rbk[k]/1e6
    echo kick_b{$&b}_tau_ns = $&tbn
    echo kick_b{$&b}_left_mhz = $&rbn
  else
    let ta = -1
    meas tran ta when v(ph0)=$&vh rise=1 td=$&ts > /dev/null
    * every whole period from ts to the last crossing before te
    let n = 1
    let tn = -1
    let tn1 = ta
    while (tn1 > 0) & (tn1 < te)
      let tn = tn1
      let n = n + 1
      let tn1 = -1
      meas tran tn1 when v(ph0)=$&vh rise=$&n td=$&ts > /dev/null
    end
    * one whole period at least: at ss band 0 code 768 runs near 365 MHz, under three
    * periods in the 8 ns
    if (n > 2) & (ta > 0)
      let fnow = (n - 2)/(tn - ta)
    end
  end
  if fnow < 0
    echo "ring_model: no frequency in band $&b code $&c"
    quit 1
  end
  let fread[k] = fnow
  let k = k + 1
end

* the slow part of a step, from the 100 ns hold of band 0 code 768: three 26 ns windows
let j = 0
let tk = 40n
while j < 3
  let ta = -1
  let tb = -1
  let n = floor(26n*fread[1]) + 1
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tk > /dev/null
  meas tran tb when v(ph0)=$&vh rise=$&n td=$&tk > /dev/null
  if (ta < 0) | (tb <= ta) | (tb > 124n)
    echo "ring_model: map hold window $&j failed"
    quit 1
  end
  let w[j] = (n - 1)/(tb - ta)
  let ws = tb - ta
  let tk = tb - 0.1n
  let j = j + 1
end
let d1 = w[1] - w[0]
let d2 = w[2] - w[1]
let alpha = 0
let tauk = 1
let fset = w[2]
if (d1*d2 > 0) & (abs(d2) < abs(d1))
  let r = d2/d1
  let tauk = -ws/ln(r)
  let fset = w[2] + d2*r/(1 - r)
end
if abs(d1) > 2e4
  if (d1*d2 <= 0) | (abs(d2) >= abs(d1))
    echo "ring_model: the map's slow part is not a decay"
    quit 1
  end
end
let alpha = (fread[1] - fset)/(fset - fread[0])
let tauk_ns = tauk*1e9
echo map_slow_frac = $&alpha
echo map_slow_tau_ns = $&tauk_ns

* every reading carries alpha of its own step and the decayed share of the earlier ones
let fmap[0] = fread[0]
let fmap[1] = fset
let sacc = 0
* a band's code 256 is its fitted settled f; the kick left at its last window, decaying at
* its fitted time constant, is the slow part at the band's next reading
let k = 2
while k < 24
  let b = floor(k/3)
  if (k > 2) & (k - 3*b = 0)
    let fmap[k] = fbk[k]
  else
    if (k > 3) & (k - 1 - 3*floor((k - 1)/3) = 0)
      let sacc = rbk[k-1]*exp(-(trd[k] - trd[k-1])/tbk[k-1])
    else
      let sacc = (sacc + alpha*(fmap[k-1] - fmap[k-2]))*exp(-(trd[k] - trd[k-1])/tauk)
    end
    let fmap[k] = (fread[k] - sacc + alpha*fmap[k-1])/(1 + alpha)
  end
  let k = k + 1
end
* fc: the corrected map in code order (fc[3 band + code/256 - 1]), in MHz
let k = 0
while k < 24
  let b = floor(k/3)
  let j = k - 3*b
  let c = 256*(1 + 3.5*j - 1.5*j*j)
  let fnow = fmap[k]/1e6
  let q = 3*b + c/256 - 1
  let fc[q] = fnow
  let fq = fread[k]/1e6
  echo f_b{$&b}_c{$&c}_mhz = $&fnow
  echo fread_b{$&b}_c{$&c}_mhz = $&fq
  let k = k + 1
end

* band by the SAR's rule at code 256, code by interpolation in that band
let b = 0
while b < 8
  if fc[3*b] <= 600
    let bsel = b
  end
  let b = b + 1
end
if bsel < 0
  let bsel = 0
end
let fa = fc[3*bsel]
let fb = fc[3*bsel + 2]
let lsb = (fb - fa)/512
if lsb <= 0
  echo "ring_model: f does not rise with code in band $&bsel"
  quit 1
end
if 600 <= fc[3*bsel + 1]
  let c600 = 256 + 256*(600 - fa)/(fc[3*bsel + 1] - fa)
else
  let c600 = 512 + 256*(600 - fc[3*bsel + 1])/(fb - fc[3*bsel + 1])
end
let c600 = floor(c600 + 0.5)
if (c600 < 0) | (c600 > 1023)
  echo "ring_model: band $&bsel does not hold 600 MHz"
  quit 1
end
echo band600 = $&bsel
echo code600 = $&c600
echo lsb_mhz = $&lsb

* ===========================================================================
* Run 2: supply step, fast fall and code steps about the carry next to code600
* ===========================================================================
let m = 64*floor(c600/64 + 0.5)
if m < 64
  let m = 64
end
if m > 960
  let m = 960
end
let csv[0] = m - 1
let csv[1] = m + 23
let csv[2] = m - 1
let csv[3] = m
let csv[4] = m - 1
let tsv[0] = 200n
let tsv[1] = 300n
let tsv[2] = 400n
let tsv[3] = 460n
echo carry_code = $&m
alterparam mode = 2
alterparam band = $&bsel
let cs0 = csv[0]
let cs1 = csv[1]
let cs3 = csv[3]
alterparam code = $&cs0
alterparam s1 = $&cs1
alterparam s2 = $&cs0
alterparam s3 = $&cs3
alterparam s4 = $&cs0
alterparam t1 = 200n
alterparam t2 = 300n
alterparam t3 = 400n
alterparam t4 = 460n
alterparam tdrop = 30n
alterparam tfall = 60n

* the same run without the supply step, up to the step's reading window: the bias still
* drifts from the ring's start, so the step's figure is taken against this f
alterparam dstep = 0
reset
tran 25p 40n 0 25p
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=32n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=32n > /dev/null
if (ta < 0) | (tb <= ta)
  echo "ring_model: no frequency in the held run"
  quit 1
end
let fhold = 3/(tb - ta)

alterparam dstep = 0.05
reset
tran 25p 520n 0 25p

* edge spacing and f at m-1, fast high
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=20n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=20n > /dev/null
if (ta < 0) | (tb <= ta) | (tb > 30n)
  echo "ring_model: no edge spacing at code m-1"
  quit 1
end
let fref = 3/(tb - ta)
let per = 1/fref
let k = 1
while k < 8
  let tk = -1
  meas tran tk when v(ph$&k)=$&vh rise=1 td=$&ta > /dev/null
  if tk < 0
    echo "ring_model: ph$&k does not cross"
    quit 1
  end
  let dk = abs(tk - ta - k*per/8)
  if dk > eerr
    let eerr = dk
  end
  let k = k + 1
end
let eerr = eerr*1e12
echo edge_err_ps = $&eerr
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=32n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=32n > /dev/null
if (ta < 0) | (tb <= ta) | (tb > 40n)
  echo "ring_model: no frequency after the supply step"
  quit 1
end
let fdrop = 3/(tb - ta)
let dfdv = (fhold - fdrop)/0.05/1e6
echo df_dvdd_mhz_per_v = $&dfdv

* fast high before the fall (5 periods from 46 ns, after the supply is back), then three
* 40 ns windows from 70 ns
let ta = -1
let tb = -1
meas tran ta when v(ph0)=$&vh rise=1 td=46n > /dev/null
meas tran tb when v(ph0)=$&vh rise=6 td=46n > /dev/null
if (ta < 0) | (tb <= ta) | (tb > 58n)
  echo "ring_model: no frequency before fast falls"
  quit 1
end
let fbf = 5/(tb - ta)
let j = 0
let tk = 70n
while j < 3
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tk > /dev/null
  meas tran tb when v(ph0)=$&vh rise=25 td=$&tk > /dev/null
  if (ta < 0) | (tb <= ta) | (tb > 198n)
    echo "ring_model: fast-fall window $&j failed"
    quit 1
  end
  let w[j] = 24/(tb - ta)
  let ws = tb - ta
  let tk = tb - 0.1n
  let j = j + 1
end
let fnow = (w[2] - fbf)/1e6
echo fast_step_mhz = $&fnow
let fnow = fnow/lsb
echo fast_step_lsb = $&fnow
let d1 = w[1] - w[0]
let d2 = w[2] - w[1]
if (d1*d2 > 0) & (abs(d2) < 0.8*abs(d1)) & (abs(d2) > 0.05*abs(d1)) & (abs(d1) > 1e4)
  let r = d2/d1
  let tau = -ws/ln(r)*1e9
  let fin = (w[2] + d2*r/(1 - r) - fbf)/1e6
  echo fast_settled_mhz = $&fin
  echo fast_tau_ns = $&tau
end

* code steps
let j = 0
while j < 4
  let ts = tsv[j] + 0.01n
  let te = 520n
  if j < 3
    let te = tsv[j+1]
  end
  let tk = ts - 30n
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tk > /dev/null
  meas tran tb when v(ph0)=$&vh rise=17 td=$&tk > /dev/null
  if (ta < 0) | (tb <= ta) | (tb > ts)
    echo "ring_model: no frequency before step $&j"
    quit 1
  end
  let fbf = 16/(tb - ta)
  * three contiguous windows of a third of the time left after 10 ns each
  let wl = (te - ts - 12n)/3
  let tk = ts + 10n
  let k = 0
  while k < 3
    let n = floor(wl*fbf)
    let nmax = n + 1
    let ta = -1
    let tb = -1
    meas tran ta when v(ph0)=$&vh rise=1 td=$&tk > /dev/null
    meas tran tb when v(ph0)=$&vh rise=$&nmax td=$&tk > /dev/null
    if (ta < 0) | (tb <= ta) | (tb > te)
      echo "ring_model: window $&k of step $&j failed"
      quit 1
    end
    let w[k] = n/(tb - ta)
    let ws = tb - ta
    let tk = tb - 0.1n
    let k = k + 1
  end
  let fend = w[2]
  let dfm = fend - fbf
  * lag against a ring that took f_end at once, at the end of the last window
  let t0 = -1
  meas tran t0 when v(ph0)=$&vh rise=1 td=$&ts > /dev/null
  let nmax = floor((tb - t0)*fend + 0.5)
  let lag = ((tb - t0) - nmax/fend)*8*fend
  * tau: the first period after the step whose f has moved 63% of the way to f_end
  let tau63 = -1
  let n = 1
  let tn = t0
  let tq = t0 + 0.1n
  while (tau63 < 0) & (n <= 60)
    let tn1 = -1
    meas tran tn1 when v(ph0)=$&vh rise=$&n td=$&tq > /dev/null
    if tn1 > 0
      if (1/(tn1 - tn) - fbf)/dfm >= 0.632
        let tau63 = tn1 - ts
      end
      let tn = tn1
    end
    let n = n + 1
  end
  if tau63 < 0
    echo "ring_model: step $&j did not reach 63% within 60 periods"
    quit 1
  end
  let kick = 8*dfm*tau63 - lag
  let tau = tau63*1e9
  let dfm = dfm/1e6
  let fin = -1e9
  let d1 = w[1] - w[0]
  let d2 = w[2] - w[1]
  if (d1*d2 > 0) & (abs(d2) < 0.8*abs(d1)) & (abs(d2) > 0.05*abs(d1)) & (abs(d1) > 1e4)
    let r = d2/d1
    let fin = (w[2] + d2*r/(1 - r) - fbf)/1e6
    let taus = -ws/ln(r)*1e9
  end
  if j = 0
    echo step_up_mhz = $&dfm
    echo step_up_tau_ns = $&tau
    echo step_up_kick_edges = $&kick
    if fin > -1e8
      echo step_up_settled_mhz = $&fin
      echo step_up_slow_tau_ns = $&taus
    end
  end
  if j = 1
    echo step_dn_mhz = $&dfm
    echo step_dn_tau_ns = $&tau
    echo step_dn_kick_edges = $&kick
    if fin > -1e8
      echo step_dn_settled_mhz = $&fin
      echo step_dn_slow_tau_ns = $&taus
    end
  end
  if j = 2
    echo step1_up_mhz = $&dfm
    echo step1_up_tau_ns = $&tau
    echo step1_up_kick_edges = $&kick
    if fin > -1e8
      echo step1_up_settled_mhz = $&fin
      echo step1_up_slow_tau_ns = $&taus
    end
  end
  if j = 3
    echo step1_dn_mhz = $&dfm
    echo step1_dn_tau_ns = $&tau
    echo step1_dn_kick_edges = $&kick
    if fin > -1e8
      echo step1_dn_settled_mhz = $&fin
      echo step1_dn_slow_tau_ns = $&taus
    end
  end
  let j = j + 1
end

* ===========================================================================
* Run 3: PRC in one transient (prc_run = 1 only)
* ===========================================================================
if prun > 0
alterparam mode = 3
alterparam code = $&c600
alterparam t1 = 1
alterparam t2 = 2
alterparam t3 = 3
alterparam t4 = 4
alterparam dstep = 0
alterparam tdrop = 1
alterparam tfall = 1
alterparam tpulse = 20n
let tk = 10n
reset
tran 25p 382n 0 25p
let ta = -1
let tb = -1
* three periods from 11 ns end by 18.1 ns at 600 MHz whatever the ring's phase (four, as
* this read once was, end after the 19 ns check at some phases)
meas tran ta when v(ph0)=$&vh rise=1 td=11n > /dev/null
meas tran tb when v(ph0)=$&vh rise=4 td=11n > /dev/null
if (ta < 0) | (tb <= ta) | (tb > 19n)
  echo "ring_model: the ring does not run before the pulses"
  quit 1
end
let per = (tb - ta)/3
let edge = per/8
let per_ps = per*1e12
echo period_ps = $&per_ps
let np = floor((382n - 20n - 4*per)/tk)
let xs = vector(np)
let ss = vector(np)
let i = 0
while i < np
  let tq = 20n + i*tk - 0.3n
  let n1 = -1
  let n2 = -1
  meas tran n1 when v(injn0)=$&vh rise=1 td=$&tq > /dev/null
  meas tran n2 when v(injn0)=$&vh fall=1 td=$&tq > /dev/null
  let tc = (n1 + n2)/2
  let ta = -1
  let tq = tc - 1.25*per
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tq > /dev/null
  let tb = -1
  let tq = tc + 3.5*per
  meas tran tb when v(ph0)=$&vh rise=1 td=$&tq > /dev/null
  if (n1 < 0) | (n2 <= n1) | (ta < 0) | (tb < 0) | (ta > tc)
    echo "ring_model: PRC pulse $&i failed"
    quit 1
  end
  let xv = (tc - ta)/edge
  if xv >= 4
    let xv = xv - 8
  end
  let n = floor((tb - ta)/per + 0.5)
  let sv = (ta + n*per - tb)/edge
  let xs[i] = xv
  let ss[i] = sv
  echo prc_x$&i = $&xv
  echo prc_s$&i = $&sv
  let i = i + 1
end
* stable zero: between a point with s > 0 and its right neighbour in x with s <= 0, where
* the points within 1 edge (three at least, one either side) fall with x; beta is minus
* their least-squares slope, and the steepest such zero is kept
let xc = vector(np)
let nc = 0
let i = 0
while i < np
  let jn = -1
  let dx = 9
  let j = 0
  while j < np
    if (xs[j] > xs[i]) & (xs[j] - xs[i] < dx)
      let dx = xs[j] - xs[i]
      let jn = j
    end
    let j = j + 1
  end
  if jn >= 0
    if (ss[i] > 0) & (ss[jn] <= 0)
      let xc[nc] = xs[i] + ss[i]*dx/(ss[i] - ss[jn])
      let nc = nc + 1
    end
  end
  let i = i + 1
end
let found = 0
let best = 0
let c = 0
while c < nc
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let nz = 0
  let nl = 0
  let i = 0
  while i < np
    if abs(xs[i] - xc[c]) < 1
      if xs[i] < xc[c]
        let nl = nl + 1
      end
      let sx = sx + xs[i]
      let sy = sy + ss[i]
      let sxx = sxx + xs[i]*xs[i]
      let sxy = sxy + xs[i]*ss[i]
      let nz = nz + 1
    end
    let i = i + 1
  end
  if (nl >= 1) & (nz - nl >= 1) & (nz >= 3)
    let slope = (nz*sxy - sx*sy)/(nz*sxx - sx*sx)
    if slope < 0
      if -slope > best
        let x0 = xc[c]
        let beta = -slope
        let nzb = nz
        let best = -slope
      end
      let found = found + 1
    end
  end
  let c = c + 1
end
* a sign change that noise makes near the unstable zero can pass as a second falling zero;
* the steepest one is the injection's lock point
if found < 1
  echo "ring_model: no stable zero in the PRC ($&nc sign changes)"
  quit 1
end
echo prc_falling_zeros = $&found
let x0ps = x0*edge*1e12
echo prc_zero_edges = $&x0
echo prc_zero_ps = $&x0ps
echo beta = $&beta
echo prc_zero_points = $&nzb
let pk = 0
let padv = 0
let pret = 0
let i = 0
while i < np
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
echo prc_peak_edges = $&pk
echo prc_adv_edges = $&padv
echo prc_ret_edges = $&pret
end
.endc
.end
