# pg: injn/injp skew of 25 to 35 ps at the pulse end

**Failure.** With a minimum pass gate (N 0.42 / P 0.84) and inverter in the S/D stage, injp
rose 28 ps (tt), 35 ps (ss) and 21 ps (ff) before injn fell at the pulse end; the start
edges were within 14 ps.

**Cause.** At the pulse end q rises; the pass gate's pull-up of n1 is its PMOS alone (the NMOS
passes a rising level weakly), while the inverter pulls p1 down with its NMOS: n1 lagged p1 by
about 25 ps and the weak cross-coupled pair (l 0.3) could not pull it in.

**Fix.** Pass-gate PMOS 1.68 (NMOS stays 0.42), inverter N 0.64 / P 1.28, cross-coupled pair at
minimum length. pg_width.sp: |skew| 2.1 ps (tt), 3.7 ps (ss), 1.8 ps (ff), worst over the four
trims and both edges.
