# div8 bench: `vdd` in .control is the node, not the parameter

**Seen.** The first `div8_count.sp` computed the power as `-pav*vdd` and the output threshold
as `vdd/2` inside .control. The same form in `outbuf_duty.sp` made meas fail with "cannot
evaluate right hand side of val=...".

**Cause.** In .control, `vdd` names the node vector v(vdd) (one value per time point), not
the netlist parameter vdd; a product with it is a vector, and a `val=` built from it is not
a number.

**Fix.** Both decks take `let vs = mean(v(vdd))` (a scalar, the supply of the corner run)
and substitute numbers into meas lines with `$&name`. Each measure result is preset to an
impossible value, its raw output goes to meas.log in the run folder, and a figure is printed
only when the result moved into its valid range.
