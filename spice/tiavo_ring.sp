* ==============================================================================
* tiavo_ring.sp: four-stage injection-locked current-starved ring
* ==============================================================================
* Stage j drives a_j = NOT a_(j-1) and b_j = NOT b_(j-1), crossed at the ends (a0 = NOT b3,
* b0 = NOT a3), with a cross-coupled pair between a_j and b_j. Edge k is the k-th rising
* crossing, fixed by port order: ph0 = a0, ph1 = b1, ph2 = a2, ph3 = b3, ph4 = b0, ph5 = a1,
* ph6 = b2, ph7 = a3, and ph_(k+4) is the complement of ph_k.
* The sixteen LVT inverters run between two starved rails, vtop fed by PMOS legs (gate vbp)
* and vbot drained by NMOS legs (gate vbn). The legs are units U (nfet w=0.5 l=0.5) and Up
* (pfet w=1.5 l=0.5) of about 1.9 uA each from tiavo_bias: a 120-unit base, band bits b0 b1
* b2 of 64, 128 and 256 units (half the DAC span a step) and the DAC d9..d0 of 64 units down
* to U/8, 696 units at full scale. An off DAC leg is steered into a dump, and LVT inverters
* leave the legs about 0.3 V each side (doc/notes/ring-headroom.md).
* en = 0 holds stage 0 apart (a0 low, b0 high) with full-rail devices.
* Injection on edge k: injp_k low pushes ph_k up, injn_k high pulls ph_(k+4) down, each
* through a switch and a current limit from the full supply. The limits mirror a copy of the
* ring's base, band and upper DAC legs, so the pulse current follows the ring's current and
* beta holds over corners and codes (doc/notes/ring-inject-dac.md). Gate load per pulse
* input: injp_k a PMOS of 2 x 4 um, injn_k an NMOS of 2 x 2 um, L 0.15.
*
* Devices: w is the finger width; a k-finger device is written nf=1 m=k mult=k (mult scales the
* kit's mismatch to the whole area). Junction areas from the finger count: k+1 diffusion
* strips, the drain takes the inner ones (0.29 um long: area 0.29 w, perimeter 0.58), an end
* strip is 0.46 um with its contact (0.46 w, perimeter w + 0.92); odd k gives one end strip to
* each terminal; the totals are divided by k for the m=k line.

.subckt tiavo_ring vdd vss en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ injn0 injn1 injn2 injn3 injn4 injn5 injn6 injn7
+ injp0 injp1 injp2 injp3 injp4 injp5 injp6 injp7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* ---- ring core: stage j has outputs a_j, b_j (a0=ph0 a1=ph5 a2=ph2 a3=ph7, b0=ph4 b1=ph1
* b2=ph6 b3=ph3); inverters run between the starved rails vtop and vbot
* stage 0: a0 = NOT b3 (ph0 <- ph3), b0 = NOT a3 (ph4 <- ph7)
XMNA0 ph0 ph3 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ main inverter, LVT: 8 um sets the delay at the rail current; L 0.3 for flicker
XMPA0 ph0 ph3 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ 2x NMOS width: equal rise and fall; L 0.35, the LVT PMOS minimum
XMNB0 ph4 ph7 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPB0 ph4 ph7 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNXA0 ph0 ph4 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ cross pair at half the main width: a = b unstable, still switchable
XMPXA0 ph0 ph4 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MNXA0, 2x for PMOS
XMNXB0 ph4 ph0 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXB0 ph4 ph0 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0
* stage 1: a1 = NOT a0 (ph5 <- ph0), b1 = NOT b0 (ph1 <- ph4)
XMNA1 ph5 ph0 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPA1 ph5 ph0 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNB1 ph1 ph4 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPB1 ph1 ph4 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNXA1 ph5 ph1 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXA1 ph5 ph1 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0
XMNXB1 ph1 ph5 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXB1 ph1 ph5 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0
* stage 2: a2 = NOT a1 (ph2 <- ph5), b2 = NOT b1 (ph6 <- ph1)
XMNA2 ph2 ph5 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPA2 ph2 ph5 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNB2 ph6 ph1 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPB2 ph6 ph1 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNXA2 ph2 ph6 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXA2 ph2 ph6 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0
XMNXB2 ph6 ph2 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXB2 ph6 ph2 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0
* stage 3: a3 = NOT a2 (ph7 <- ph2), b3 = NOT b2 (ph3 <- ph6)
XMNA3 ph7 ph2 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPA3 ph7 ph2 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNB3 ph3 ph6 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.605 pd=0.29 ps=1.605 m=4 mult=4  $ as MNA0
XMPB3 ph3 ph6 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.21 pd=0.29 ps=2.605 m=4 mult=4  $ as MPA0
XMNXA3 ph7 ph3 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXA3 ph7 ph3 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0
XMNXB3 ph3 ph7 vbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNXA0
XMPXB3 ph3 ph7 vtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPXA0

* ---- enable: en = 0 holds stage 0 apart (a0 = ph0 low, b0 = ph4 high); every other ph
* node carries an off device of each kind, so all eight see the same load
XMNEI enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ en inverter (drives two small gates)
XMPEI enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ 2x for equal edges
XMNH0 ph0 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ hold, 2 x 2 um on a shared drain (4 um): sinks the whole rail current; at w 1 the ring ran on while held at ss 125 C
XMPH0 ph0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)
XMNH1 ph1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH1 ph1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)
XMNH2 ph2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH2 ph2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)
XMNH3 ph3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH3 ph3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)
XMNH4 ph4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH4 ph4 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ hold, 2 x 4 um on a shared drain (8 um): 2x MNH0, as MNH0
XMNH5 ph5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH5 ph5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)
XMNH6 ph6 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH6 ph6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)
XMNH7 ph7 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ off dummy of MNH0 (equal load)
XMPH7 ph7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ off dummy of MPH4 (equal load)

