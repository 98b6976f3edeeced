# ring_fast.sp: the drawn ring reads 9 LSB at ss_125C_1v71 when fast falls 0.3 us after its start (open)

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

**Cause.** The deck lets `fast` fall 0.3 us after the ring's start, and at ss_125C_1v71 the
bypassed bias has not recovered from the start kick by then: with `fast` high the ring runs
at 612.15 MHz over 0.18 to 0.29 us and at 612.86 MHz over 1.88 to 1.99 us. The step that the
deck reads is that recovery. An operating point of tiavo_bias with the legs' replica at band
5 code 724 (build/rj4/dcfast) gives the same vbp with `fast` high and low (within 0.2 uV), so
no leakage through RFP is involved. A copy of the deck with `fast` falling 2 us after the
start and read 3 us later (build/rj4/rf_late.sp, attempt 4's bias) gives -0.15 LSB at
ss_125C_1v71 (vbn +0.002 mV, vbp +0.024 mV), within the limit. This is the slow recovery
of doc/notes/bias-start-recovery.md, now on the drawn ring with its steered DAC.

**Fix (not done).** The sequencer lets `fast` fall only after BWAIT (10 us at reset) and
calibration, so the product is not affected. ring_fast.sp should let the bias settle for
about 2 us before `fast` falls, as the copy does; its limit stays 2 LSB.
