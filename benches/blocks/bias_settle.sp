Tiavo bias settling: time from en rising to the ring's leg current within 0.05 %
* Run: benches/blocks/run.sh benches/blocks/bias_settle.sp [CORNER]
* tiavo_bias, en and fast driven through sky130_fd_sc_hd__buf_1 cells from ideal levels.
* Load: a kit-device replica of the ring's current legs at the typical 600 MHz code (about
* 341 of the 696 unit legs on, plus 25 of the 55 units of the injection current reference).
* On legs: NMOS U (w=0.5 l=0.5) m=366 with the drain at the vbot rail (0.33 V), PMOS Up
* (w=1.5 l=0.5) m=366 with the drain at the vtop rail (1.35 V at 1.8 V supply); off legs:
* m=385 each with drain at their source (the gate load of a leg whose switch is open).
* en rises at 0.1 us; fast is high until 1.1 us (filters bypassed), then low.
* Prints: ileg_n_ua and ileg_p_ua (final currents of the on legs), ib_core_ua (bias supply
* current), settle_n_us and settle_p_us (time after en rises of the last excursion beyond
* 0.05 % of the final leg current), bias_settle_us (the larger), bias_mw.
.option method=trap
.csparam vdd0={vdd}
Vsup vdd 0 {vdd}
Vbn0 vbot 0 0.33
Vbp0 vtop 0 {vdd - 0.45}
Ven en_i 0 PWL(0 0 0.1u 0 0.1u 0 {0.1u + 50p} {vdd})
Vfa fast_i 0 PWL(0 {vdd} 1.1u {vdd} {1.1u + 50p} 0)
Xuen en_i 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
Xufa fast_i 0 0 vdd vdd fast sky130_fd_sc_hd__buf_1
Vmb vdd vdd_b 0
Xbias vdd_b 0 en fast vbn vbp tiavo_bias
* ring leg replica
Vin vbot dn 0
Vip sp vtop 0
XNon dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.0725 pd=0.29 ps=0.29 m=366 mult=366
XNoff 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.0725 pd=0.29 ps=0.29 m=385 mult=385
XPon sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2175 pd=0.29 ps=0.29 m=366 mult=366
XPoff vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2175 pd=0.29 ps=0.29 m=385 mult=385
.control
set num_threads=1
let ien = 0
let ipf = 0
let ibf = 0
let tn = 0
let tp = 0
let ts = 0
let pw = 0
tran 1n 6u 0 1n
let inleg = i(vin)
let ipleg = i(vip)
let ien = inleg[length(inleg) - 1]
let ipf = ipleg[length(ipleg) - 1]
let ibv = i(vmb)
let ibf = ibv[length(ibv) - 1]
if (ien > 1e-6) & (ipf > 1e-6)
  let en_ua = ien*1e6
  let ep_ua = ipf*1e6
  let ib_ua = ibf*1e6
  echo ileg_n_ua = $&en_ua
  echo ileg_p_ua = $&ep_ua
  echo ib_core_ua = $&ib_ua
  let errn = abs(inleg/ien - 1)
  let errp = abs(ipleg/ipf - 1)
  let tn = -1
  let tp = -1
  meas tran tn when errn=5e-4 cross=last > /dev/null
  meas tran tp when errp=5e-4 cross=last > /dev/null
  if (tn > 0) & (tp > 0)
    let sn = (tn - 0.1e-6)*1e6
    let sp = (tp - 0.1e-6)*1e6
    echo settle_n_us = $&sn
    echo settle_p_us = $&sp
    let ts = sn
    if sp > sn
      let ts = sp
    end
    echo bias_settle_us = $&ts
  end
  let pw = ibf*$&vdd0*1e3
  echo bias_mw = $&pw
end
.endc
.end
