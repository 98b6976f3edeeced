Tiavo ring ISF: charge kicks on ph0, and the ring's gain to vbn, vbp and a current into ph0
* ============================================================================================
* ring_isf.sp   ring impulse sensitivity and bias gain at one code
* ============================================================================================
* Run by model/rj_budget.py, which puts the kit header, the kit cells and the blocks after
* this title line and writes rj_setup.spice beside it: the band and code, the kick train,
* the ring instance with its port list read from tiavo_ring, and the load on each ph node.
.option method=trap
.include rj_setup.spice

* supplies and bias (filters bypassed, so the run starts settled)
Vring vdd_r 0 {vdd}
Vbias vdd_b 0 {vdd}
Vlog vdd_l 0 {vdd}
Vfast fast 0 {vdd}
Ven en_i 0 {vdd}
Xuen en_i 0 0 vdd_l vdd_l en sky130_fd_sc_hd__buf_1
Xbias vdd_b 0 en fast vbn_b vbp_b tiavo_bias

* bias offsets for the gain runs: in series between the bias and the ring
Vdvbn vbn vbn_b {dvbn}
Vdvbp vbp vbp_b {dvbp}

* charge kicks into ph0 (kick_wave in uA, rj_setup.spice), and a steady current for the
* ISF's mean, which the kick train cannot tell from a drift of the period
Gkick 0 ph0 kick_wave 0 {kick_gain}
Idc 0 ph0 {idc}

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xring.vtop) v(xring.vbot)
+ v(vbn) v(vbp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ---- kick run
tran 4p $&tstop_kick 0 $&tmax_kick
wrdata isf_kick.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xring.vtop) v(xring.vbot) v(vbn) v(vbp)
destroy all

* ---- gain runs, no kicks: nominal, then vbn, vbp and the ph0 current offset one at a time
alterparam kick_gain = 0
reset
tran 25p $&tstop_gain 0 $&tmax_gain
wrdata gain_nominal.txt v(ph0) v(ph4)
destroy all
alterparam dvbn = $&dv_gain
reset
tran 25p $&tstop_gain 0 $&tmax_gain
wrdata gain_vbn.txt v(ph0) v(ph4)
destroy all
alterparam dvbn = 0
alterparam dvbp = $&dv_gain
reset
tran 25p $&tstop_gain 0 $&tmax_gain
wrdata gain_vbp.txt v(ph0) v(ph4)
destroy all
alterparam dvbp = 0
alterparam idc = $&i_gain
reset
tran 25p $&tstop_gain 0 $&tmax_gain
wrdata gain_idc.txt v(ph0) v(ph4)
.endc
.end
