div8_count -- tiavo_div8: division ratio at 300, 600, 950 and 1200 MHz, clk-to-out, start from any state
* Input stand-in: PULSE sources through 5 kohm (the ring node's source impedance), low 0.3 V,
* high 1.5 V (the smallest ring swing assumed), 0-100% edges of 333 ps = 200 ps 20-80% (the
* slowest ring edge), at every frequency. Each divider drives one sky130_fd_sc_hd__buf_1, whose
* output carries 2 fF (one flip-flop clock pin of the logic).
* Printed (names = numbers; a figure whose .meas failed is not printed):
*   div8_ratio_F     output period (mean of two) / input period (mean of 16), both measured
*   div8_tco_ps_F    falling clk crossing 0.9 V to out crossing vdd/2 (rising), clk-to-out
*   div8_ratio_startK   600 MHz copies started with every internal node at 0 (K=1), vdd (2), vdd/2
*                    (3), over the output's fourth to sixth rise
*   div8_power_uw_600   mean supply power of the 600 MHz divider (buf_1 not included)
*   div8_cin_ff      charge drawn through the 5 kohm per input cycle / (2 x swing), 600 MHz
* Raw .meas results go to meas.log in the run folder; each is preset to -1 and checked.
* The clk-to-out delay is taken modulo one input period (it is shorter than one period at
* every frequency run).
.option method=trap
.param sw_lo=0.3 sw_hi=1.5 tr20=200p
.param tedge={tr20/0.6}

vsup vdd 0 {vdd}
vdut6 vdd6 0 {vdd}

* ---- one divider per frequency -------------------------------------------------------
.subckt div8_cell vdd vdut clkin clk out
rs clkin clk 5k
xd vdut 0 clk out tiavo_div8
xb out 0 0 vdd vdd y sky130_fd_sc_hd__buf_1
cy y 0 2f
.ends div8_cell

vin300 in300 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/300e6-tedge} {1/300e6})
vin600 in600 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/600e6-tedge} {1/600e6})
vin950 in950 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/950e6-tedge} {1/950e6})
vin1200 in1200 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/1200e6-tedge} {1/1200e6})
x300 vdd vdd in300 c300 o300 div8_cell
x600 vdd vdd6 in600 c600 o600 div8_cell
x950 vdd vdd in950 c950 o950 div8_cell
x1200 vdd vdd in1200 c1200 o1200 div8_cell

* ---- start-state copies at 600 MHz ------------------------------------------------------
vinl inl 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/600e6-tedge} {1/600e6})
vinh inh 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/600e6-tedge} {1/600e6})
vinm inm 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/600e6-tedge} {1/600e6})
x1 vdd vdd inl cl o1 div8_cell
x2 vdd vdd inh ch o2 div8_cell
x3 vdd vdd inm cm o3 div8_cell
.ic v(x1.xd.n11)=0 v(x1.xd.n21)=0 v(x1.xd.q1)=0 v(x1.xd.n12)=0 v(x1.xd.n22)=0 v(x1.xd.q2)=0
+ v(x1.xd.n13)=0 v(x1.xd.n23)=0 v(o1)=0
.ic v(x2.xd.n11)={vdd} v(x2.xd.n21)={vdd} v(x2.xd.q1)={vdd} v(x2.xd.n12)={vdd}
+ v(x2.xd.n22)={vdd} v(x2.xd.q2)={vdd} v(x2.xd.n13)={vdd} v(x2.xd.n23)={vdd} v(o2)={vdd}
.ic v(x3.xd.n11)={vdd/2} v(x3.xd.n21)={vdd/2} v(x3.xd.q1)={vdd/2} v(x3.xd.n12)={vdd/2}
+ v(x3.xd.n22)={vdd/2} v(x3.xd.q2)={vdd/2} v(x3.xd.n13)={vdd/2} v(x3.xd.n23)={vdd/2} v(o3)={vdd/2}

.tran 5p 120n

.control
set num_threads=1
run
let vs = mean(v(vdd))
let vh = vs/2
* ratio and clk-to-out at each frequency: output rising edges 2 to 4, input falling edges 10 to 26
foreach f 300 600 950 1200
  let to1 = -1
  let to2 = -1
  let ti1 = -1
  let ti2 = -1
  let tf1 = -1
  meas tran to1 when v(o$f)=$&vh rise=2 >> meas.log
  meas tran to2 when v(o$f)=$&vh rise=4 >> meas.log
  meas tran ti1 when v(c$f)=0.9 fall=10 >> meas.log
  meas tran ti2 when v(c$f)=0.9 fall=26 >> meas.log
  meas tran tf1 when v(c$f)=0.9 fall=1 >> meas.log
  if to1 > 0 and to2 > 0 and ti1 > 0 and ti2 > 0 and tf1 > 0
    let tin = (ti2 - ti1)/16
    let ratio = (to2 - to1)/2/tin
    let dt = to1 - tf1
    let tco_ps = (dt - floor(dt/tin)*tin)*1e12
    echo div8_ratio_$f = $&ratio
    echo div8_tco_ps_$f = $&tco_ps
  else
    echo div8 at $f MHz: output edges missing, no figure
  end
end
* start-state copies (1: all internal nodes low, 2: all high, 3: all at vdd/2), read from the
* fourth to the sixth rise: resolving a forced state can put out short pulses that cross vdd/2
* in the first two output periods (ff at 125 C)
foreach s 1 2 3
  let to1 = -1
  let to2 = -1
  meas tran to1 when v(o$s)=$&vh rise=4 >> meas.log
  meas tran to2 when v(o$s)=$&vh rise=6 >> meas.log
  if to1 > 0 and to2 > 0
    let ratio = (to2 - to1)/2*600e6
    echo div8_ratio_start$s = $&ratio
  else
    echo div8 start copy $s: output edges missing, no figure
  end
end
* power and input load of the 600 MHz divider, over 40 input cycles from 30 ns
let pav = 1
let qin = -1
let iin = abs(i(vin600))
meas tran pav avg i(vdut6) from=30n to={30n+40/600e6} >> meas.log
meas tran qin integ iin from=30n to={30n+40/600e6} >> meas.log
if pav < 0
  let p_uw = -pav*vs*1e6
  echo "div8_power_uw_600 = $&p_uw"
end
if qin > 0
  let cin = qin/40/(2*1.2)*1e15
  echo "div8_cin_ff = $&cin"
end
.endc
.end
