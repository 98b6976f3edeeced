# refbuf: the PG copy without its q buffer held ref_det high

**Failure.** To give back the lead lost by driving the copy's line from ra (the receiver's
first stage), the copy's q buffer was left out and the single-to-differential stage took
rq, the copy's NAND3 output, directly. det_align.sp (trim 10, scratch copy of the tree) found
no rising edge of ref_det at any of the five corners. At tt_025C_1v80, with REF low (ra at
1.77 V), rd sat at 0.6 mV, rq at 0.41 V, rinjp at 0 V and ref_det at 1.8 V (11.8 s of CPU).

**Cause.** This is the R31 state of doc/notes/pg-idle-bistable.md in the copy. In the copy
only rq's ref pull-up (0.42 um) switches, since its db and s pull-ups are held off. With the
pass gate on rq, the cross-coupled pair pulls rq down through its 0.42 um NMOS and the stage
holds itself with rp1 high.

**Fix.** The copy keeps the PG's q buffer, so the pair can reach only rqd, which a 1.68 um
PMOS drives. Any copy that drops gates to gain lead must keep the two inverters between the
NAND3 and the stage. The attempt through the receiver was then run with the q buffer kept
(doc/notes/refbuf-det-tracking.md, attempt T1).
