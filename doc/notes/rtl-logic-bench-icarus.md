# rtl: the logic bench crashed vvp

**Failure.** `make -C model logic-icarus` stopped with signal 11. With vvp's output
buffered the last line printed was from slip_spread; with line-buffered output (`stdbuf
-oL`) the crash is at refused_writes, right after its lock, with and without the logic
changes of the same day. Verilator ran the same bench to the end.

**Cause.** The bench. case_refused indexes arrays with loop indices declared in the for
statements of an automatic task, after calls to tasks that wait on the clock. Icarus 13
crashes reading such an index (in `of_IX_GETV_S`). refused_writes alone crashes the same
way, and nothing in the logic is involved.

**Fix.** The indices are declared at the top of the task. The whole bench then runs in
Icarus with the same results as in Verilator.
