# loop: the feed-forward moved the ring a period before the pointer (run f1)

**Failure.** On the extracted ring the transistor loop at ss_125C_1v71 was not locked in CI
runs C15 to C18: the step window's first period read 94.63 edges against 96 (step_epc_dev
1.37 in C18, against 1.0), while the integer window held. At tt the same period read 95.03
(0.97, just inside), at ff 95.96.

**Cause.** The period was short before the pointer moved, and the pulse that carried the
first step then found the ring already on its new edge (pre-injection error 0.23 edge at ss
and 0.00 at tt, against lock points of 0.55 and -0.08). The logic moved the DAC to the
feed-forward's new code on the same REF low as the pointer took the modulator's first step:
the modulator registers its step on the rising edge after m moves, and the tracking block
registered the new code on that same edge. So the ring slowed from half a period before the
pulse that carries the step, with the filtered bias's kick of the code step on top, and lost
its edge in the period before the pulse instead of the period after it. The mean step moves
the code by 30 LSB at tt (281 to 251, across the 256 carry) and 43 at ss (658 to 615, across
a 64-code carry), where the kick is largest; at ff it moves 21 LSB inside one group of 64.

**Fix.** The feed-forward takes m one REF cycle late (`m16_ff` in rtl/tiavo_ctrl.sv), so
the code moves on the REF low after the pulse that carries the pointer's step. On a loss
in spread the feed-forward term now falls a cycle after the restored code, and the
sequencer holds the bias bypass for four cycles where it held three
(rtl/tiavo_seq.sv); the logic bench's cases slip_spread_moved and ref_loss_spread caught the
term falling with the bypass down before that. The Icarus smoke bench reads the
feed-forward a cycle later.

**Run f1.** `benches/loop.py --tag f1` at each corner with the change, by hand with the
kit's ngspice init (doc/notes/ngspice-init.md), on the extracted ring.

The table gives the step window's first two periods (edges, against 96 and 95) and the
loop's figures, against CI run C18 without the change.

| corner       | run | periods 19, 20 | step_epc_dev | locked (T, M) | spur_dbc | step_err_pct |
|--------------|-----|----------------|--------------|---------------|----------|--------------|
| tt_025C_1v80 | C18 | 95.03, 95.84   | 0.97         | 1, 1          | -33.59   | 104.8        |
| tt_025C_1v80 | f1  | 95.99, 94.45   | 0.56         | 1, 1          | -33.59   | 126.2        |
| ss_125C_1v71 | C18 | 94.63, 95.90   | 1.37         | 0, 1          | -26.31   | 126.8        |
| ss_125C_1v71 | f1  | 95.71, 94.34   | 0.66         | 1, 1          | -26.32   | 117.7        |
| ff_n40C_1v89 | C18 | 95.96, 95.35   | 0.47         | 1, 1          | -34.97   | 32.8         |
| ff_n40C_1v89 | f1  | 95.84, 95.35   | 0.47         | 1, 1          | -35.02   | 31.7         |

The loop now locks at every corner on the extracted ring, so lock_corners is met. The code's
step and the pointer's pull now land in the same period, which reads about half an edge short
at tt and ss (the bias kick of a carry step on top of the static 0.48 edge). The reference
spur at ss is an integer-mode figure and does not move (-26.32 dBc, pending as ref_spur).
The model's agreement with the transistors on the mean step does not improve: its error
after the first pointer move still differs by 0.9 to 1.1 edges at tt and ss (the
transistors' ring loses more than the model's in the second and third cycles), which stays
pending as the agreement row. loop_run_s 989, 807 and 843 s by hand, three runs side by side.

CI run C19 (commit dbec56d) read the same: locked at tt, ss and ff, spur -26.32 dBc at ss.
