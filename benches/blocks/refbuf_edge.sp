Tiavo reference buffer: one REF edge through the receiver into the PG tree
* ============================================================================================
* refbuf_edge.sp   bias points of the reference buffer's rising edge
* ============================================================================================
* Run by model/rj_budget.py, which puts the kit header, the kit cells and the blocks after
* this title line and writes rj_refbuf.spice beside it (the buffer instance, its ports read
* from tiavo_refbuf). REF comes through 50 ohm and a 1 pF pad with 200 ps edges; ref_pg
* drives the eight tiavo_pg inputs, the core's kit inverter and buffer and 25 fF of tree.
.option method=trap
.include rj_refbuf.spice
Vdd vdd 0 {vdd}
Vrefsrc refsrc 0 PULSE(0 {vdd} 2n 200p 200p 9.8n 20n)
Rref refsrc ref_in 50
Cpad ref_in 0 1p
Xrclk ref_pg 0 0 vdd vdd rclk sky130_fd_sc_hd__inv_1
Xlref ref_pg 0 0 vdd vdd l_ref sky130_fd_sc_hd__buf_1
cw_refpg ref_pg 0 25f
cw_refdet ref_det 0 16f
Cdet ref_det 0 11f
Vsel sel 0 0
Vw0 w0 0 0
Vw1 w1 0 {vdd}
Xpg0 vdd 0 ref_pg sel w0 w1 injn0 injp0 tiavo_pg
Xpg1 vdd 0 ref_pg sel w0 w1 injn1 injp1 tiavo_pg
Xpg2 vdd 0 ref_pg sel w0 w1 injn2 injp2 tiavo_pg
Xpg3 vdd 0 ref_pg sel w0 w1 injn3 injp3 tiavo_pg
Xpg4 vdd 0 ref_pg sel w0 w1 injn4 injp4 tiavo_pg
Xpg5 vdd 0 ref_pg sel w0 w1 injn5 injp5 tiavo_pg
Xpg6 vdd 0 ref_pg sel w0 w1 injn6 injp6 tiavo_pg
Xpg7 vdd 0 ref_pg sel w0 w1 injn7 injp7 tiavo_pg
* injector gates (NMOS 1.25/0.15, PMOS 2.5/0.15) and 2.5 fF of line on each pulse output
Cin0 injn0 0 4.5f
Cip0 injp0 0 6.5f
Cin1 injn1 0 4.5f
Cip1 injp1 0 6.5f
Cin2 injn2 0 4.5f
Cip2 injp2 0 6.5f
Cin3 injn3 0 4.5f
Cip3 injp3 0 6.5f
Cin4 injn4 0 4.5f
Cip4 injp4 0 6.5f
Cin5 injn5 0 4.5f
Cip5 injp5 0 6.5f
Cin6 injn6 0 4.5f
Cip6 injp6 0 6.5f
Cin7 injn7 0 4.5f
Cip7 injp7 0 6.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p 4n 0 2p
wrdata refbuf_edge.txt v(ref_in) v(xref.ra) v(ref_pg)
.endc
.end
