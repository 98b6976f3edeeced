pg_idle: every PG started in the wrong idle state with REF low
* ------------------------------------------------------------------------------------------
* pg_idle.sp  PG idle state from the wrong start
* ------------------------------------------------------------------------------------------
* Run: benches/blocks/run.sh benches/blocks/pg_idle.sp [CORNER] (header after this line).
*
* The eight PGs of the core sit on tiavo_refbuf's tree with REF held low and the nominal trim.
* PG0 to PG3 have sel high and PG4 to PG7 sel low, so q is held up by one pull-up or by two.
* Each PG starts with q low, n1 low, p1 high, injn high and injp low (both injectors of its
* edge on) and must be back at injn low and injp high within 3 ns. The DC operating point is
* judged the same way. Figures: pg_idle_injn_max_v and pg_idle_injp_min_v (worst PG at the
* end of the run), pg_idle_op_injn_max_v and pg_idle_op_injp_min_v (operating point), and
* pg_idle_ok = 1 when all four lie within 10 % of their rail.

.option method=trap
.csparam vlo = {0.1*vdd}
.csparam vhi = {0.9*vdd}
.csparam vtop = {vdd}

* ------------------------------------------------------------------------------------------
* supplies, REF held low, trim and sel
* ------------------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}

vsrc src 0 0
rsrc src ref_in 50
cpad ref_in 0 1p

vw0  w0i 0 0
vw1  w1i 0 {vdd}
xbw0 w0i 0 0 vddl vddl w0 sky130_fd_sc_hd__buf_2
xbw1 w1i 0 0 vddl vddl w1 sky130_fd_sc_hd__buf_2
vson son 0 {vdd}
vsof sof 0 0
xbon son 0 0 vddl vddl sel_on  sky130_fd_sc_hd__buf_2
xbof sof 0 0 vddl vddl sel_off sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------------------
* reference buffer, tree and the eight PGs as in the core
* ------------------------------------------------------------------------------------------
xrb vdd 0 ref_in ref_pg ref_det w0 w1 tiavo_refbuf
cw_det ref_det 0 27f    $ PPI and detector clocks with their wire
xrclk ref_pg 0 0 vdd vdd rclk sky130_fd_sc_hd__inv_1
xlref ref_pg 0 0 vddl vddl l_ref sky130_fd_sc_hd__buf_1
cw_refpg ref_pg 0 25f   $ balanced tree to the eight PGs

xpg0 vdd 0 ref_pg sel_on  w0 w1 injn0 injp0 tiavo_pg
xpg1 vdd 0 ref_pg sel_on  w0 w1 injn1 injp1 tiavo_pg
xpg2 vdd 0 ref_pg sel_on  w0 w1 injn2 injp2 tiavo_pg
xpg3 vdd 0 ref_pg sel_on  w0 w1 injn3 injp3 tiavo_pg
xpg4 vdd 0 ref_pg sel_off w0 w1 injn4 injp4 tiavo_pg
xpg5 vdd 0 ref_pg sel_off w0 w1 injn5 injp5 tiavo_pg
xpg6 vdd 0 ref_pg sel_off w0 w1 injn6 injp6 tiavo_pg
xpg7 vdd 0 ref_pg sel_off w0 w1 injn7 injp7 tiavo_pg

* ring injector gates (tiavo_ring.sp sizes) and 2.5 fF of line each, as tiavo_analog.sp
.subckt injload n p vdd
xn 0 n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp vdd p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwn n 0 2.5f
cwp p 0 2.5f
.ends injload
xl0 injn0 injp0 vdd injload
xl1 injn1 injp1 vdd injload
xl2 injn2 injp2 vdd injload
xl3 injn3 injp3 vdd injload
xl4 injn4 injp4 vdd injload
xl5 injn5 injp5 vdd injload
xl6 injn6 injp6 vdd injload
xl7 injn7 injp7 vdd injload

* ------------------------------------------------------------------------------------------
* wrong start: q low, both injectors on
* ------------------------------------------------------------------------------------------
.ic v(xpg0.q)=0 v(xpg0.n1)=0 v(xpg0.p1)={vdd} v(injn0)={vdd} v(injp0)=0
.ic v(xpg1.q)=0 v(xpg1.n1)=0 v(xpg1.p1)={vdd} v(injn1)={vdd} v(injp1)=0
.ic v(xpg2.q)=0 v(xpg2.n1)=0 v(xpg2.p1)={vdd} v(injn2)={vdd} v(injp2)=0
.ic v(xpg3.q)=0 v(xpg3.n1)=0 v(xpg3.p1)={vdd} v(injn3)={vdd} v(injp3)=0
.ic v(xpg4.q)=0 v(xpg4.n1)=0 v(xpg4.p1)={vdd} v(injn4)={vdd} v(injp4)=0
.ic v(xpg5.q)=0 v(xpg5.n1)=0 v(xpg5.p1)={vdd} v(injn5)={vdd} v(injp5)=0
.ic v(xpg6.q)=0 v(xpg6.n1)=0 v(xpg6.p1)={vdd} v(injn6)={vdd} v(injp6)=0
.ic v(xpg7.q)=0 v(xpg7.n1)=0 v(xpg7.p1)={vdd} v(injn7)={vdd} v(injp7)=0

.control
set num_threads=1
let ok = 1

* operating point
op
let opn = 0
let opp = vtop
foreach k 0 1 2 3 4 5 6 7
  if v(injn$k) > opn
    let opn = v(injn$k)
  end
  if v(injp$k) < opp
    let opp = v(injp$k)
  end
end
echo "pg_idle_op_injn_max_v = $&opn"
echo "pg_idle_op_injp_min_v = $&opp"
if (opn > vlo) | (opp < vhi)
  let ok = 0
end

* from the wrong start
tran 5p 3n
let endn = 0
let endp = vtop
foreach k 0 1 2 3 4 5 6 7
  meas tran s$k find v(injn$k) at=0 > /dev/null
  let sk = s$k
  if sk < vhi
    echo "pg_idle: PG$k did not start in the wrong state"
    let ok = 0
  end
  meas tran n$k max v(injn$k) from=2.8n to=3n > /dev/null
  meas tran p$k min v(injp$k) from=2.8n to=3n > /dev/null
  let nk = n$k
  let pk = p$k
  if nk > endn
    let endn = nk
  end
  if pk < endp
    let endp = pk
  end
end
echo "pg_idle_injn_max_v = $&endn"
echo "pg_idle_injp_min_v = $&endp"
if (endn > vlo) | (endp < vhi)
  let ok = 0
end
echo "pg_idle_ok = $&ok"
.endc
.end
