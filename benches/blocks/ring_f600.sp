Tiavo ring frequency at one band and code, for the 600 MHz code search
* ============================================================================================
* ring_f600.sp   free-running ring frequency at one setting
* ============================================================================================
* Run by model/rj_budget.py, which puts the kit header, the kit cells and the blocks after
* this title line and writes rj_point.spice beside it: the band and code bits, the ring
* instance with its port list read from tiavo_ring, and the load on each ph node.
.option method=trap
.include rj_point.spice

* supplies and bias (filters bypassed, so the run starts settled)
Vring vdd_r 0 {vdd}
Vbias vdd_b 0 {vdd}
Vlog vdd_l 0 {vdd}
Vfast fast 0 {vdd}
Ven en_i 0 {vdd}
Xuen en_i 0 0 vdd_l vdd_l en sky130_fd_sc_hd__buf_1
Xbias vdd_b 0 en fast vbn vbp tiavo_bias

.save v(ph0) v(ph4) v(xring.vtop) v(xring.vbot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&tstop_point 0 25p
wrdata f600_point.txt v(ph0) v(ph4) v(xring.vtop) v(xring.vbot)
.endc
.end
