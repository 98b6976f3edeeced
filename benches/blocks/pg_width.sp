pg_width: tiavo_pg pulse width per trim, injn/injp skew, sel retiming
* Run: benches/blocks/run.sh benches/blocks/pg_width.sp [CORNER] (header after this line).
*
* The reference comes from an ideal 0-to-vdd pulse with 200 ps edges through 50 ohm and 1 pF of
* pad into tiavo_refbuf, whose ref_pg drives the eight PGs through an estimated balanced tree.
* PG0..PG3 fire every cycle at trims w1w0 = 00, 01, 10, 11; PG4 (trim 10) gets the sel
* sequence below; PG5..PG7 stay idle (sel = 0). sel comes from sky130_fd_sc_hd__buf_2 cells;
* w0/w1 are tied (static). Each injn/injp drives the ring's injector gate (tiavo_ring.sp:
* NMOS w 1.5, PMOS w 3, l 0.15, source and drain on their rail as in a closed switch) plus
* 5 fF of wire.
*
* Reference rising edges (ref_in) at 2, 22, 42, 62, 82 ns; ref high about 10 ns.
* PG4 sel: 0 -> 1 at 21.0 ns (ref low, 1 ns before the edge) : pulse at 22 ns expected
*          1 -> 0 at 22.3 ns (ref high, during that pulse)     : the pulse must not be cut
*          0 -> 1 at 45 ns   (ref high)                        : no pulse until 62 ns
*          1 -> 0 at 63 ns   (ref high)                        : pulse at 62 ns complete,
*                                                                none at 82 ns
* Figures: pg_width_w0_ps .. pg_width_w3_ps (trim code 0..3 = w1w0 00..11, cycle at 42 ns),
* pg_skew_rise_ps / pg_skew_fall_ps (injp crossing minus injn crossing, nominal trim),
* pg_skew_ps (worst |skew| over the four trims and both edges), pg_sel_* (PG4 sequence),
* pg_idle_* (PG5), pg_sel_ok = 1 when every sel check passes.

.option method=trap
.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}

vdd vdd 0 {vdd}

* reference: ideal source, 50 ohm, 1 pF pad
vsrc src 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
rsrc src ref_in 50
cpad ref_in 0 1p

xrb vdd 0 ref_in ref_pg ref_det 0 vdd tiavo_refbuf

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
vseq sq 0 pwl(0 0 21n 0 21.05n {vdd} 22.3n {vdd} 22.35n 0 45n 0 45.05n {vdd} 63n {vdd} 63.05n 0)
xbon son 0 0 vdd vdd sel_on sky130_fd_sc_hd__buf_2
xbof sof 0 0 vdd vdd sel_off sky130_fd_sc_hd__buf_2
xbsq sq 0 0 vdd vdd sel_seq sky130_fd_sc_hd__buf_2

* PGs: vdd vss ref sel w0 w1 injn injp
xpg0 vdd 0 t0 sel_on 0 0 injn0 injp0 tiavo_pg
xpg1 vdd 0 t1 sel_on vdd 0 injn1 injp1 tiavo_pg
xpg2 vdd 0 t2 sel_on 0 vdd injn2 injp2 tiavo_pg
xpg3 vdd 0 t3 sel_on vdd vdd injn3 injp3 tiavo_pg
xpg4 vdd 0 t4 sel_seq 0 vdd injn4 injp4 tiavo_pg
xpg5 vdd 0 t5 sel_off 0 vdd injn5 injp5 tiavo_pg
xpg6 vdd 0 t6 sel_off 0 vdd injn6 injp6 tiavo_pg
xpg7 vdd 0 t7 sel_off 0 vdd injn7 injp7 tiavo_pg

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

.tran 2p 90n

.control
set num_threads=1
run
set sfx = _ps
let ok = 1
let bad = 0

* --- width per trim, cycle at 42 ns; skew per trim (injp crossing minus injn crossing)
let skmax = 0
foreach k 0 1 2 3
  let wd = -1
  let rn = -1
  let fn = -1
  let fp = -1
  let rp = -1
  meas tran rn when v(injn$k)=$&vh rise=1 from=41n to=45n
  meas tran fn when v(injn$k)=$&vh fall=1 from=41n to=45n
  meas tran fp when v(injp$k)=$&vh fall=1 from=41n to=45n
  meas tran rp when v(injp$k)=$&vh rise=1 from=41n to=45n
  if (rn > 0) & (fn > rn) & (fp > 0) & (rp > fp)
    let wps = (fn - rn)*1e12
    echo "pg_width_w$k$sfx = $&wps"
    let skr = (fp - rn)*1e12
    let skf = (rp - fn)*1e12
    if abs(skr) > skmax
      let skmax = abs(skr)
    end
    if abs(skf) > skmax
      let skmax = abs(skf)
    end
    if $k = 2
      echo "pg_skew_rise_ps = $&skr"
      echo "pg_skew_fall_ps = $&skf"
      let wnom = wps
    end
  else
    echo "pg_width: no complete pulse at trim $k"
    let bad = bad + 1
  end
