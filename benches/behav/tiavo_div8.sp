* Behavioural stand-in for tiavo_div8 (loop bring-up only; never a signoff cell).
.subckt tiavo_div8 vdd vss clk out
Aa [clk] [dclk] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
At1 one dclk zero zero q1 nq1 tff
At2 one nq1 zero zero q2 nq2 tff
At3 one nq2 zero zero q3 nq3 tff
.model tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
Ac one pull
.model pull d_pullup
Az zero pd
.model pd d_pulldown
Ad [q3] [out] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends tiavo_div8
