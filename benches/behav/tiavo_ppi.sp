* Behavioural stand-in for tiavo_ppi (loop bring-up only; never a signoff cell).
* Eight ideal flops sample sign(ph_k - ph_(k+4)) at the rising edge of clk.
.subckt tiavo_ppi vdd vss clk en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 q4 q5 q6 q7
B0 s0 vss V = 0.9 + v(ph0) - v(ph4)
B1 s1 vss V = 0.9 + v(ph1) - v(ph5)
B2 s2 vss V = 0.9 + v(ph2) - v(ph6)
B3 s3 vss V = 0.9 + v(ph3) - v(ph7)
B4 s4 vss V = 0.9 + v(ph4) - v(ph0)
B5 s5 vss V = 0.9 + v(ph5) - v(ph1)
B6 s6 vss V = 0.9 + v(ph6) - v(ph2)
B7 s7 vss V = 0.9 + v(ph7) - v(ph3)
Aa [s0 s1 s2 s3 s4 s5 s6 s7 clk] [d0 d1 d2 d3 d4 d5 d6 d7 dclk] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Af0 d0 dclk zero zero dq0 nq0 dff
Af1 d1 dclk zero zero dq1 nq1 dff
Af2 d2 dclk zero zero dq2 nq2 dff
Af3 d3 dclk zero zero dq3 nq3 dff
Af4 d4 dclk zero zero dq4 nq4 dff
Af5 d5 dclk zero zero dq5 nq5 dff
Af6 d6 dclk zero zero dq6 nq6 dff
Af7 d7 dclk zero zero dq7 nq7 dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
Ac one pull
.model pull d_pullup
Az zero pd
.model pd d_pulldown
Ad [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] [q0 q1 q2 q3 q4 q5 q6 q7] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends tiavo_ppi
