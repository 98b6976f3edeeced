# loop bench: an 8-period integer window left the spur unmeasured (run l7)

**Failure.** The first form of the two-run loop bench (run l7, and the `make supply-step`
runs of the same code) cut the transistor run's integer window to 8 cycles. Every run then
stopped in its measurement with "spur window holds 9.00 reference periods, 20 needed"
(benches/measure.py, spur_dbc), after about 1100 s of simulation; no spur, lock or agreement
figure came out.

**Cause.** spur_dbc cuts its window to whole reference periods and needs at least 20, so that
the carrier and the 50 MHz spurs fall on bins 20 or more apart, beyond the Blackman-Harris
window's main lobe and the near-tone cases of its tests. The window was cut without checking
what the measurement needs.

**Fix.** The transistor run's integer window is 20 cycles again (the spur window 21 periods);
settling and the mean step's window stay short (6 and 10 cycles). The measurement's minimum
was not lowered.

**Also tried in run l7 and dropped.** The tune's second pass read each of its two codes over
the last 14 ns of 40 and 26 ns segments instead of 14 ns segments, to keep the ring's start
out of its readings. At ss_125C_1v71 its code then sat 30 codes from the one the start check
found (824 against 794), against 0 to 10 codes with the short segments (runs l6 and l8), so
the short segments were kept and the start check moves the code.
