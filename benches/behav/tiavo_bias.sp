* Behavioural stand-in for tiavo_bias (loop bring-up only; never a signoff cell).
.subckt tiavo_bias vdd vss en fast vbn vbp
Bn n vss V = 0.6*u(v(en)-0.9)
Rn n vbn 10k
Bp p vss V = 1.8 - 0.6*u(v(en)-0.9)
Rp p vbp 10k
.ends tiavo_bias
