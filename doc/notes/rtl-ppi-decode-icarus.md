# rtl: PPI decode gave different edges in Icarus and in Verilator

**Failure.** The first decode of the eight-bit PPI run (score of the four-ones pattern)
decoded runs ending on edges 3..6 as 2, 5, 6, 7 in the Icarus smoke bench, while the same
source in Verilator (d_cosim deck) decoded edge 5 correctly.

**Cause.** The function built each candidate pattern by a rotate of `8'h0f` by an `int`
loop index and scored it with `4'($countones(~(pat ^ q)))` plus `q[3'(e + 1)]`, `e` an
`int`. Icarus 13 evaluates these size casts of `int` expressions differently from the
standard and from Verilator: the count came out as 13 where 2 ones were set, and the bit
select as x (a stand-alone case of the three expressions shows it).

**Fix.** The decode now works on 3-bit loop values and compares bit by bit: pattern bit k is
one when `3'(e - k) < 4`, the match count is summed in a 4-bit counter. Icarus and Verilator
agree; the smoke bench checks all eight run positions, two offsets and five bubble patterns.
Keep size casts of `int` expressions out of logic that Icarus must run.
