* Behavioural stand-in for tiavo_bbpd (loop bring-up only; never a signoff cell).
* An ideal flop takes sign(inp - inn) at clk; a second one retimes it on rclk.
.subckt tiavo_bbpd vdd vss clk inp inn rclk early
Bs s vss V = 0.9 + v(inp) - v(inn)
Aa [s clk rclk] [ds dclk drclk] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Af1 ds dclk zero zero q1 nq1 dff
Af2 q1 drclk zero zero q2 nq2 dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
Ac one pull
.model pull d_pullup
Az zero pd
.model pd d_pulldown
Ad [q2] [early] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends tiavo_bbpd
