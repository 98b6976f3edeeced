# pg: delay line driven from ref loaded the whole tree

**Failure.** To save an inverter the width line (xhigh_po, about 12 kohm, into the gate
capacitors) was driven by ref itself. In the scratch transient with four PGs the ref node
rose to 1.34 V at once and then crept up over hundreds of ps: every pulse start slowed.

**Cause.** At the edge each line is a 12 kohm resistor to a discharged capacitor: eight of them
are 1.5 kohm on ref_pg, comparable with the refbuf driver's on-resistance.

**Fix.** Each PG drives its own line from its input inverter i1 (N 1, P 2), whose refb also
clocks the sel latch; the inverter's 1.5 kohm sits in series with the line and is counted in
the width. ref_pg now sees gates only (about 8 fF a PG).
