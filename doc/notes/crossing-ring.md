# ring: late start from a supply ramp at ss_n40C_1v71 (crossing)

**Failure.** In `make crossings`, benches/ring.sp at ss_n40C_1v71 (ss transistors, typical
passives, -40 °C, 1.71 V) printed every figure but ramp_start_mhz. The ramp run (band 0,
code 0, every source from 0 V to vdd over 1 µs) found fewer than four rising ph0 edges
between 1.045 and 1.07 µs. The other three crossings and typical print it (302.7 MHz at
tt_025C_1v80), and the latched start works at this crossing (262.5 MHz).

**What the ring does.** A copy of the ramp run to 1.5 µs with the bias nodes saved shows a
late start, not a latch. The start-up fires at 0.7 µs (supply 1.2 V), vbnc then follows
the supply and is still 0.65 V at the end of the ramp against 0.79 V settled, which it
reaches about 0.2 µs later. The ring's first edge comes at 1.062 µs, and its frequency over
three periods is 125 MHz at 1.07 µs, 240 MHz at 1.2 µs and 263 MHz from 1.4 µs on (fmin is
264.3 MHz). vbot drains from 0.95 V at the end of the ramp to 0.45 V over the next 0.5 µs.

**Cause (likely).** The beta-multiplier core of tiavo_bias needs nearly the whole supply at
ss and -40 °C. Its PMOS diode MP3 takes a source-gate voltage of 1.16 V of the 1.71 V
(x settles at 0.55 V), so the core runs starved until the supply has finished rising, and
the ring's starved rails, at the least current (band 0, code 0), follow it. The ring's
frequency is read only 45 ns after the ramp.

**Fix (not made).** More headroom in the bias core at ss and cold, for example a PMOS
mirror of lower source-gate voltage (wider, or pfet_01v8_lvt at l 0.35 or more), checked
again at every corner and crossing. In the core the sequencer
holds BIAS for bwait (500 reference cycles, 10 µs), far longer than this start, but reading
the ramp run later in the deck would only hide the margin that is gone.

**Also seen.** fmax is 838.9 MHz at this crossing and 964.7 MHz at ss_025C_1v80_rclow,
against 775.6 MHz at ss_125C_1v71, so a target of 800 MHz is reachable at the slow
crossings. The logic bench's unreachable case is set at ss_125C_1v71 and still holds there.
