* Behavioural stand-in for tiavo_ring (loop bring-up only; never a signoff cell).
* Eight RC nodes in the inverter loop a0 a1 a2 a3 b0 b1 b2 b3 (b0 = NOT a3, a0 = NOT b3),
* each driven toward the inverse of its input by a tanh transconductor whose conductance
* follows band and code; a weak cross-coupling keeps a_j and b_j apart. Injection: injp_k low
* pushes current into ph_k, injn_k high pulls it from ph_(k+4), as the transistor ring does.
.subckt tiavo_ring vdd vss en vbn vbp b0 b1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ injn0 injn1 injn2 injn3 injn4 injn5 injn6 injn7 injp0 injp1 injp2 injp3 injp4 injp5 injp6 injp7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.param cn=10f gx=0.25
* frequency-setting conductance (scaled for the transistor readers' load): band steps 18%,
* the code spans 24% of the base
Bg gnode vss V = 64u*(0.64 + 0.18*(u(v(b0)-0.9) + 2*u(v(b1)-0.9)) + 0.24*(u(v(d0)-0.9) + 2*u(v(d1)-0.9)
+ + 4*u(v(d2)-0.9) + 8*u(v(d3)-0.9) + 16*u(v(d4)-0.9) + 32*u(v(d5)-0.9) + 64*u(v(d6)-0.9) + 128*u(v(d7)-0.9)
+ + 256*u(v(d8)-0.9) + 512*u(v(d9)-0.9))/1023)*u(v(en)-0.9)
* port order: ph0 = a0, ph1 = b1, ph2 = a2, ph3 = b3, ph4 = b0, ph5 = a1, ph6 = b2, ph7 = a3
.func vinv(x) {0.9 - 0.9*tanh(6*(x-0.9))}
Ba0 vss ph0 I = v(gnode)*(vinv(v(ph3)) - v(ph0) + gx*(vinv(v(ph4)) - v(ph0))) - 1e-3*(1-u(v(en)-0.9))*v(ph0)
Ba1 vss ph5 I = v(gnode)*(vinv(v(ph0)) - v(ph5) + gx*(vinv(v(ph1)) - v(ph5)))
Ba2 vss ph2 I = v(gnode)*(vinv(v(ph5)) - v(ph2) + gx*(vinv(v(ph6)) - v(ph2)))
Ba3 vss ph7 I = v(gnode)*(vinv(v(ph2)) - v(ph7) + gx*(vinv(v(ph3)) - v(ph7)))
Bb0 vss ph4 I = v(gnode)*(vinv(v(ph7)) - v(ph4) + gx*(vinv(v(ph0)) - v(ph4))) + 1e-3*(1-u(v(en)-0.9))*(1.8-v(ph4))
Bb1 vss ph1 I = v(gnode)*(vinv(v(ph4)) - v(ph1) + gx*(vinv(v(ph5)) - v(ph1)))
Bb2 vss ph6 I = v(gnode)*(vinv(v(ph1)) - v(ph6) + gx*(vinv(v(ph2)) - v(ph6)))
Bb3 vss ph3 I = v(gnode)*(vinv(v(ph6)) - v(ph3) + gx*(vinv(v(ph7)) - v(ph3)))
C0 ph0 vss {cn}
C1 ph1 vss {cn}
C2 ph2 vss {cn}
C3 ph3 vss {cn}
C4 ph4 vss {cn}
C5 ph5 vss {cn}
C6 ph6 vss {cn}
C7 ph7 vss {cn}
* injection: push ph_k up while injp_k is low, pull ph_(k+4) down while injn_k is high
.param iinj=60u
.func sw(x) {0.5 + 0.5*tanh(20*x)}
Bp0 vss ph0 I = iinj*sw(0.9-v(injp0))
Bp1 vss ph1 I = iinj*sw(0.9-v(injp1))
Bp2 vss ph2 I = iinj*sw(0.9-v(injp2))
Bp3 vss ph3 I = iinj*sw(0.9-v(injp3))
Bp4 vss ph4 I = iinj*sw(0.9-v(injp4))
Bp5 vss ph5 I = iinj*sw(0.9-v(injp5))
Bp6 vss ph6 I = iinj*sw(0.9-v(injp6))
Bp7 vss ph7 I = iinj*sw(0.9-v(injp7))
Bn0 ph4 vss I = iinj*sw(v(injn0)-0.9)
Bn1 ph5 vss I = iinj*sw(v(injn1)-0.9)
Bn2 ph6 vss I = iinj*sw(v(injn2)-0.9)
Bn3 ph7 vss I = iinj*sw(v(injn3)-0.9)
Bn4 ph0 vss I = iinj*sw(v(injn4)-0.9)
Bn5 ph1 vss I = iinj*sw(v(injn5)-0.9)
Bn6 ph2 vss I = iinj*sw(v(injn6)-0.9)
Bn7 ph3 vss I = iinj*sw(v(injn7)-0.9)
Rdum vbn vss 1meg
Rdup vbp vss 1meg
.ends tiavo_ring
