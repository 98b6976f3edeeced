* tiavo_bbpd -- bang-bang early/late detector: strong-arm comparator, SR latch, retiming flop.
*
* Ports: vdd vss clk inp inn rclk early
*   clk    ref_det, 50 MHz; its rising edge is the decision instant: it fires the strong-arm
*          directly and opens the sampling switches one (NMOS) and two (PMOS) gates later.
*          About 8 fF (benches/blocks/bbpd_sign.sp prints bbpd_cclk_ff).
*   inp,   one ring stage pair (600 MHz ring nodes). While clk is low each port tracks through
*   inn    a transmission gate onto the comparator's input gate: about 2.1 fF, 2.6 fF with
*          the estimated wire (bbpd_cinp_ff); while clk is high only the switch junctions
*          and the wire hang on it.
*   rclk   REF inverted; its rising edge (10 ns after clk's) retimes the decision.
*   early  = 1 when V(inp) > V(inn) at the rising edge of clk; valid from just after the
*          rclk rising edge until the next one. Drives one sky130_fd_sc_hd__buf_1 input.
* Why a sampling front end: a strong-arm clocked straight from clk integrates its inputs for
* 60-100 ps after the edge (input common mode near 0.9 V, small overdrive), so its decision
* instant sat 70-110 ps after clk and moved 35 ps with the ring's edge rate
* (doc/notes/bbpd-late-decision.md). Transmission gates in front fix the instant to their
* turn-off, 15-35 ps after clk. The strong-arm fires on clk itself, before they open, so its
* tail's common-mode kick lands on the ring node (which restores it) instead of on the
* floating hold node (which, kicked 0.3 V down, left the pair nearly off and decisions 3 ns
* slow: doc/notes/bbpd-nmos-switch.md); the held values then finish the decision.
* The strong-arm resets while clk is low (10 ns); the NAND2 SR latch holds its decision from
* about 0.3-0.6 ns after the clk edge (bbpd_tdec_m50_ps; several ns within a few ps of the
* flip) until the next clk edge, and the retiming flop, a static transmission-gate
* master-slave flop on rclk, takes it 10 ns after clk.
*
* Devices: kit sky130_fd_pr__nfet_01v8 / __pfet_01v8 (sampling NMOS and input pair
* __nfet_01v8_lvt), l = 0.15 um. Junction areas from the
* finger count: with wf = w/nf, every diffusion strip is 0.29 um long (contacted); drain
* strips nd = int((nf+1)/2), source strips ns = int((nf+2)/2); ad = nd*wf*0.29,
* as = ns*wf*0.29, pd = 2*nd*(wf+0.29), ps = 2*ns*(wf+0.29) (um, um^2). Series stacks are
* written with full strips on the shared node (slight overestimate).
* Wire loads: cw_* capacitors, 0.1 fF per um of route, length in the comment.
* Device count: 4 (sampling switches) + 4 (clock inverters) + 11 (strong-arm) + 8 (SR latch)
* + 20 (retiming flop) = 47 transistors.

.subckt tiavo_bbpd vdd vss clk inp inn rclk early
* ---- sampling switches: track while clk is low, hold from the clk rising edge ----
* Transmission gates: at the crossing (about 0.9 V) both halves conduct only weakly (body
* effect), so neither alone tracks a 600 MHz edge (a regular NMOS alone lagged about 30 ps
* and cut off above 1.2 V: doc/notes/bbpd-nmos-switch.md). The NMOS half is low-Vt for
* more drive at no extra load (the kit's low-Vt PMOS has no bin at l = 0.15 um).
XT1  hp  ckb inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG NMOS, low Vt: minimum, the ring-node load is set by the switches
XT2  hp  cki inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ TG PMOS, gate on cki (clk two gates late): opens after the NMOS
XT3  hn  ckb inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XT1: equal charge injection on both sides
XT4  hn  cki inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XT2
* ---- clock: ckb = NOT clk for the NMOS switches, cki = clk two gates late for the PMOS switches ----
XK1  ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter: fast fall of ckb (about 15 ps) so the switches open within the clk edge
XK2  ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter NMOS: ckb falls through this device, 2x minimum for a sharp turn-off of the switches
XK3  cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the two PMOS switch gates (about 1.5 fF): cki rises about 35 ps after clk
XK4  cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter NMOS, half the PMOS
* ---- strong-arm comparator, fired by clk before the switches open: sn falls when hp > hn ----
XMT  tail clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ tail, on clk itself: 3.5x the pair, so the tail node drops (the common-mode kick) while the switches are still closed
XM1  x1  hp  tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input, low Vt: conducts well at the 0.9 V crossing; minimum, its gate is most of the 1 fF hold node
XM2  x2  hn  tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input, mirror of XM1
XM3  sn  sp  x1  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ latch NMOS: fast regeneration, small so x1/x2 integrate before the latch fires
XM4  sp  sn  x2  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ latch NMOS, mirror of XM3
XM5  sn  sp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch PMOS: restores the winning side to vdd
XM6  sp  sn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch PMOS, mirror of XM5
XR1  sn  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of sn: minimum, 10 ns to recharge
XR2  sp  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of sp
XR3  x1  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of x1: no memory of the last decision
XR4  x2  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of x2
* ---- SR latch of two NAND2: sn low sets q (early), sp low resets it; both high holds ----
XA1  q   sn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND q pull-up from sn: minimum, q only feeds the flop and qb
XA2  q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND q pull-up from qb
XA3  q   sn  na  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND q series pair, 1.5x to balance the pull-up
XA4  na  qb  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND q series pair, lower device
XB1  qb  sp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND qb: same as the q side, so sn and sp see equal loads (no offset from the latch)
XB2  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND qb pull-up from q
XB3  qb  sp  nb  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND qb series pair
XB4  nb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NAND qb series pair, lower device
* ---- local rclk buffers: rb = NOT rclk, rp = rclk ----
XC1  rb  rclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rclk inverter: drives 4 TG gates + the second inverter, about 4 fF
XC2  rb  rclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rclk inverter NMOS
XC3  rp  rb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter: true rclk for the TGs, skew to rb one gate delay (timing is not critical: 10 ns setup)
XC4  rp  rb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter NMOS
* ---- master: transparent while rclk is low ----
XF1  m1  rb  q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG NMOS, minimum (all flop devices minimum: 50 MHz, no speed need)
XF2  m1  rp  q   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG PMOS
XF3  m2  m1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter
XF4  m2  m1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master inverter NMOS
XF5  mf  m2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback inverter
XF6  mf  m2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback inverter NMOS
XF7  m1  rp  mf  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback TG NMOS, closes while rclk is high
XF8  m1  rb  mf  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback TG PMOS
* ---- slave: transparent while rclk is high ----
XS1  s1  rp  m2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave TG NMOS
XS2  s1  rb  m2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave TG PMOS
XS3  early s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter: early = q; 2x to drive buf_1 (2.5 fF) + 2 fF wire
XS4  early s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter NMOS
XS5  sf  early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback inverter
XS6  sf  early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback inverter NMOS
XS7  s1  rb  sf  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback TG NMOS, closes while rclk is low
XS8  s1  rp  sf  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback TG PMOS
cw_clk  clk  vss 1f   $ 10 um clk route to the tail, the reset gates and XK1/XK2
cw_inp  inp  vss 0.5f $ 5 um port to XT1/XT2
cw_inn  inn  vss 0.5f $ 5 um port to XT3/XT4
cw_hp   hp   vss 0.2f $ 2 um switch to XM1 gate
cw_hn   hn   vss 0.2f $ 2 um switch to XM2 gate
cw_ck   cki  vss 0.5f $ 5 um inverter to the PMOS switches
cw_sn   sn   vss 0.3f $ 3 um latch to NAND
cw_sp   sp   vss 0.3f $ 3 um, mirror of cw_sn
cw_q    q    vss 0.5f $ 5 um SR latch to flop
cw_rk   rp   vss 1f   $ 10 um rclk spine over the flop
cw_rkb  rb   vss 1f   $ 10 um rclk spine over the flop
cw_out  early vss 2f  $ 20 um to the block edge where the buf_1 sits
.ends tiavo_bbpd
