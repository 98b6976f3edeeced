# ppi/bbpd decks: ngspice control-language traps met while writing them

- `let x = a < b` and `let x = a > b` are shell redirections inside `let`: the line writes a
  file named after the right-hand side and `x` is never set. Use `lt` / `gt` in `let`
  (`if a > b` is fine).
- A vector made by `let` belongs to the plot of the tran it was made in; after `reset` and the
  next `tran` it is gone, and a `let` of the same name before the first tran (const plot) is
  read back unchanged. State carried across runs is kept in shell variables
  (`set okv = "$&ok"`, then `let ok = $okv` after the next tran).
- `sum()` does not exist, nor do ranges such as `d[1,10]`: use `8*mean(...)` or a loop.
- `meas ... when v(a,b)=0` has no differential form: `let vd = v(a) - v(b)` first.
- Variables next to text need braces: `echo "ppi_q_r{$r}_j{$&j} = $&q"`.
- A failed meas keeps the vector's old value: every measure is preset to an impossible value
  (-1 or -99) and checked before its figure is printed.
