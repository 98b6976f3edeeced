* Behavioural stand-in for tiavo_outbuf (loop bring-up only; never a signoff cell).
.subckt tiavo_outbuf vdd vss inp inn out
Bs s vss V = 0.9 + 0.9*tanh(20*(v(inp)-v(inn)))
Rs s out 200
.ends tiavo_outbuf
