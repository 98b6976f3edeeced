# Tiavo

Tiavo is a 600 MHz spread-spectrum clock generator IP for SKY130 (1.8 V ± 5%, -40 to
125 °C). A four-stage pseudo-differential ring oscillator is subharmonically injection-locked
to a 50 MHz crystal reference (N = 12). Each reference cycle a pointer accumulator, stepped by
a MASH 1-1 modulator, picks which of the ring's eight edges takes the injection pulse, so a
reference period spans 12 + i/8 ring periods: i = 0 is integer mode (600 MHz), and a mean
step down to -0.48 edge gives 0.5% down-spread (597 MHz at the bottom). The technique is
delta-sigma-steered injection locking (thesis "Injection-locking techniques for multi-channel
energy efficient transmitter", sections 4.2 and 4.5). The circuits are hand-written SPICE on
the sky130A kit; the logic is synthesisable SystemVerilog, run inside ngspice through
d_cosim (Verilator) and compiled in Icarus.

```
REF 50 MHz ─► refbuf ─┬─► pg[0..7] ──inj──► ring (4 pseudo-diff stages, 2-bit band, 10-bit DAC) ─ph[0..7]─┬─► outbuf ─► CLK_OUT
                      ├─► ppi (8 SA flops) ◄──────────────────────────────────────────────────────────────┤
                      └─► bbpd (strong-arm) ◄─────────────────────────────────────────────────────────────┤
bias (kit R, MIM C) ─► vbn/vbp                                                                          └─► div8 (TSPC) ─► DIV8
logic @REF: regs · MASH 1-1 · pointer · acquisition · drift track + feed-forward ─► band, dac, sel
```

## Results

Each figure names the run that made it; all are schematic simulations (no layout is drawn
yet) or say otherwise. "CI" is `signoff run signoff/tiavo.toml` inside `bash .ci/run`.

| figure | limit | value | run | source |
|---|---|---|---|---|
| free-running f at band 0, code 0 | at most 450 MHz | 336 to 392 MHz (10 mismatch samples, tt); 324 (ss), 404 (ff) | `benches/ring.sp` under `signoff sim` (tt) and block runs at ss/ff | schematic |
| free-running f at band 3, code 1023 | at least 650 MHz | 801 to 885 MHz (10 samples, tt); 726 (ss), 962 (ff) | as above | schematic |
| edge spacing error at the 600 MHz code | at most 20 ps | 2.9 to 7.2 ps (10 samples, tt); 0.6 (ss, ff, no mismatch) | as above | schematic |
| ring starts from the latched state / a supply ramp | oscillates | 322 to 383 / 329 to 390 MHz (10 samples, tt) | `benches/ring.sp` | schematic |
| fine LSB near 600 MHz | at most 0.2 MHz | 0.136 (tt), 0.101 (ss), 0.179 (ff) | `benches/blocks/ring_tune.sp` | schematic |
| injection realignment beta | 0.4 to 0.5 (plan) | 0.53 (tt), 0.30 (ss), 0.74 (ff) | `benches/blocks/ring_inject.sp` | schematic |
| detector clock against the PRC zero | at most 25 ps (det_align) | +2.9 ps (tt), -21 (ss), +27 (ff), nominal trim | `benches/blocks/refbuf_tree.sp` | schematic |
| loop: lock (integer window and mean step) | 1 at every corner | 1 (tt), 1 (ss), 1 (ff) | loop bench, run t2 | schematic |
| loop: reference spur in integer mode | at most -30 dBc | -31.3 (tt), -34.3 (ss), -28.0 (ff: not met) | loop bench, run t2 | schematic |
| loop: analog power at typical | at most 12 mW | 2.01 (tt); 2.24 (ss), 1.94 (ff) | loop bench, run t2 | schematic |
| loop: CLK_OUT duty into 200 fF | 45 to 55% | 51.5 (tt), 50.8 (ss), 51.8 (ff) | loop bench, run t2 | schematic |
| model against transistors on the mean step | at most 20% | not built yet (no model) | - | - |
| random jitter, spread jitter, spread, peak reduction, lock time, tracking bandwidth | see the specification | not built yet | model and budget | - |


Random jitter, spread-mode jitter, spread deviation, peak reduction, lock time, tracking
bandwidth and detector alignment come from the model and the jitter budget, which are not
built yet: those rows stand open in `signoff/pending`.

The loop bench runs the whole core on transistors (every analog block, the kit's
sky130_fd_sc_hd cells at the logic interface, REF through 50 ohm and a 1 pF pad with 200 ps
edges, CLK_OUT into 200 fF) with the logic in d_cosim. It first measures the ring's
frequency over band and code in the same run (coarse passes, then a settled pass of 160 ns
and 80 ns near 600 MHz at the loop's time step) and presets the code for 600 MHz (a stand-in
for the SAR calibration, which is not built yet), then acquires the pointer from the PPI,
injects for 36 cycles to settle (the walk to a detector-valid edge takes up to two steps, one per 16 cycles), 30 cycles in integer mode, and 30 cycles with the mean step
held at -0.48 edge (feed-forward from the measured LSB, drift tracking on the detector).
`locked` = 1 only when every reference period of the integer window holds 12 ring periods,
the pre-injection phase error stays within half an edge of its median there, and through the
step every reference period holds 96 + i edges within one edge, i being the pointer step of
the pulse inside that period (each pulse acts just after its reference instant). Per-cycle phase errors are
kept in the run folder (`phase_errors.csv`).

### Loop runs

Run t2 is `benches/loop.py` at each corner from this tree's bench (the three side by side on
eight cores; schematic, all blocks on transistors). Lock detail is the worst value in each
window against its tolerance:

