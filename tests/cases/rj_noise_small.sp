Noise of one nfet held through 1 ohm (tests/cases/rj_noise_small.raw)
* ngspice -b rj_noise_small.sp, with the tt_025C_1v80 kit header as header.spice beside it
.include header.spice
Vo o2 0 0.9
Rob o o2 1
XM1 o g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vg g 0 0.9 ac 1
.control
set num_threads=1
set filetype=ascii
noise v(o,o2) vg lin 2 1e5 1e6 1
setplot noise1
write rj_noise_small.raw
.endc
.end
