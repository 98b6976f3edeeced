refbuf_tree: tiavo_refbuf delays, PG tree skew, ref_det against the pulse centre, power
* Run: benches/blocks/run.sh benches/blocks/refbuf_tree.sp [CORNER] (header after this line).
*
* Source: ideal 0-to-vdd pulse, 200 ps edges, through 50 ohm into 1 pF of pad (ref_in).
* tiavo_refbuf drives eight tiavo_pg through an estimated balanced tree (met2, 280 um, 28 fF
* plus 9 ohm to 36 ohm a section) and the two kit logic cells on ref_pg (tiavo_analog.sp).
* ref_det is loaded with kit devices for the tiavo_ppi clock input and an assumed strong-arm
* clock of tiavo_bbpd, plus 16 fF of wire (about 27 fF in all).
* PG0 (trim 10, nominal), PG1 (00), PG2 (01), PG3 (11) fire every cycle; PG4..PG7 (trim 10)
* idle. Each PG has its own supply ammeter.
* Figures (cycle at 42 ns, crossings at vdd/2, pulse centre = mean of injn's two crossings):
*   refbuf_in_to_pg_ps       ref_in rising -> ref_pg (driver output) rising
*   refbuf_tap_skew_ps       latest minus earliest of the eight tree taps (wire only: the taps
*                            are one net in the core)
*   pg_ref_to_centre_ps      tap t0 rising -> PG0 pulse centre
*   refbuf_in_to_det_ps      ref_in rising -> ref_det rising
*   det_vs_centre_ps         ref_det rising minus PG0 pulse centre (nominal trim)
*   det_vs_prc_zero_ps       ref_det rising minus (PG0 pulse centre - prcz x T/8), T = 1/600 MHz,
*                            prcz = 0.52 edge: the ring's stable PRC zero at tt (ring_inject.sp,
*                            2.52 edges before the centre with the current injector) less the
*                            two edges from the pushed edge p to the detector's pair p + 2.
*                            det_align.sp gives the figure per trim, with the detector's offset
*   det_vs_centre_wNN_ps     the same against the PG at trim w1w0 = NN, with ref_det at the
*                            nominal trim: the spread the trim would leave if tiavo_refbuf did
*                            not follow it (det_align.sp runs each trim with both on it)
*   pg_injp_vs_injn_centre_ps  injp pulse centre minus injn pulse centre (PG0)
*   refbuf_power_uw          refbuf supply, mean over 3 reference cycles
*   pg_power_uw              the core's case: one PG firing (PG0) plus seven idle (7 x PG4)
*   ref_pg_rise_ps           10-90% rise of ref_pg at the driver

.option method=trap
.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.csparam vdc={vdd}
* detector target: prcz edges of T/8 at 600 MHz before the pulse centre
.csparam prcz=0.52
.csparam tedge={1/(600e6*8)}

vdd vdd 0 {vdd}
* supply ammeters: refbuf, PG0..PG7
vmrb vdd vdd_rb 0
vmp0 vdd vdd_p0 0
vmp1 vdd vdd_p1 0
vmp2 vdd vdd_p2 0
vmp3 vdd vdd_p3 0
vmp4 vdd vdd_p4 0
vmp5 vdd vdd_p5 0
vmp6 vdd vdd_p6 0
vmp7 vdd vdd_p7 0

* reference: ideal source, 50 ohm, 1 pF pad
vsrc src 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
rsrc src ref_in 50
cpad ref_in 0 1p

* refbuf at the nominal trim (w1 w0 = 10), as PG0
xrb vdd_rb 0 ref_in ref_pg ref_det 0 vdd tiavo_refbuf

