outbuf_duty -- tiavo_outbuf: duty, 20-80% edges and power into 200 fF at 600 MHz
* Input stand-in: complementary PULSE pairs through 5 kohm each (the ring node's source
* impedance), crossing at their mid-level. Cases, each its own copy of the block:
*   x1  600 MHz, 0.3-1.5 V, 150 ps 20-80% edges (nominal ring pair; power from its own supply)
*   x2  600 MHz, rail to rail, 100 ps edges
*   x3  600 MHz, 0.3-1.5 V, 200 ps edges
*   x4  450 MHz and x5 780 MHz, 0.3-1.5 V, 150 ps edges (ends of the ring's range)
* Load: 200 fF at out (CLK_OUT pin load), for every copy.
* Printed (name = number; a figure whose .meas failed is not printed):
*   duty_pct, rise_ps, fall_ps (20-80%), power_mw (mean supply power of x1),
*   load_power_mw (C*V^2*f of the 200 fF alone), cin_inp_ff / cin_inn_ff (charge drawn through
*   each 5 kohm per cycle / (2 x swing), x1), duty_pct_r2r, duty_pct_slow, duty_pct_450, duty_pct_780.
* Duty: high time over period of out at vdd/2, the cycle after 10 ns.
* Raw .meas results go to meas.log in the run folder; each is preset and checked.
.option method=trap
.param cl=200f

vsup vdd 0 {vdd}
vdut vdd1 0 {vdd}

.subckt ob_cell vdd inpin innin inp inn out
rsp inpin inp 5k
rsn innin inn 5k
xo vdd 0 inp inn out tiavo_outbuf
cl out 0 {cl}
.ends ob_cell

.param t6={1/600e6} t4={1/450e6} t7={1/780e6}
.param e150={150p/0.6} e100={100p/0.6} e200={200p/0.6}
vp1 p1 0 pulse(0.3 1.5 0.2n {e150} {e150} {t6/2-e150} {t6})
vn1 n1 0 pulse(1.5 0.3 0.2n {e150} {e150} {t6/2-e150} {t6})
vp2 p2 0 pulse(0 {vdd} 0.2n {e100} {e100} {t6/2-e100} {t6})
vn2 n2 0 pulse({vdd} 0 0.2n {e100} {e100} {t6/2-e100} {t6})
vp3 p3 0 pulse(0.3 1.5 0.2n {e200} {e200} {t6/2-e200} {t6})
vn3 n3 0 pulse(1.5 0.3 0.2n {e200} {e200} {t6/2-e200} {t6})
vp4 p4 0 pulse(0.3 1.5 0.2n {e150} {e150} {t4/2-e150} {t4})
vn4 n4 0 pulse(1.5 0.3 0.2n {e150} {e150} {t4/2-e150} {t4})
vp5 p5 0 pulse(0.3 1.5 0.2n {e150} {e150} {t7/2-e150} {t7})
vn5 n5 0 pulse(1.5 0.3 0.2n {e150} {e150} {t7/2-e150} {t7})
x1 vdd1 p1 n1 ip1 in1 o1 ob_cell
x2 vdd p2 n2 ip2 in2 o2 ob_cell
x3 vdd p3 n3 ip3 in3 o3 ob_cell
x4 vdd p4 n4 ip4 in4 o4 ob_cell
x5 vdd p5 n5 ip5 in5 o5 ob_cell

.tran 2p 16n

.control
set num_threads=1
run
let vs = mean(v(vdd))
let vh = vs/2
let vlo = 0.2*vs
let vhi = 0.8*vs
* duty of each copy: first rising crossing after 10 ns, the next fall, the next rise
foreach k 1 2 3 4 5
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  meas tran tr1 when v(o$k)=$&vh rise=1 td=10n >> meas.log
  if tr1 > 0
    meas tran tf1 when v(o$k)=$&vh fall=1 td=$&tr1 >> meas.log
    meas tran tr2 when v(o$k)=$&vh rise=2 td=10n >> meas.log
  end
  if tr1 > 0 and tf1 > tr1 and tr2 > tf1
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    if $k = 1
      echo duty_pct = $&duty
    end
    if $k = 2
      echo duty_pct_r2r = $&duty
    end
    if $k = 3
      echo duty_pct_slow = $&duty
    end
    if $k = 4
      echo duty_pct_450 = $&duty
    end
    if $k = 5
      echo duty_pct_780 = $&duty
    end
  else
    echo outbuf copy $k: output edges missing, no duty figure
  end
end
* 20-80% edges of x1: each edge's 80% (20%) crossing searched after its own 20% (80%) crossing
let ra = -1
let rb = -1
let fa = -1
let fb = -1
meas tran ra when v(o1)=$&vlo rise=1 td=10n >> meas.log
if ra > 0
  meas tran rb when v(o1)=$&vhi rise=1 td=$&ra >> meas.log
end
meas tran fa when v(o1)=$&vhi fall=1 td=10n >> meas.log
if fa > 0
  meas tran fb when v(o1)=$&vlo fall=1 td=$&fa >> meas.log
end
if ra > 0 and rb > ra
  let rise_ps = (rb - ra)*1e12
  echo rise_ps = $&rise_ps
end
if fa > 0 and fb > fa
  let fall_ps = (fb - fa)*1e12
  echo fall_ps = $&fall_ps
end
* power of x1 over 6 periods from 6 ns, and the load's share
let pav = 1
meas tran pav avg i(vdut) from=6n to={6n+6/600e6} >> meas.log
if pav < 0
  let power_mw = -pav*vs*1e3
  echo power_mw = $&power_mw
end
let load_power_mw = 200e-15*vs*vs*600e6*1e3
echo load_power_mw = $&load_power_mw
* effective input capacitance of each input of x1
let qp = -1
let qn = -1
let ipa = abs(i(vp1))
let ina = abs(i(vn1))
meas tran qp integ ipa from=6n to={6n+6/600e6} >> meas.log
meas tran qn integ ina from=6n to={6n+6/600e6} >> meas.log
if qp > 0
  let cin_inp_ff = qp/6/(2*1.2)*1e15
  echo cin_inp_ff = $&cin_inp_ff
end
if qn > 0
  let cin_inn_ff = qn/6/(2*1.2)*1e15
  echo cin_inn_ff = $&cin_inn_ff
end
.endc
.end
