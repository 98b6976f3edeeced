det_align: detector decision instant against the injection's PRC zero, every PG trim
* ------------------------------------------------------------------------------------------
* det_align.sp  detector instant against the PRC zero, per trim
* ------------------------------------------------------------------------------------------
* Run: benches/blocks/run.sh benches/blocks/det_align.sp [CORNER] (header after this line).
*
* The PRC zero and the detector's own offset are parameters, not measured here. The model
* bench replaces the two .param lines below with its own figures at the corner:
*   prc_zero_ps   ring_inject.sp prc_zero_ps, taken at the corner's 600 MHz code (the pushed
*                 edge crosses this long before the pulse centre at the injn pin)
*   bbpd_flip_ps  bbpd_sign.sp bbpd_flip_ps (decision = early for a crossing earlier than
*                 ref_det's edge plus this)
* The defaults are the tt_025C_1v80 figures on the extracted ring (ring_inject.sp 528.413 ps,
* bbpd_sign.sp -2.5 ps, in CI run C17's model bench), so a run at another corner through
* run.sh alone is judged against typical's zero and typical's detector. prc_zero_ps is used
* as printed: the ring's period in that run is within 0.3% of 600 MHz, about 1 ps here.
* benches/det_check.py (make det-check) runs the deck so, at typical, alone.
*
* The detector senses the pair p + 2, two edges (T/4 at 600 MHz) after the pushed edge p:
*   det_align_wNN_ps = (ref_det rise + bbpd_flip_ps) - (injn0 centre - prc_zero_ps + T/4)
* signed, for trim w1 w0 = NN (all eight PGs and tiavo_refbuf share the trim, as in the core),
* and det_align_ps = the largest |det_align_wNN_ps| of the four. det_to_centre_wNN_ps is
* ref_det rise minus the injn0 pulse centre, pg_width_wNN_ps the injn0 width (vdd/2).

.option method=trap
.param prc_zero_ps = 528.413
.param bbpd_flip_ps = -2.5
.param w0v = 0
.param w1v = 1
.csparam vh = {vdd/2}
.csparam zero_ps = {prc_zero_ps}
.csparam flip_ps = {bbpd_flip_ps}
.csparam pair_ps = {1e12/(600e6*4)}

* ------------------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}

* reference: 200 ps edges through 50 ohm into 1 pF of pad. The edge at 1 ns sets the blocks'
* dynamic state and the one at 10 ns is measured. The 50 MHz phases are cut to 4 ns high and
* 5 ns low, which moves det_to_centre by 0.2 ps at most against the 20 ns period.
vsrc src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 9n)
rsrc src ref_in 50
cpad ref_in 0 1p

* trim and sel: ideal levels into the kit cells that the core uses
vw0  w0i  0 {vdd*w0v}
vw1  w1i  0 {vdd*w1v}
xbw0 w0i 0 0 vddl vddl w0 sky130_fd_sc_hd__buf_2
xbw1 w1i 0 0 vddl vddl w1 sky130_fd_sc_hd__buf_2
vson son 0 {vdd}
vsof sof 0 0
xbon son 0 0 vddl vddl sel_on  sky130_fd_sc_hd__buf_2
xbof sof 0 0 vddl vddl sel_off sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------------------
* device under test and its loads
* ------------------------------------------------------------------------------------------
xrb vdd 0 ref_in ref_pg ref_det w0 w1 tiavo_refbuf

* ref_det readers: the PPI and the detector themselves, ring nodes held at DC
vhi phh 0 1.2
vlo phl 0 0.6
vpen pen 0 {vdd}
xppi vdd 0 ref_det pen phh phh phh phh phl phl phl phl
+ q0 q1 q2 q3 q4 q5 q6 q7 tiavo_ppi
xbbpd vdd 0 ref_det phh phl rclk early tiavo_bbpd
cw_det ref_det 0 16f    $ about 200 um to eight flops and the detector

* ref_pg logic taps
xrclk ref_pg 0 0 vdd vdd rclk sky130_fd_sc_hd__inv_1
xlref ref_pg 0 0 vddl vddl l_ref sky130_fd_sc_hd__buf_1

* balanced met2 tree to eight PGs, 280 um in pi sections
ct0a ref_pg 0 2f
rt0  ref_pg a0 36
ct0b a0 0 2f
rl1a a0 b0 36
rl1b a0 b1 36
cl1a b0 0 4f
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

* eight PGs on the shared trim, PG0 selected
xpg0 vdd 0 t0 sel_on  w0 w1 injn0 injp0 tiavo_pg
xpg1 vdd 0 t1 sel_off w0 w1 injn1 injp1 tiavo_pg
xpg2 vdd 0 t2 sel_off w0 w1 injn2 injp2 tiavo_pg
xpg3 vdd 0 t3 sel_off w0 w1 injn3 injp3 tiavo_pg
xpg4 vdd 0 t4 sel_off w0 w1 injn4 injp4 tiavo_pg
xpg5 vdd 0 t5 sel_off w0 w1 injn5 injp5 tiavo_pg
xpg6 vdd 0 t6 sel_off w0 w1 injn6 injp6 tiavo_pg
xpg7 vdd 0 t7 sel_off w0 w1 injn7 injp7 tiavo_pg

* ring injector gates (tiavo_ring.sp sizes) plus 5 fF of wire each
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

.save v(ref_det) v(injn0)

* ------------------------------------------------------------------------------------------
* one run a trim, the second reference edge (10 ns) measured
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
let worst = -1
let nok = 0
foreach code 00 01 10 11
  if $code = 00
    alterparam w1v = 0
    alterparam w0v = 0
  end
  if $code = 01
    alterparam w1v = 0
    alterparam w0v = 1
  end
  if $code = 10
    alterparam w1v = 1
    alterparam w0v = 0
  end
  if $code = 11
    alterparam w1v = 1
    alterparam w0v = 1
  end
  reset
  tran 10p 11.5n
  let tdet = -1
  let rn = -1
  let fn = -1
  meas tran tdet when v(ref_det)=$&vh rise=1 from=9n to=11.5n > /dev/null
  meas tran rn   when v(injn0)=$&vh  rise=1 from=9n to=11.5n > /dev/null
  meas tran fn   when v(injn0)=$&vh  fall=1 from=9n to=11.5n > /dev/null
  if (tdet > 0) & (rn > 0) & (fn > rn)
    let centre = (rn + fn)/2
    let width = (fn - rn)*1e12
    let lead = (tdet - centre)*1e12
    let align = lead + flip_ps + zero_ps - pair_ps
    echo "pg_width_w{$code}_ps = $&width"
    echo "det_to_centre_w{$code}_ps = $&lead"
    echo "det_align_w{$code}_ps = $&align"
    if abs(align) > worst
      let worst = abs(align)
    end
    let nok = nok + 1
  else
    echo "det_align: a ref_det or injn0 measure failed at trim $code"
  end
end
if nok = 4
  echo "det_align_ps = $&worst"
end
.endc
.end