* ref_det load, kit devices: tiavo_ppi clock input (as tiavo_ppi.sp: about 1.8 um NMOS and
* 1.8 um PMOS gate), tiavo_bbpd strong-arm clock (assumed: 2 um NMOS tail, four 0.42 um PMOS
* resets) and 200 um of wire (16 fF, as tiavo_analog.sp): about 27 fF in all
xdln1 0 ref_det 0 0 sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 nf=2 ad=0.4 as=0.4 pd=3.63 ps=3.63
xdlp1 vdd ref_det vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=2 ad=0.4 as=0.4 pd=3.63 ps=3.63
xdln2 0 ref_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
xdlp2 vdd ref_det vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
cw_det ref_det 0 16f

* logic taps on ref_pg as in tiavo_analog.sp: rclk inverter and l_ref buffer
xrclk ref_pg 0 0 vdd vdd rclk sky130_fd_sc_hd__inv_1
xlref ref_pg 0 0 vdd vdd l_ref sky130_fd_sc_hd__buf_1

* balanced tree ref_pg -> t0..t7, met2: 0.9 ohm/um, 0.1 fF/um, pi sections
* trunk 40 um, 2 x 40 um, 4 x 20 um, 8 x 10 um: 280 um, 28 fF
ct0a ref_pg 0 2f
rt0 ref_pg a0 36
ct0b a0 0 2f
rl1a a0 b0 36
rl1b a0 b1 36
cl1 b0 0 4f
cl1b b1 0 4f
rl2a b0 c0 18
rl2b b0 c1 18
rl2c b1 c2 18
rl2d b1 c3 18
cl2a c0 0 1.5f
cl2b c1 0 1.5f
cl2c c2 0 1.5f
cl2d c3 0 1.5f
rl3a c0 t0 9
rl3b c0 t1 9
rl3c c1 t2 9
rl3d c1 t3 9
rl3e c2 t4 9
rl3f c2 t5 9
rl3g c3 t6 9
rl3h c3 t7 9
cl3a t0 0 0.5f
cl3b t1 0 0.5f
cl3c t2 0 0.5f
cl3d t3 0 0.5f
cl3e t4 0 0.5f
cl3f t5 0 0.5f
cl3g t6 0 0.5f
cl3h t7 0 0.5f

* sel drivers: kit buffers from ideal levels
vson son 0 {vdd}
vsof sof 0 0
xbon son 0 0 vdd vdd sel_on sky130_fd_sc_hd__buf_2
xbof sof 0 0 vdd vdd sel_off sky130_fd_sc_hd__buf_2

* PGs: vdd vss ref sel w0 w1 injn injp
xpg0 vdd_p0 0 t0 sel_on 0 vdd injn0 injp0 tiavo_pg
xpg1 vdd_p1 0 t1 sel_on 0 0 injn1 injp1 tiavo_pg
xpg2 vdd_p2 0 t2 sel_on vdd 0 injn2 injp2 tiavo_pg
xpg3 vdd_p3 0 t3 sel_on vdd vdd injn3 injp3 tiavo_pg
xpg4 vdd_p4 0 t4 sel_off 0 vdd injn4 injp4 tiavo_pg
xpg5 vdd_p5 0 t5 sel_off 0 vdd injn5 injp5 tiavo_pg
xpg6 vdd_p6 0 t6 sel_off 0 vdd injn6 injp6 tiavo_pg
xpg7 vdd_p7 0 t7 sel_off 0 vdd injn7 injp7 tiavo_pg

* ring injector gate loads (tiavo_ring.sp sizes) plus 5 fF of wire each
.subckt injload n p vdd
xn 0 n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp vdd p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwn n 0 5f
cwp p 0 5f
.ends injload
xl0 injn0 injp0 vdd injload
xl1 injn1 injp1 vdd injload
xl2 injn2 injp2 vdd injload
xl3 injn3 injp3 vdd injload
xl4 injn4 injp4 vdd injload
xl5 injn5 injp5 vdd injload
xl6 injn6 injp6 vdd injload
xl7 injn7 injp7 vdd injload

.tran 2p 63n