end
if bad = 0
  echo "pg_skew_ps = $&skmax"
end

* --- PG4 sel sequence
* c1 (edge at 2 ns): sel was 0 -> no pulse
meas tran c1n max v(injn4) from=1.5n to=12n
meas tran c1p min v(injp4) from=1.5n to=12n
echo "pg_sel_c1_injn_max_v = $&c1n"
echo "pg_sel_c1_injp_min_v = $&c1p"
if (c1n > vlo) | (c1p < vhi)
  let ok = 0
end
* c2 (edge at 22 ns): sel set 1 ns before the edge -> pulse; sel cleared during the pulse ->
* same width as PG2 (same trim) in the same cycle
let r4 = -1
let f4 = -1
let r2 = -1
let f2 = -1
meas tran r4 when v(injn4)=$&vh rise=1 from=21n to=25n
meas tran f4 when v(injn4)=$&vh fall=1 from=21n to=25n
meas tran r2 when v(injn2)=$&vh rise=1 from=21n to=25n
meas tran f2 when v(injn2)=$&vh fall=1 from=21n to=25n
if (r4 > 0) & (f4 > r4) & (r2 > 0) & (f2 > r2)
  let c2w = (f4 - r4)*1e12
  let c2d = (f4 - r4 - f2 + r2)*1e12
  echo "pg_sel_c2_width_ps = $&c2w"
  echo "pg_sel_cut_delta_ps = $&c2d"
  if abs(c2d) > 5
    let ok = 0
  end
else
  echo "pg_sel: no pulse at 22 ns"
  let ok = 0
end
* c3 (edge at 42 ns): sel was 0 during the preceding ref-low -> no pulse
meas tran c3n max v(injn4) from=41.5n to=45n
meas tran c3p min v(injp4) from=41.5n to=45n
echo "pg_sel_c3_injn_max_v = $&c3n"
echo "pg_sel_c3_injp_min_v = $&c3p"
if (c3n > vlo) | (c3p < vhi)
  let ok = 0
end
* sel set at 45 ns (ref high): nothing until the next rising edge (62 ns)
meas tran hin max v(injn4) from=45n to=61.8n
meas tran hip min v(injp4) from=45n to=61.8n
echo "pg_sel_high_injn_max_v = $&hin"
echo "pg_sel_high_injp_min_v = $&hip"
if (hin > vlo) | (hip < vhi)
  let ok = 0
end
* c4 (edge at 62 ns): pulse, complete although sel is cleared at 63 ns
let r4 = -1
let f4 = -1
let r2 = -1
let f2 = -1
meas tran r4 when v(injn4)=$&vh rise=1 from=61n to=65n
meas tran f4 when v(injn4)=$&vh fall=1 from=61n to=65n
meas tran r2 when v(injn2)=$&vh rise=1 from=61n to=65n
meas tran f2 when v(injn2)=$&vh fall=1 from=61n to=65n
if (r4 > 0) & (f4 > r4) & (r2 > 0) & (f2 > r2)
  let c4w = (f4 - r4)*1e12
  let c4d = (f4 - r4 - f2 + r2)*1e12
  echo "pg_sel_c4_width_ps = $&c4w"
  if abs(c4d) > 5
    let ok = 0
  end
else
  echo "pg_sel: no pulse at 62 ns"
  let ok = 0
end
* c5 (edge at 82 ns): sel was 0 -> no pulse
meas tran c5n max v(injn4) from=81.5n to=90n
meas tran c5p min v(injp4) from=81.5n to=90n
echo "pg_sel_c5_injn_max_v = $&c5n"
echo "pg_sel_c5_injp_min_v = $&c5p"
if (c5n > vlo) | (c5p < vhi)
  let ok = 0
end
* idle PG5 over the whole run
meas tran idn max v(injn5) from=1.5n to=90n
meas tran idp min v(injp5) from=1.5n to=90n
echo "pg_idle_injn_max_v = $&idn"
echo "pg_idle_injp_min_v = $&idp"
if (idn > vlo) | (idp < vhi)
  let ok = 0
end
if bad > 0
  let ok = 0
end
echo "pg_sel_ok = $&ok"
.endc
.end
