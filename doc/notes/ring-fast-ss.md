# ring: the drawn ring moves 9 LSB at ss_125C_1v71 when fast falls (open)

**Failure.** benches/blocks/ring_fast.sp through run.sh on the extracted ring reads a step of
+8.94 fine LSBs at ss_125C_1v71 with the bias of commit 3129ae1 (the 300 kHz filter), against
a limit of 2, and +9.38 with the vbn filter of attempt 4 in doc/notes/rj-bias-noise.md (runs
build/rj4/base and rj4). The table gives both biases at the three corners.

| corner       | band, code | bias of 3129ae1, LSB | vbn, vbp step, mV | attempt 4, LSB | vbn, vbp step, mV |
|--------------|------------|----------------------|-------------------|----------------|-------------------|
| tt_025C_1v80 | 4, 409     | +0.47                | +0.002, -0.072    | +1.19          | +0.022, -0.069    |
| ss_125C_1v71 | 5, 724     | +8.94                | +0.109, -0.630    | +9.38          | +0.124, -0.631    |
| ff_n40C_1v89 | 3, 269     | -0.02                | -0.003, -0.014    | +1.14          | +0.028, -0.011    |

The schematic ring read -0.86 LSB at ss_125C_1v71 once the clamps were made long
(doc/notes/bias-fast-fall.md), so the miss came with the drawn ring and its later changes,
and it was not seen because ring_fast.sp is not among the model bench's decks.

**Cause (not separated).** Nearly all of the step is vbp, which sits 0.63 mV lower 3 us after
the fall. It is not leakage through RFP: an operating point of tiavo_bias with the legs'
replica at band 5 code 724 (build/rj4/dcfast) gives the same vbp with `fast` high and low
(within 0.2 uV), while vbn falls by 120 uV there. The shift is therefore dynamic, from the
ring's switching or from the start kick, which is still clearing 0.18 us after the start
where the deck reads f with `fast` high (616.7 MHz at tt against 600.0 over 20 to 23 ns).

**Fix (not done).** The next step is ring_fast.sp with `fast` falling 2 us after the ring's
start (as doc/notes/bias-start-recovery.md did at ss) to tell the start kick from a steady
shift of the switching ring.