.control
set num_threads=1
run
set sfx = _ps
let nfail = 0
let tin = -1
let tpg = -1
let tdet = -1
meas tran tin when v(ref_in)=$&vh rise=1 from=41n to=44n
meas tran tpg when v(ref_pg)=$&vh rise=1 from=41n to=44n
meas tran tdet when v(ref_det)=$&vh rise=1 from=41n to=45n
if (tin > 0) & (tpg > 0) & (tdet > 0)
  let d1 = (tpg - tin)*1e12
  let d3 = (tdet - tin)*1e12
  echo "refbuf_in_to_pg_ps = $&d1"
  echo "refbuf_in_to_det_ps = $&d3"
else
  let nfail = nfail + 1
end
let t10 = -1
let t90 = -1
meas tran t10 when v(ref_pg)=$&vlo rise=1 from=41n to=44n
meas tran t90 when v(ref_pg)=$&vhi rise=1 from=41n to=44n
if (t10 > 0) & (t90 > t10)
  let trise = (t90 - t10)*1e12
  echo "ref_pg_rise_ps = $&trise"
else
  let nfail = nfail + 1
end
* tree taps
let tmin = 1
let tmax = 0
foreach k 0 1 2 3 4 5 6 7
  let tk = -1
  meas tran tk when v(t$k)=$&vh rise=1 from=41n to=44n
  if tk > 0
    if tk < tmin
      let tmin = tk
    end
    if tk > tmax
      let tmax = tk
    end
    if $k = 0
      let tt0 = tk
    end
  else
    let nfail = nfail + 1
  end
end
if nfail = 0
  let skew = (tmax - tmin)*1e12
  echo "refbuf_tap_skew_ps = $&skew"
end
* pulse centres, PG0..PG3, against ref_det
foreach k 0 1 2 3
  let rn = -1
  let fn = -1
  let fp = -1
  let rp = -1
  meas tran rn when v(injn$k)=$&vh rise=1 from=41n to=45n
  meas tran fn when v(injn$k)=$&vh fall=1 from=41n to=45n
  meas tran fp when v(injp$k)=$&vh fall=1 from=41n to=45n
  meas tran rp when v(injp$k)=$&vh rise=1 from=41n to=45n
  if (rn > 0) & (fn > rn) & (fp > 0) & (rp > fp) & (tdet > 0) & (nfail = 0)
    let cn = (rn + fn)/2
    let cp = (rp + fp)/2
    let off = (tdet - cn)*1e12
    if $k = 0
      let rc = (cn - tt0)*1e12
      let cpn = (cp - cn)*1e12
      echo "pg_ref_to_centre_ps = $&rc"
      echo "det_vs_centre_ps = $&off"
      let offz = (tdet - (cn - prcz*tedge))*1e12
      echo "det_vs_prc_zero_ps = $&offz"
      echo "pg_injp_vs_injn_centre_ps = $&cpn"
      echo "det_vs_centre_w10$sfx = $&off"
    end
    if $k = 1
      echo "det_vs_centre_w00$sfx = $&off"
    end
    if $k = 2
      echo "det_vs_centre_w01$sfx = $&off"
    end
    if $k = 3
      echo "det_vs_centre_w11$sfx = $&off"
    end
  else
    echo "refbuf_tree: no complete pulse or ref_det edge for PG$k"
  end
end
* power over three reference cycles (2 ns to 62 ns)
meas tran irb avg i(vmrb) from=2n to=62n
meas tran ip0 avg i(vmp0) from=2n to=62n
meas tran ip4 avg i(vmp4) from=2n to=62n
let prb = irb*vdc*1e6
let ppg = (ip0 + 7*ip4)*vdc*1e6
let pfire = ip0*vdc*1e6
let pidle = ip4*vdc*1e6
echo "refbuf_power_uw = $&prb"
echo "pg_power_uw = $&ppg"
echo "pg_firing_power_uw = $&pfire"
echo "pg_idle_power_uw = $&pidle"
.endc
.end
