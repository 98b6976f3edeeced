* ==============================================================================
* tiavo_ring_load.sp: bench model of the core's load on the ring
* ==============================================================================
* Not a cell of the IP: ring benches put it on ph0..ph7 so the ring sees what tiavo_core
* hangs on it. Copied device for device from tiavo_core (taps, equal-loading dummies),
* tiavo_ppi (two flop inputs a node, port wire), tiavo_bbpd (tracking switch, hold node,
* port wire), tiavo_div8 (input inverter) and tiavo_outbuf (input pairs, inn dummies).
* A reader's input devices are kept with their junctions; what lies behind them is
* reduced to what the ring node sees. The strong-arm inputs have their tail off between
* clocks, so they are gate-only here. The bbpd switches track (clk low), as the dummies do.
* The div8 input inverter drives its own 0.5 fF wire and about 3 fF of stage-1 clock gates.

.subckt tiavo_ring_load vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* ---- tap wiring (tiavo_core cw_ph*, tiavo_ppi cw_ph*)
cw_ph0 ph0 vss 4f  $ 3 fF core tap + 1 fF PPI port
cw_ph1 ph1 vss 4f  $ as cw_ph0
cw_ph2 ph2 vss 4.5f  $ as cw_ph0 + 0.5 fF bbpd port
cw_ph3 ph3 vss 4f  $ as cw_ph0
cw_ph4 ph4 vss 4f  $ as cw_ph0
cw_ph5 ph5 vss 4f  $ as cw_ph0
cw_ph6 ph6 vss 4.5f  $ as cw_ph2
cw_ph7 ph7 vss 4f  $ as cw_ph0

* ---- PPI: flop k (+ input) and flop k+4 (- input) on every node
XMF0A vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 0 inp
XMF0B vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 4 inn
XMF1A vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 1 inp
XMF1B vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 5 inn
XMF2A vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 2 inp
XMF2B vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 6 inn
XMF3A vss ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 3 inp
XMF3B vss ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 7 inn
XMF4A vss ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 4 inp
XMF4B vss ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 0 inn
XMF5A vss ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 5 inp
XMF5B vss ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 1 inn
XMF6A vss ph6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 6 inp
XMF6B vss ph6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 2 inn
XMF7A vss ph7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 7 inp
XMF7B vss ph7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ flop 3 inn

* ---- bbpd: real switches on ph2 and ph6 into the comparator gates, copies elsewhere
XMT2N hp ph2 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ XT1 (clk low: on)
XMT2P hp ph2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ XT2
XMH2 vss hp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ XM1 gate
cw_hp hp vss 0.2f
XMT6N hn ph6 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ XT3
XMT6P hn ph6 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ XT4
XMH6 vss hn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ XM2 gate
cw_hn hn vss 0.2f
XMT0N dh0 ph0 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy xdb0n
XMT0P dh0 ph0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy xdb0p
cdh0 dh0 vss 1f
XMT1N dh1 ph1 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMT1P dh1 ph1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
cdh1 dh1 vss 1f
XMT3N dh3 ph3 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMT3P dh3 ph3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
cdh3 dh3 vss 1f
XMT4N dh4 ph4 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMT4P dh4 ph4 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
cdh4 dh4 vss 1f
XMT5N dh5 ph5 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMT5P dh5 ph5 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
cdh5 dh5 vss 1f
XMT7N dh7 ph7 vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMT7P dh7 ph7 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
cdh7 dh7 vss 1f

* ---- div8: real input inverter on ph1, gate-only copies elsewhere
XMDP ck0 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ XMPI
XMDN ck0 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ XMNI
cck0 ck0 vss 3.5f  $ cw_ck0 + stage-1 clock gates
XMD0N vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD0P vdd ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy
XMD2N vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD2P vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy
XMD3N vss ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD3P vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy
XMD4N vss ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD4P vdd ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy
XMD5N vss ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD5P vdd ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy
XMD6N vss ph6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD6P vdd ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy
XMD7N vss ph7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ core copy
XMD7P vdd ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ core copy

* ---- outbuf: input pairs on ph0 (inp) and ph4 (inn, with its two MOS dummies), copies elsewhere
XMO0N vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.276 as=0.276 pd=1.52 ps=1.52  $ XMN1
XMO0P vdd ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.552 as=0.552 pd=2.12 ps=2.12  $ XMP1
XMO4N vss ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.276 as=0.276 pd=1.52 ps=1.52  $ XMN2
XMO4P vdd ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.552 as=0.552 pd=2.12 ps=2.12  $ XMP2
XMO4CN vss ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ XMCN
XMO4CP vdd ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ XMCP
XMO1N vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ core copy
XMO1P vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ core copy
XMO2N vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ core copy
XMO2P vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ core copy
XMO3N vss ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ core copy
XMO3P vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ core copy
XMO5N vss ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ core copy
XMO5P vdd ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ core copy
XMO6N vss ph6 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ core copy
XMO6P vdd ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ core copy
XMO7N vss ph7 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ core copy
XMO7P vdd ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ core copy
.ends tiavo_ring_load
