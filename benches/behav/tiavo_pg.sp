* Behavioural stand-in for tiavo_pg (loop bring-up only; never a signoff cell).
* sel passes a latch while ref is low; injn = latched sel AND ref AND NOT ref delayed by an RC
* whose threshold crossing comes about T/4 = 417 ps later; injp is its complement.
.subckt tiavo_pg vdd vss ref sel w0 w1 injn injp
Bl sell vss I = -1m*(0.5 - 0.5*tanh(30*(v(ref)-0.9)))*(v(sel)-v(sell))
Cl sell vss 10f
Rd ref refd 60k
Cd refd vss 10f
Bp pn vss V = 1.8*sw(v(sell)-0.9)*sw(v(ref)-0.9)*sw(0.9-v(refd))
.func sw(x) {0.5 + 0.5*tanh(30*x)}
Rp pn injn 2k
Cp injn vss 10f
Bq pq vss V = 1.8 - v(injn)
Rq pq injp 100
Cq injp vss 10f
.ends tiavo_pg