* ---- injection, edge k: injp_k low -> MPS_k pushes ph_k up through the limit MPJ_k;
* injn_k high -> MNS_k pulls ph_(k+4) down through MNJ_k. The switch sits on the ring node so
* that only the limit sets the current (a cascode there left the current to the switch chain
* at ss, where beta fell to 0.3).
XMPJ0 lp0 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ current limit: 5.5x the vpi diode; 44 fingers, as at 11 it left the switch too little headroom at ss 125 C 1.71 V (beta 0.40)
XMPS0 ph0 injp0 lp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ injection switch: 2 fingers on a shared drain, wide enough that MPJ limits at ss
XMPJ1 lp1 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS1 ph1 injp1 lp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMPJ2 lp2 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS2 ph2 injp2 lp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMPJ3 lp3 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS3 ph3 injp3 lp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMPJ4 lp4 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS4 ph4 injp4 lp4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMPJ5 lp5 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS5 ph5 injp5 lp5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMPJ6 lp6 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS6 ph6 injp6 lp6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMPJ7 lp7 vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.3186 pd=0.29 ps=0.4095 m=44 mult=44  $ as MPJ0
XMPS7 ph7 injp7 lp7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=1.84 pd=0.29 ps=4.92 m=2 mult=2  $ as MPS0
XMNJ0 ln0 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ current limit: 5.5x the vni diode, 44 fingers as MPJ0
XMNS0 ph4 injn0 ln0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ injection switch: half the PMOS width, as MPS0
XMNJ1 ln1 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS1 ph5 injn1 ln1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0
XMNJ2 ln2 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS2 ph6 injn2 ln2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0
XMNJ3 ln3 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS3 ph7 injn3 ln3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0
XMNJ4 ln4 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS4 ph0 injn4 ln4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0
XMNJ5 ln5 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS5 ph1 injn5 ln5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0
XMNJ6 ln6 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS6 ph2 injn6 ln6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0
XMNJ7 ln7 vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.1593 pd=0.29 ps=0.364 m=44 mult=44  $ as MNJ0
XMNS7 ph3 injn7 ln7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.92 pd=0.29 ps=2.92 m=2 mult=2  $ as MNS0

