* Behavioural stand-in for tiavo_refbuf (loop bring-up only; never a signoff cell).
* ref_pg squares ref_in; ref_det follows it by about half the pulse width (208 ps).
.subckt tiavo_refbuf vdd vss ref_in ref_pg ref_det
Bs s vss V = 1.8*(0.5+0.5*tanh(30*(v(ref_in)-0.9)))
Rs s ref_pg 2k
Cs ref_pg vss 10f
Rd ref_pg dl 30k
Cd dl vss 10f
Bt t vss V = 1.8*(0.5+0.5*tanh(30*(v(dl)-0.9)))
Rt t ref_det 2k
Ct ref_det vss 10f
.ends tiavo_refbuf
