# bbpd: sampling switches that did not track, and a kicked hold node

**Failure 1, NMOS-only switch.** With one regular NMOS switch (w = 0.42 um) per input in
front of the strong-arm, bbpd_sign.sp (tt_025C_1v80) printed a flip at +21.5 ps for the
0.3-1.5 V ring against +1.5 ps rail to rail, and the decision just past the flip reached the
SR latch 9.7 ns after clk. With clk held low, the hold node lagged the falling input by up to
110 mV (about 30 ps at 3.6 mV/ps) and stuck near 1.05 V while the input sat at 1.2-1.5 V.
Cause: at the 0.9 V crossing the NMOS has 0.9 V of gate drive less a body-effected Vt near
0.6 V; above about 1.2 V it is off. Fix: transmission gate, NMOS half low-Vt
(sky130_fd_pr__nfet_01v8_lvt; the kit's low-Vt PMOS has no bin at l = 0.15 um).

**Failure 2, kicked hold node.** With the transmission gates opened on the clk edge and the
strong-arm fired two gates later, its tail node's drop (about 0.45 V) and the x nodes' fall
coupled through the input pair onto the floating 1 fF hold nodes and pulled them about 0.3 V
down, to 0.4-0.7 V, where the pair hardly conducts: a decision 50 ps from the flip took
3.3 ns (bbpd_tdec_m50_ps = 3286.7) and the flip still moved with the edge rate (-7.5 ps for
0.3-1.5 V, between -10 and 0 ps rail to rail).

**Fix.** Reverse the order: the strong-arm's tail and reset gates sit on clk itself, the
NMOS switches open one gate later (ckb) and the PMOS switches two gates later (cki), so the
first part of the kick lands on the ring node, which restores it, and the switches' turn-off
sets the instant. bbpd_sign.sp at tt: flip -2.5 ps (0.3-1.5 V) and -3.5 ps (rail to rail),
decision 50 ps from the flip in 0.31 ns; low-Vt input pair (w = 0.42 um).

**Still open.** The hold nodes still end about 0.25 V below the crossing, so a decision
within a few ps of the flip resolves slowly (7.6 ns for 2.5 ps in the noiseless run, still
before the rclk edge at 10 ns). The tracking load is 2.6 fF per input (0.5 fF of it the
estimated wire), above the 2 fF target.