* ---- injection current reference: copies of the base (5 U), the band legs (6, 12, 27 U) and
* the DAC's upper bits (6, 3, 1.5, 0.75 U), into short-L diodes that the limits mirror 5.5x.
* The pulse current follows the ring's own current at its band and code, so beta holds over
* corners and codes. The base copy is smaller than 3/32 of the base: beta grows more slowly
* than the pulse current, least at ss, and the smaller base favours the larger ring currents.
XMNR_base nr_base vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.104 as=0.104 pd=0.516 ps=0.516 m=5 mult=5  $ base copy: sets beta near 0.49 at tt and ff at their 600 MHz codes
XMNRW_base vpi vdd nr_base vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.104 as=0.104 pd=0.516 ps=0.516 m=5 mult=5  $ switch
XMPR_base pr_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.312 as=0.312 pd=0.716 ps=0.716 m=5 mult=5  $ PMOS twin
XMPRW_base vni vss pr_base vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.312 as=0.312 pd=0.716 ps=0.716 m=5 mult=5  $ switch
XMNR_band0 nr_band0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6  $ band bit 0 copy: 6 U
XMNRW_band0 vpi b0 nr_band0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6  $ switch
XMPR_band0 pr_band0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6  $ PMOS twin
XMPRW_band0 vni b0_b pr_band0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6  $ switch
XMNR_band1 nr_band1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.09875 pd=0.29 ps=0.4783 m=12 mult=12  $ band bit 1 copy: 12 U
XMNRW_band1 vpi b1 nr_band1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.09875 pd=0.29 ps=0.4783 m=12 mult=12  $ switch
XMPR_band1 pr_band1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2962 pd=0.29 ps=0.645 m=12 mult=12  $ PMOS twin
XMPRW_band1 vni b1_b pr_band1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2962 pd=0.29 ps=0.645 m=12 mult=12  $ switch
XMNR_band2 nr_band2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.07833 as=0.07833 pd=0.3319 ps=0.3319 m=27 mult=27  $ band bit 2 copy: 27 U, 3 over 3/32 of 256: beta per unit of pulse current is lowest at ss, whose 600 MHz code lies in band 4
XMNRW_band2 vpi b2 nr_band2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.07833 as=0.07833 pd=0.3319 ps=0.3319 m=27 mult=27  $ switch
XMPR_band2 pr_band2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.235 as=0.235 pd=0.3689 ps=0.3689 m=27 mult=27  $ PMOS twin
XMPRW_band2 vni b2_b pr_band2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.235 as=0.235 pd=0.3689 ps=0.3689 m=27 mult=27  $ switch
* DAC copies, 3/32 of d9..d6 as for the bands; each is steered into a dump while its bit is
* low, as the ring's own DAC legs are
XMNR_dac9 nr_dac9 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6  $ d9 copy: 6 U, 3/32 of its 64 U as the band copies
XMNRW_dac9 vpi d9 nr_dac9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6  $ switch
XMNRD_dac9 vdd d9_b nr_dac9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.125 pd=0.29 ps=0.6667 m=6 mult=6  $ dump to vdd while the bit is low
XMPR_dac9 pr_dac9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6  $ PMOS twin
XMPRW_dac9 vni d9_b pr_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6  $ switch
XMPRD_dac9 vss d9 pr_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.375 pd=0.29 ps=1 m=6 mult=6  $ dump to vss while the bit is low
XMNR_dac8 nr_dac8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ d8 copy: 3 U
XMNRW_dac8 vpi d8 nr_dac8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ switch
XMNRD_dac8 vdd d8_b nr_dac8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ dump to vdd while the bit is low
XMPR_dac8 pr_dac8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ PMOS twin
XMPRW_dac8 vni d8_b pr_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ switch
XMPRD_dac8 vss d8 pr_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ dump to vss while the bit is low
XMNR_dac7_0 nr_d7_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ d7 copy: 1.5 U as three stacks of 2
XMNR_dac7_1 nr_dac7 vbn nr_d7_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRW_dac7 vpi d7 nr_dac7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ switch
XMNRD_dac7 vdd d7_b nr_dac7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ dump to vdd while the bit is low
XMPR_dac7_0 pr_d7_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ PMOS twin
XMPR_dac7_1 pr_dac7 vbp pr_d7_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRW_dac7 vni d7_b pr_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ switch
XMPRD_dac7 vss d7 pr_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ dump to vss while the bit is low
XMNR_dac6_0 nr_d6_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ d6 copy: 0.75 U as three stacks of 4
XMNR_dac6_1 nr_d6_1 vbn nr_d6_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNR_dac6_2 nr_d6_2 vbn nr_d6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNR_dac6_3 nr_dac6 vbn nr_d6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3
XMNRW_dac6 vpi d6 nr_dac6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ switch
XMNRD_dac6 vdd d6_b nr_dac6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.125 as=0.125 pd=0.6667 ps=0.6667 m=3 mult=3  $ dump to vdd while the bit is low
XMPR_dac6_0 pr_d6_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ PMOS twin
XMPR_dac6_1 pr_d6_1 vbp pr_d6_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPR_dac6_2 pr_d6_2 vbp pr_d6_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPR_dac6_3 pr_dac6 vbp pr_d6_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3
XMPRW_dac6 vni d6_b pr_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ switch
XMPRD_dac6 vss d6 pr_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.375 as=0.375 pd=1 ps=1 m=3 mult=3  $ dump to vss while the bit is low
XMPD vpi vpi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.4475 pd=0.29 ps=0.9475 m=8 mult=8  $ diode: XMPJ_k is 5.5x
XMND vni vni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.2238 pd=0.29 ps=0.6975 m=8 mult=8  $ diode: XMNJ_k is 5.5x
XMCPI vdd vpi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.84 as=1.84 pd=4.92 ps=4.92  $ about 0.14 pF: holds vpi through a pulse
XMCNI vss vni vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.84 as=1.84 pd=4.92 ps=4.92  $ about 0.14 pF: holds vni through a pulse