| corner | band / code | LSB (MHz) | locked | integer count (< 0.5) | phase wander (<= 0.5 edge) | count through the step (< 1 edge) | spur (dBc) | power (mW) | duty (%) | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 / 994 | 0.121 | 1 | 0.29 | 0.35 | 0.49 | -31.34 | 2.01 | 51.45 | 2155 |
| ss_125C_1v71 | 2 / 904 | 0.086 | 1 | 0.22 | 0.25 | 0.52 | -34.26 | 2.24 | 50.83 | 1948 |
| ff_n40C_1v89 | 1 / 417 | 0.157 | 1 | 0.21 | 0.16 | 0.83 | -27.98 | 1.94 | 51.83 | 2518 |

The earlier bring-up runs and what failed in each are in doc/notes/loop-swaps.md; the two
faults of the bench found on the way to run t2 are in doc/notes/tune-settling.md (the tune
read the ring before it had settled: 5 MHz high at typical, the code clamped at ss) and
doc/notes/measure-step-pairing.md (each period's count was held to the next pulse's
pointer step). The reference spur at ff and a corner's run time over 30 minutes
(doc/notes/loop-runtime.md) stand open in signoff/pending. `bash .ci/run` in a fresh clone with an empty HOME (eight cores, the
three loop corners side by side) took 42 min 52 s and, run again on the review's mends,
47 min 36 s (2840 s in `signoff run`, corners 2397 s tt, 2239 s ss, 2772 s ff), and ended
`SIGNOFF OPEN` both times with the same loop figures; its loop runs gave locked = 1 at every corner and spurs of -31.42 (tt),
-33.62 (ss) and -29.75 dBc (ff): the ff spur differs from run t2's by 1.8 dB, the tune
there having chosen code 412 against 417 (and 917 against 904 at ss): signoff writes its
own netlist of the same devices, and the cause of the difference was not traced.

![lock](doc/plots/lock_run6.png) ![tuning](doc/plots/tuning_run6.png)

The plots are drawn by `doc/plots/make_plots.py` from run t2 at typical: the pre-injection
phase error and the count error each reference cycle (the mean step is written at cycle 84), and the
ring's frequency over band and code from the tune (the coarse points are 12 ns reads, before
the ring has settled; the two points near 600 MHz are the settled pass).

## Commands

```
make loop      # builds the logic's d_cosim library and runs the transistor loop at typical
make test      # measurement tests, the logic's smoke bench in Icarus, `signoff run` on each
               # configuration in signoff/, and the list of what is not met yet
```

`bash .ci/run` installs what the project uses and runs `make test`. `make loop CORNER=ss_125C_1v71`
runs another corner.

The project needs these tools on PATH: ngspice 45 (with d_cosim), Verilator, Icarus Verilog,
Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. `signoff`
judges every row of the specification; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## What is built, and what is not

Built: the eight analog blocks (`spice/`, one subcircuit a file, first cut, sized at typical),
their wiring with the logic-interface cells (`spice/tiavo_analog.sp`), block decks
(`benches/blocks/`), the ring bench (`benches/ring.sp`), the loop bench (`benches/loop.py`)
with its measurement code (`benches/measure.py`, tests in `tests/`), the loop's logic
(`rtl/`: registers, MASH 1-1, pointer, acquisition from the PPI with the walk to a detector
edge, drift tracking with profile feed-forward) and its Icarus smoke bench (`tb/`).

Not built yet (each stands in `signoff/pending`): the start-up sequencer, the SAR frequency
calibration (the loop bench's tuning step stands in for it: it measures the ring's frequency
over band and code in the same run and presets the code nearest 600 MHz), the Gray counter,
the lock and loss-of-lock detector, the full register block, the triangle profile and the
spread stop sequence, the real-number model and its benches, the random-jitter budget, the
self-checking logic bench and Icarus reset test, the OpenROAD flow, the ring's layout, the
four planted faults and the datasheet.

Design failures met on the way, with cause and fix, are in `doc/notes/`. The design
review's faults R1 to R12 and the test or run that covers each are in `doc/review.md`;
later cases from a second reading are in `doc/design_review.rst`.

## Layout of the repository

`spice/` blocks · `benches/` decks, loop bench and measurement · `rtl/` logic · `tb/` logic
benches · `tests/` measurement tests and their cases · `signoff/` the locked limits, the
configuration and the pending list · `doc/` review table and notes.
