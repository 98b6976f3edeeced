* tiavo_ppi -- phase position identifier: eight sense-amplifier flops on the ring's phases.
*
* Ports: vdd vss clk en ph0..ph7 q0..q7
*   clk   ref_det, 50 MHz, rising edge samples. Load on clk: one NAND2 input plus the en
*         latch's clock gates (measured by benches/blocks/ppi_decode.sp, figure ppi_cclk_ff).
*   en    sampled by a latch that is transparent while clk is low; with en = 0 the
*         strong-arm latches stay in reset and never evaluate, and q0..q7 HOLD their last value
*         (undefined after power-up until the first clk edge with en = 1). en may change at
*         any time: the clock gate cannot glitch, because en only reaches it while clk is low.
*   ph_k  ring node (600 MHz). Flop k compares ph_k (+) with ph_(k+4 mod 8) (-), so every ph
*         node drives exactly two input gates (flop k and flop k+4): all eight nodes load alike.
*   q_k   = 1 when V(ph_k) > V(ph_(k+4)) at the rising edge of clk; held until the next rising
*         edge. Each q drives one sky130_fd_sc_hd__buf_1 input (about 2.5 fF).
*
* Each flop: a strong-arm latch (NMOS input pair straight on the ring nodes, reset to vdd
* while its clock is low) and a cross-coupled NAND2 SR latch that holds the decision through
* the reset phase.
* The clock: en latch -> NAND2(clk, en_l) -> inverter driving the eight tails and reset
* devices (about 40 fF with the wire), so ref_det sees a few fF instead of that load.
* Sampling instant: the strong-arm integrates its inputs for about 100 ps after its clock
* (input common mode near 0.9 V), and the clock gate adds about 50 ps: the q pattern is the
* ideal comparison about 150-250 ps (about one edge) after the clk port's edge (printed by
* benches/blocks/ppi_decode.sp as ppi_q against ppi_exp). Sampling switches in front, which
* pull the instant to the clk edge, failed here (doc/notes/ppi-nmos-switch.md).
*
* Devices: kit sky130_fd_pr__nfet_01v8 / __pfet_01v8, all at l = 0.15 um (speed, no analog
* matching need beyond the 104 ps half-edge resolution of the decode). Junction areas from
* the finger count: with wf = w/nf, every diffusion strip is 0.29 um long (contacted);
* drain strips nd = int((nf+1)/2), source strips ns = int((nf+2)/2);
* ad = nd*wf*0.29, as = ns*wf*0.29, pd = 2*nd*(wf+0.29), ps = 2*ns*(wf+0.29) (um, um^2).
* Series stacks are written with full strips on the shared node (slight overestimate).
* Wire loads: cw_* capacitors, 0.1 fF per um of met1/met2 route, length in the comment.
* Device count: 8 x 19 (flops) + 16 (en latch, clock gate and driver) = 168 transistors.

.subckt tiavo_ppi vdd vss clk en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 q4 q5 q6 q7

