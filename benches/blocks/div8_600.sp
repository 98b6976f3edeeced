div8_600 -- tiavo_div8 at 600 MHz: division ratio and clk-to-out
* ------------------------------------------------------------------------------------------
* div8_600.sp  tiavo_div8 ratio and clk-to-out at 600 MHz
* ------------------------------------------------------------------------------------------
* Run: benches/blocks/run.sh benches/blocks/div8_600.sp [CORNER] (header after this line).
*
* The 600 MHz divider of div8_count.sp on its own, with the same input stand-in, load, time
* step and measures, for the model bench. div8_count.sp adds six more dividers to the
* transient and runs it to 120 ns for the 300 MHz output, and the model reads none of them.
*   div8_ratio_600   output period (mean of two) / input period (mean of 16)
*   div8_tco_ps_600  falling clk crossing 0.9 V to out crossing vdd/2 (rising), taken modulo
*                    one input period
* Raw .meas results go to meas.log in the run folder; each is preset to -1 and checked.

.option method=trap
.param sw_lo=0.3 sw_hi=1.5 tr20=200p
.param tedge={tr20/0.6}

vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------------------
* input stand-in, divider and load
* ------------------------------------------------------------------------------------------
vin in 0 pulse({sw_lo} {sw_hi} 0.2n {tedge} {tedge} {0.5/600e6-tedge} {1/600e6})
rs in clk 5k    $ ring node source impedance
xd vdd 0 clk out tiavo_div8
xb out 0 0 vdd vdd y sky130_fd_sc_hd__buf_1
cy y 0 2f       $ one flip-flop clock pin of the logic

* Output rise 4 comes by 54 ns from any start state (the first rise within eight input
* periods, then three output periods), so the run stops at 56 ns.
.tran 5p 56n

* ------------------------------------------------------------------------------------------
* ratio from output rises 2 to 4 and input falls 10 to 26, clk-to-out from input fall 1
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
run
let vh = mean(v(vdd))/2
let to1 = -1
let to2 = -1
let ti1 = -1
let ti2 = -1
let tf1 = -1
meas tran to1 when v(out)=$&vh rise=2 >> meas.log
meas tran to2 when v(out)=$&vh rise=4 >> meas.log
meas tran ti1 when v(clk)=0.9 fall=10 >> meas.log
meas tran ti2 when v(clk)=0.9 fall=26 >> meas.log
meas tran tf1 when v(clk)=0.9 fall=1 >> meas.log
if to1 > 0 and to2 > 0 and ti1 > 0 and ti2 > 0 and tf1 > 0
  let tin = (ti2 - ti1)/16
  let ratio = (to2 - to1)/2/tin
  let dt = to1 - tf1
  let tco_ps = (dt - floor(dt/tin)*tin)*1e12
  echo div8_ratio_600 = $&ratio
  echo div8_tco_ps_600 = $&tco_ps
else
  echo div8 at 600 MHz: output edges missing, no figure
end
.endc
.end
