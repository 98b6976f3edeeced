# measure: an edge-order check alone passes a ring with two ph ports swapped

**Failure.** The first cut of `edge_events` merged the eight edge crossings in time order,
ties broken by label, and checked only that labels go k, k+1 mod 8. A ring whose ports ph2 and
ph3 are swapped (complements ph6, ph7 left in place; tests/test_measure.py builds it) makes
edge 2 read ph3 - ph6 and edge 3 read ph2 - ph7, which are the same signal, ph2 + ph3 - vdd:
both cross at one instant (measured 0.5208 ns for both, to 1e-18 s), and the label tie-break
puts them in the right order, so the miswiring (design review R2) could pass.

**Cause.** A port swap makes two edges coincide rather than trade places; an order check
sees only trades.

**Fix.** `edge_events` also raises when two consecutive events lie closer than `min_gap`
(0.1) of the median edge spacing, naming both edges. Tests: the port swap raises, and a ring
with edge 3 only 0.05 edge after edge 2, in order, raises "edges 2 and 3 coincide".