* ---- one sense-amplifier flop: strong-arm + NAND SR latch (local to tiavo_ppi) ----
.subckt saff vdd vss ck inp inn q
* strong-arm latch; sn falls when inp > inn, sp falls when inn > inp
XMT  tail ck  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ tail: 2x the input pair so the pair, not the tail, sets the split; fast turn-on
XM1  x1  inp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input: minimum width keeps the ring-node load near 0.5 fF a flop; offset far below the 104 ps decode step
XM2  x2  inn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input, mirror of XM1
XM3  sn  sp  x1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch NMOS: a little wider than the pair for fast regeneration
XM4  sp  sn  x2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch NMOS, mirror of XM3
XM5  sn  sp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch PMOS: restores the winning side to vdd; small so the NMOS side wins the race
XM6  sp  sn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch PMOS, mirror of XM5
XR1  sn  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of sn: minimum, charges 3 fF within the 10 ns low phase with large margin
XR2  sp  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of sp
XR3  x1  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of x1: erases the previous decision from the pair's drains (no memory)
XR4  x2  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of x2
* SR latch of two NAND2: sn low sets q, sp low resets q; both high (reset phase) holds
XA1  q   sn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND q: pull-up from sn, minimum (drives buf_1 + one NAND, ~4 fF)
XA2  q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND q: pull-up from qb
XA3  q   sn  na  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND q: series pair 1.5x wide to balance the pull-up
XA4  na  qb  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND q: series pair, lower device
XB1  qb  sp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND qb: same sizes as the q side so sn and sp see equal loads
XB2  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND qb: pull-up from q
XB3  qb  sp  nb  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND qb: series pair
XB4  nb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND qb: series pair, lower device
cw_sn sn vss 0.3f $ 3 um from the latch to the NAND input
cw_sp sp vss 0.3f $ 3 um, mirror of cw_sn
cw_q  q  vss 1.5f $ 15 um from the flop to the block edge where the buf_1 sits
cw_qb qb vss 0.3f $ 3 um inside the SR latch
.ends saff

* ---- en latch: transparent while clk is low, holds while clk is high ----
XL1  clkb_l clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clk inverter for the latch's transmission gates: minimum, light on ref_det
XL2  clkb_l clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clk inverter, NMOS
XL3  e1  clkb_l en  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate NMOS, on while clk is low; en is quasi-static, minimum size
XL4  e1  clk    en  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate PMOS, on while clk is low
XL5  e1b e1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forward inverter
XL6  e1b e1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forward inverter, NMOS
XL7  en_l e1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter: en_l, the latched en
XL8  en_l e1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter, NMOS
XL9  e1  clk    en_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate NMOS, on while clk is high: holds e1
XL10 e1  clkb_l en_l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate PMOS, on while clk is high
* ---- clock gate and driver: cki = clk AND en_l ----
XG1  ckb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up from clk: drives the 4.5 um driver gate in about 25 ps
XG2  ckb en_l vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up from en_l
XG3  ckb clk  ng  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 series NMOS, clk on top (the late input nearest the output)
XG4  ng  en_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 series NMOS, en_l (static during the edge) below
XG5  cki ckb  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ driver: 8 flops x (1 um tail + 4 x 0.42 um reset) + wire, about 40 fF, 30-40 ps edges
XG6  cki ckb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ driver NMOS, half the PMOS for equal edges
cw_ck  cki vss 6f $ 60 um clock spine past the eight flops
cw_ckb ckb vss 0.5f $ 5 um NAND to driver
cw_en  en_l vss 0.5f $ 5 um latch to NAND
* ---- the eight flops; flop k: + = ph_k, - = ph_(k+4 mod 8) ----
X0 vdd vss cki ph0 ph4 q0 saff
X1 vdd vss cki ph1 ph5 q1 saff
X2 vdd vss cki ph2 ph6 q2 saff
X3 vdd vss cki ph3 ph7 q3 saff
X4 vdd vss cki ph4 ph0 q4 saff
X5 vdd vss cki ph5 ph1 q5 saff
X6 vdd vss cki ph6 ph2 q6 saff
X7 vdd vss cki ph7 ph3 q7 saff
* each ph port runs to two flops (k and k+4, placed side by side): 10 um
cw_ph0 ph0 vss 1f $ 10 um port to flops 0 and 4
cw_ph1 ph1 vss 1f $ 10 um port to flops 1 and 5
cw_ph2 ph2 vss 1f $ 10 um port to flops 2 and 6
cw_ph3 ph3 vss 1f $ 10 um port to flops 3 and 7
cw_ph4 ph4 vss 1f $ 10 um port to flops 4 and 0
cw_ph5 ph5 vss 1f $ 10 um port to flops 5 and 1
cw_ph6 ph6 vss 1f $ 10 um port to flops 6 and 2
cw_ph7 ph7 vss 1f $ 10 um port to flops 7 and 3
.ends tiavo_ppi