* ---- current DAC: NMOS legs pull vbot down (units U, gate vbn), PMOS legs feed vtop (units
* Up, gate vbp); NMOS switches take the active-high bits, PMOS switches their inversions
XMNI_b0 b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ bit inverter for the PMOS switch
XMPI_b0 b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ 2x for equal edges
XMNI_b1 b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_b1 b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_b2 b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_b2 b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d0 d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d0 d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d1 d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d1 d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d2 d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d2 d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d3 d3_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d3 d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d4 d4_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d4 d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d5 d5_b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d5 d5_b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d6 d6_b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d6 d6_b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d7 d7_b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.34 ps=1.34  $ as MNI_b0
XMPI_d7 d7_b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=1.76 ps=1.76  $ as MPI_b0
XMNI_d8 d8_b d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1932 pd=0.29 ps=1.34 m=2 mult=2  $ 2 fingers: d8_b drives the switches and dumps of 32 units
XMPI_d8 d8_b d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.1218 as=0.3864 pd=0.29 ps=1.76 m=2 mult=2  $ 2x the NMOS, as MPI_b0
XMNI_d9 d9_b d9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.0609 as=0.1271 pd=0.29 ps=0.815 m=4 mult=4  $ 4 fingers: d9_b drives the switches and dumps of 64 units
XMPI_d9 d9_b d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.1218 as=0.2541 pd=0.29 ps=1.025 m=4 mult=4  $ 2x the NMOS, as MPI_b0
XMNL_base nl_base vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07513 pd=0.29 ps=0.3088 m=120 mult=120  $ base: 120 U sets band 0, code 0 (f_min below 420 MHz at ff)
XMNW_base vbot vdd nl_base vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07513 pd=0.29 ps=0.3088 m=120 mult=120  $ switch, one finger a unit
XMPL_base pl_base vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2254 pd=0.29 ps=0.3255 m=120 mult=120  $ PMOS twin, Up units
XMPW_base vtop vss pl_base vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2254 pd=0.29 ps=0.3255 m=120 mult=120  $ switch, one finger a unit
XMNL_band0 nl_band0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64  $ band bit 0: 64 U, half the DAC span
XMNW_band0 vbot b0 nl_band0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64  $ switch, one finger a unit
XMPL_band0 pl_band0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64  $ PMOS twin, Up units
XMPW_band0 vtop b0_b pl_band0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64  $ switch, one finger a unit
XMNL_band1 nl_band1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07496 pd=0.29 ps=0.3077 m=128 mult=128  $ band bit 1: 128 U
XMNW_band1 vbot b1 nl_band1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07496 pd=0.29 ps=0.3077 m=128 mult=128  $ switch, one finger a unit
XMPL_band1 pl_band1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2249 pd=0.29 ps=0.3233 m=128 mult=128  $ PMOS twin, Up units
XMPW_band1 vtop b1_b pl_band1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2249 pd=0.29 ps=0.3233 m=128 mult=128  $ switch, one finger a unit
XMNL_band2 nl_band2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07373 pd=0.29 ps=0.2988 m=256 mult=256  $ band bit 2: 256 U
XMNW_band2 vbot b2 nl_band2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07373 pd=0.29 ps=0.2988 m=256 mult=256  $ switch, one finger a unit
XMPL_band2 pl_band2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2212 pd=0.29 ps=0.3066 m=256 mult=256  $ PMOS twin, Up units
XMPW_band2 vtop b2_b pl_band2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2212 pd=0.29 ps=0.3066 m=256 mult=256  $ switch, one finger a unit
XMNL_dac9 nl_dac9 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64  $ d9: 64 U
XMNW_dac9 vbot d9 nl_dac9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64  $ switch, one finger a unit
XMND_dac9 vdd d9_b nl_dac9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.07742 pd=0.29 ps=0.3253 m=64 mult=64  $ dump to vdd while d9 is low, as XMND_dac5
XMPL_dac9 pl_dac9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64  $ PMOS twin, Up units
XMPW_dac9 vtop d9_b pl_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64  $ switch, one finger a unit
XMPD_dac9 vss d9 pl_dac9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2323 pd=0.29 ps=0.3566 m=64 mult=64  $ dump of the PMOS twin to vss while d9 is low
XMNL_dac8 nl_dac8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32  $ d8: 32 U
XMNW_dac8 vbot d8 nl_dac8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32  $ switch, one finger a unit
XMND_dac8 vdd d8_b nl_dac8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.08234 pd=0.29 ps=0.3606 m=32 mult=32  $ dump to vdd while d8 is low, as XMND_dac5
XMPL_dac8 pl_dac8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32  $ PMOS twin, Up units
XMPW_dac8 vtop d8_b pl_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32  $ switch, one finger a unit
XMPD_dac8 vss d8 pl_dac8 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.247 pd=0.29 ps=0.4231 m=32 mult=32  $ dump of the PMOS twin to vss while d8 is low
XMNL_dac7 nl_dac7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.09219 pd=0.29 ps=0.4312 m=16 mult=16  $ d7: 16 U
XMNW_dac7 vbot d7 nl_dac7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.09219 pd=0.29 ps=0.4312 m=16 mult=16  $ switch, one finger a unit
XMND_dac7 vdd d7_b nl_dac7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.09219 pd=0.29 ps=0.4312 m=16 mult=16  $ dump to vdd while d7 is low, as XMND_dac5
XMPL_dac7 pl_dac7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.2766 pd=0.29 ps=0.5562 m=16 mult=16  $ PMOS twin, Up units
XMPW_dac7 vtop d7_b pl_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2766 pd=0.29 ps=0.5562 m=16 mult=16  $ switch, one finger a unit
XMPD_dac7 vss d7 pl_dac7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.2766 pd=0.29 ps=0.5562 m=16 mult=16  $ dump of the PMOS twin to vss while d7 is low
XMNL_dac6 nl_dac6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.1119 pd=0.29 ps=0.5725 m=8 mult=8  $ d6: 8 U
XMNW_dac6 vbot d6 nl_dac6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1119 pd=0.29 ps=0.5725 m=8 mult=8  $ switch, one finger a unit
XMND_dac6 vdd d6_b nl_dac6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1119 pd=0.29 ps=0.5725 m=8 mult=8  $ dump to vdd while d6 is low, as XMND_dac5
XMPL_dac6 pl_dac6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.3356 pd=0.29 ps=0.8225 m=8 mult=8  $ PMOS twin, Up units
XMPW_dac6 vtop d6_b pl_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.3356 pd=0.29 ps=0.8225 m=8 mult=8  $ switch, one finger a unit
XMPD_dac6 vss d6 pl_dac6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.3356 pd=0.29 ps=0.8225 m=8 mult=8  $ dump of the PMOS twin to vss while d6 is low
XMNL_dac5 nl_dac5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.1512 pd=0.29 ps=0.855 m=4 mult=4  $ d5: 4 U
XMNW_dac5 vbot d5 nl_dac5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1512 pd=0.29 ps=0.855 m=4 mult=4  $ switch, one finger a unit
XMND_dac5 vdd d5_b nl_dac5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.1512 pd=0.29 ps=0.855 m=4 mult=4  $ dump: the leg's current goes to vdd while d5 is low, so the leg keeps conducting and a code step moves only its drain (doc/notes/ring-dac-dump.md)
XMPL_dac5 pl_dac5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.4537 pd=0.29 ps=1.355 m=4 mult=4  $ PMOS twin, Up units
XMPW_dac5 vtop d5_b pl_dac5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.4537 pd=0.29 ps=1.355 m=4 mult=4  $ switch, one finger a unit
XMPD_dac5 vss d5 pl_dac5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.4537 pd=0.29 ps=1.355 m=4 mult=4  $ dump of the PMOS twin to vss while d5 is low, as XMND_dac5
XMNL_dac4 nl_dac4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.0725 as=0.23 pd=0.29 ps=1.42 m=2 mult=2  $ d4: 2 U
XMNW_dac4 vbot d4 nl_dac4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.23 pd=0.29 ps=1.42 m=2 mult=2  $ switch, one finger a unit
XMND_dac4 vdd d4_b nl_dac4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.0725 as=0.23 pd=0.29 ps=1.42 m=2 mult=2  $ dump: the leg's current goes to vdd while d4 is low, so the leg keeps conducting and a code step moves only its drain (doc/notes/ring-dac-dump.md)
XMPL_dac4 pl_dac4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.2175 as=0.69 pd=0.29 ps=2.42 m=2 mult=2  $ PMOS twin, Up units
XMPW_dac4 vtop d4_b pl_dac4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.69 pd=0.29 ps=2.42 m=2 mult=2  $ switch, one finger a unit
XMPD_dac4 vss d4 pl_dac4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.69 pd=0.29 ps=2.42 m=2 mult=2  $ dump of the PMOS twin to vss while d4 is low, as XMND_dac4
XMNL_dac3 nl_dac3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ d3: 1 U
XMNW_dac3 vbot d3 nl_dac3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ switch, one finger a unit
XMND_dac3 vdd d3_b nl_dac3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ dump: the leg's current goes to vdd while d3 is low, so the leg keeps conducting and a code step moves only its drain (doc/notes/ring-dac-dump.md)
XMPL_dac3 pl_dac3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ PMOS twin, Up units
XMPW_dac3 vtop d3_b pl_dac3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ switch, one finger a unit
XMPD_dac3 vss d3 pl_dac3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ dump of the PMOS twin to vss while d3 is low, as XMND_dac3
* d2: U/2 as 2 units in series (a series stack of one unit divides its current)
XMNL_d2_0 nl_d2_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ stack of 2
XMNL_d2_1 nl_d2_1 vbn nl_d2_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_d2 vbot d2 nl_d2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ switch
XMND_d2 vdd d2_b nl_d2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ dump: the leg's current goes to vdd while d2 is low, so the leg keeps conducting and a code step moves only its drain (doc/notes/ring-dac-dump.md)
XMPL_d2_0 pl_d2_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ stack of 2
XMPL_d2_1 pl_d2_1 vbp pl_d2_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_d2 vtop d2_b pl_d2_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ switch
XMPD_d2 vss d2 pl_d2_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ dump of the PMOS twin to vss while d2 is low, as XMND_d2
* d1: U/4 as 4 units in series (a series stack of one unit divides its current)
XMNL_d1_0 nl_d1_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ stack of 4
XMNL_d1_1 nl_d1_1 vbn nl_d1_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d1_2 nl_d1_2 vbn nl_d1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d1_3 nl_d1_3 vbn nl_d1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_d1 vbot d1 nl_d1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ switch
XMND_d1 vdd d1_b nl_d1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ dump: the leg's current goes to vdd while d1 is low, so the leg keeps conducting and a code step moves only its drain (doc/notes/ring-dac-dump.md)
XMPL_d1_0 pl_d1_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ stack of 4
XMPL_d1_1 pl_d1_1 vbp pl_d1_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d1_2 pl_d1_2 vbp pl_d1_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d1_3 pl_d1_3 vbp pl_d1_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_d1 vtop d1_b pl_d1_3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ switch
XMPD_d1 vss d1 pl_d1_3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ dump of the PMOS twin to vss while d1 is low, as XMND_d1
* d0: U/8 as 8 units in series (a series stack of one unit divides its current)
XMNL_d0_0 nl_d0_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ stack of 8
XMNL_d0_1 nl_d0_1 vbn nl_d0_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_2 nl_d0_2 vbn nl_d0_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_3 nl_d0_3 vbn nl_d0_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_4 nl_d0_4 vbn nl_d0_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_5 nl_d0_5 vbn nl_d0_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_6 nl_d0_6 vbn nl_d0_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNL_d0_7 nl_d0_7 vbn nl_d0_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42
XMNW_d0 vbot d0 nl_d0_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ switch
XMND_d0 vdd d0_b nl_d0_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.23 as=0.23 pd=1.42 ps=1.42  $ dump: the leg's current goes to vdd while d0 is low, so the leg keeps conducting and a code step moves only its drain (doc/notes/ring-dac-dump.md)
XMPL_d0_0 pl_d0_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ stack of 8
XMPL_d0_1 pl_d0_1 vbp pl_d0_0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_2 pl_d0_2 vbp pl_d0_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_3 pl_d0_3 vbp pl_d0_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_4 pl_d0_4 vbp pl_d0_3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_5 pl_d0_5 vbp pl_d0_4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_6 pl_d0_6 vbp pl_d0_5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPL_d0_7 pl_d0_7 vbp pl_d0_6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42
XMPW_d0 vtop d0_b pl_d0_7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ switch
XMPD_d0 vss d0 pl_d0_7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.69 as=0.69 pd=2.42 ps=2.42  $ dump of the PMOS twin to vss while d0 is low, as XMND_d0

* ---- rail decoupling
XCR vtop vbot sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.51 pF: holds vtop - vbot through a cycle
.ends tiavo_ring
