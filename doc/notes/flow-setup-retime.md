# flow: setup at the slow corner, the half-period REF paths retimed (met)

**Failure.** The first pass of the flow (doc/notes/flow-first-pass.md) gave -3.155 ns of
setup slack at ss_100C_1v60 with the 5% derate, on 38 endpoints. Every failing path ran
between the two edges of REF, in 10 ns.

| path                                                              | worst slack at slow |
|-------------------------------------------------------------------|---------------------|
| dec_q (REF low) to u_cal.best and u_cal.code (REF high)           | -3.16 ns            |
| ppi inputs through the decode to u_ptr.sel, u_ptr.p, ppi_hit, dec_q | -2.84 ns          |
| u_ptr.pulse_p (REF low) through the LMS trim to kff_live (REF high) | -0.78 ns          |

**Cause.** The PPI samples on the rising edge of REF, and the decode of its eight bits was
registered on the next falling edge, both as dec_q and through the pointer's load. From
dec_q the SAR's last correction (a product of K_ff and a 1/16-edge drift) reached the code
in the other half period. The LMS trim of the feed-forward counted each tracking step,
which comes from the detector's decision retimed on REF low, in the half period after it.

**Fix.** Three changes to the logic, none of which moves the pointer's timing in lock.

1. tiavo_acq registers the decode on the rising edge after the PPI's sample, a full period
   after it. The acquisition loads the pointer one REF cycle later (ppi_held), from a sample
   one cycle older. The SAR reads the same register, so its two PPI samples are still 16
   cycles apart. The eight candidate scores are compared as a tree rather than a chain
   (equal to the chain for all 256 inputs, checked with Icarus).
2. The lock check compares that decode with the pointer of the pulse it saw (pulse_p
   registered on the rising edge), on the rising edge, one cycle later than before.
3. The LMS trim registers each tracking step and applies it on the next rising edge. A load
   in either cycle still takes precedence.

The logic bench gave the same 19 of 20 cases (supply_step is the known miss) with lock times
within 0.4 µs of CI run C20. The cosim smoke test acquires one cycle later (acq_cycle 13
against 12) on the same edge (acq_ptr 3). The transistor loop bench starts from a preset
pointer and does not use the decode.

The Icarus smoke testbench (tb/tiavo_ctrl_smoke_tb.sv) was not run with the change, and CI
run C22 stopped on it: 18 of its acquisition checks read the pointer on the REF low after
the sampling edge, one cycle before the new load. The testbench now checks that the pointer
is not loaded there and is loaded on the next REF low (126 checks pass).

`make flow` at this change gave the figures below (run r2, 814 s of wall time and 1264 s of
CPU on two cores).

| figure               | first pass | r2       |
|----------------------|------------|----------|
| route_violations     | 0          | 0        |
| antenna_violations   | 0          | 0        |
| setup_slack_slow_ns  | -3.155     | 0.862    |
| hold_slack_slow_ns   | 0.378      | 0.259    |
| setup_slack_fast_ns  | 4.178      | 4.183    |
| hold_slack_fast_ns   | 0.146      | 0.106    |
| power_mw             | 4.359      | 4.376    |

**Time-out.** In CI run C21 (commit 3129ae1) the flow bench ran beside the loop and model
benches on a loaded machine and had not finished after signoff's default 30 minutes, so
every flow row gave no value and the sign-off failed. The bench now carries `minutes = 100`,
as the loop bench does.
