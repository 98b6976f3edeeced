# Tiavo datasheet

## 1. Description

Tiavo is a 600 MHz spread-spectrum clock generator IP for SKY130 (sky130A), for a 1.8 V
± 5 % supply and -40 to 125 °C. A four-stage pseudo-differential ring oscillator is
subharmonically injection-locked to a 50 MHz crystal reference, twelve ring periods to one
reference period. Once a reference cycle a pointer picks which of the ring's eight edges
takes the injection pulse. Stepping the pointer by i edges a cycle makes a reference period
span 12 + i/8 ring periods. With i = 0 the output runs at exactly 12 times the reference
(integer mode, 600 MHz). A MASH 1-1 modulator dithers i so that its mean follows a
31.25 kHz triangle down to -0.48 edge, which gives a 0.5 % down-spread (597 MHz at the
bottom of the triangle). The technique is delta-sigma-steered injection locking, as in the
thesis "Injection-locking techniques for multi-channel energy efficient transmitter",
sections 4.2 and 4.5.

The IP is delivered as two views. The analog core (`tiavo_core` in
`spice/tiavo_analog.sp`) holds eight hand-written SPICE blocks on the kit's devices. The
ring is drawn (`layout/tiavo_ring.tcl`) and every bench simulates its merged extraction. The
other blocks are schematics. The logic (`tiavo_ctrl` in `rtl/`) is synthesisable
SystemVerilog clocked by the reference. It calibrates the ring, acquires and holds lock,
tracks drift and runs the spread profile without software once released from reset.

## 2. Block diagram

The diagram shows the blocks and the signals between them.

```
REF 50 MHz ─► refbuf ─┬─► pg[0..7] ──inj──► ring (4 pseudo-diff stages, 3-bit band, 10-bit DAC) ─ph[0..7]─┬─► outbuf ─► CLK_OUT
                      ├─► ppi (8 SA flops) ◄──────────────────────────────────────────────────────────────┤
                      └─► bbpd (strong-arm) ◄─────────────────────────────────────────────────────────────┤
bias (kit R, MIM C) ─► vbn/vbp                                                                          └─► div8 (TSPC) ─► DIV8
logic @REF: regs · sequencer · SAR · Gray counter · lock det · drift track + profile feed-forward · MASH 1-1 · pointer ─► band, dac, sel
logic @DIV8: Gray counter · REF-loss watchdog ─► locked
```

The reference buffer (refbuf) drives the eight pulse generators (PG) and, through a copy of
a PG, the detector clock `ref_det`. The phase position identifier (PPI) samples all eight
ring phases to tell the logic which edge is near the reference. The bang-bang phase detector
(bbpd) decides whether the ring is early or late on one fixed pair of phases, and the logic
turns its decisions into steps of the DAC's least significant bits. The divider (div8) gives
the logic its count of ring periods, and the output buffer drives CLK_OUT.

## 3. Pins

### 3.1 Analog core

The analog core's pins are listed below. Directions are seen from the core. The `l_*` pins
connect one to one to the logic port named in the third column, and each passes through one
kit buffer (`sky130_fd_sc_hd__buf_1`, `buf_2` for `l_w0` and `l_w1`) on `vddd`.

| pin | direction | logic port | function |
|---|---|---|---|
| vdda | supply | | analog supply, 1.8 V |
| vddd | supply | | supply of the interface buffers, 1.8 V |
| vss | ground | | common ground |
| ref_in | input | | 50 MHz reference, rail to rail (the benches drive it with 200 ps edges) |
| clk_out | output | | CLK_OUT, 600 MHz, rail to rail (the benches load it with 200 fF) |
| l_band0 to l_band2 | input | band[2:0] | ring band, half the DAC span a step |
| l_dac0 to l_dac9 | input | dac[9:0] | ring fine code |
| l_sel0 to l_sel7 | input | sel[7:0] | one-hot pointer, the PG that fires on the next REF rise |
| l_w0, l_w1 | input | w[1:0] | injection pulse width trim, shared by the PGs and the detector clock |
| l_ppi_en | input | ppi_en | PPI sampling on |
| l_ring_en | input | ring_en | ring on |
| l_bias_en | input | bias_en | bias on |
| l_bias_fast | input | bias_fast | bias filter bypassed |
| l_ref | output | ref_clk | REF after the receiver, the logic's clock |
| l_div8 | output | div8_clk | ring frequency divided by 8 |
| l_early | output | bb_early | detector decision, 1 when the ring is early |
| l_ppi0 to l_ppi7 | output | ppi[7:0] | PPI sample, q_k = 1 when ph_k was above ph_(k+4) |

### 3.2 Logic

The ports of `tiavo_ctrl` are listed below. The register bus and every output but `locked`
belong to the REF domain (`ref_clk`).

| port | direction | width | function |
|---|---|---|---|
| ref_clk | input | 1 | REF from `l_ref` |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released on the second rising edge of REF |
| div8_clk | input | 1 | DIV8 from `l_div8` |
| bb_early | input | 1 | detector decision from `l_early` |
| ppi | input | 8 | PPI sample from `l_ppi0` to `l_ppi7` |
| reg_addr | input | 4 | register address |
| reg_wdata | input | 16 | write data |
| reg_we | input | 1 | write enable, taken on a rising edge of REF |
| reg_rdata | output | 16 | read data, combinational from `reg_addr` |
| band | output | 3 | ring band, changes just after a falling edge of REF |
| dac | output | 10 | ring fine code, changes just after a falling edge of REF |
| sel | output | 8 | one-hot pointer, changes just after a falling edge of REF |
| w | output | 2 | pulse width trim, from register W |
| inj_en | output | 1 | injection active, for status only (the core takes `sel` alone) |
| ppi_en | output | 1 | PPI sampling on |
| ring_en | output | 1 | ring on |
| bias_en | output | 1 | bias on |
| bias_fast | output | 1 | bias filter bypassed |
| locked | output | 1 | lock flag, falls asynchronously to REF when the watchdog sees REF stop |
| cal_fail | output | 1 | calibration could not reach the target frequency |
| ring_dead | output | 1 | calibration counted no DIV8 edge in a window |

Because `band`, `dac` and `sel` move on the falling edge of REF, they settle half a
reference cycle (10 ns) before the PGs' latches close on the next rising edge.

## 4. Registers

### 4.1 Register map

The register bus is clocked by REF. A write is taken on a rising edge of REF, and a read is
combinational. A write that is out of a register's range is refused. It leaves every
register unchanged and sets STATUS.refused, which the next accepted write clears. Addresses
11 to 15 are read only, and writes to them are always refused. The registers are listed
below.

| address | name | bits | reset | accepted writes |
|---|---|---|---|---|
| 0 | CTRL | 11:0, section 4.2 | 0x581 | bits 15:12 zero |
| 1 | PRESET | 9:0 code, 12:10 band, 13 start from PRESET instead of calibration | 0x0a00 | bits 15:14 zero |
| 2 | MSTEP | mean pointer step in manual mode, 1/4096 edge, signed | 0 | -4095 to 0 |
| 3 | KFF | feed-forward gain in manual mode and with PRESET, 1/16 code per edge | 0 | any |
| 4 | TRACK | 3:0 detector decisions per tracking step | 8 | 1 to 15 |
| 5 | PTR | 2:0 PPI offset, 5:3 P_det (the pointer edge the detector judges) | 0x06 | bits 15:6 zero |
| 6 | W | 1:0 pulse width trim, 0 shortest, 2 nominal (about T/4), 3 longest | 2 | bits 15:2 zero |
| 7 | N | division ratio, reads 12 or 16 | 12 | 12 or 16 |
| 8 | DEPTH | 11:0 spread depth, 1/4096 edge | 1966 | up to 4095 |
| 9 | PERIOD | spread period, REF cycles | 1600 | even, 64 or more |
| 10 | BWAIT | time in BIAS, REF cycles | 500 | not 0 |
| 11 | LOSS | losses of lock and REF outages, saturating | 0 | read only |
| 12 | CAL | 9:0 calibrated code, 12:10 band | 0 | read only |
| 13 | KMEAS | K_ff measured by calibration, 1/16 code per edge | 0 | read only |
| 14 | TCODE | 9:0 tracking code | 512 | read only |
| 15 | STATUS | section 4.3 | | read only |

The reset values of DEPTH and PERIOD give the 0.5 % profile: 1966/4096 is 0.48 edge of the
96 edges in a reference period, and 1600 REF cycles is 32 µs (31.25 kHz).

### 4.2 CTRL

The CTRL bits are listed below. With CTRL.auto set (the reset value) the sequencer drives
the blocks, and bits 0 to 7 and 11 have no effect. With CTRL.auto clear (manual mode) those
bits drive the blocks directly.

| bit | name | function |
|---|---|---|
| 0 | run | ring and bias on |
| 1 | inj | injection pulses |
| 2 | track | drift tracking |
| 3 | ff | profile feed-forward |
| 4 | acq | pointer acquisition from the PPI |
| 5 | spread | MSTEP in use |
| 6 | dither | MASH dither |
| 7 | fast | bias filter bypassed |
| 8 | auto | sequencer in control |
| 9 | spread_on | spread once locked (auto) |
| 10 | lms | LMS trim of K_ff during spread (auto) |
| 11 | preset | pointer loaded with P_det without a PPI sample |

### 4.3 STATUS

The STATUS bits are listed below. ref_lost is sticky. It is cleared by reset and when
CTRL.auto is cleared and set again, which also clears cal_fail and ring_dead. cal_fail also
clears on a new N, and ring_dead on the next calibration that counts edges. The three read 0
in manual mode.

| bit | name | meaning |
|---|---|---|
| 0 | refused | the last write was refused |
| 1 | acquired | the pointer holds an acquired edge |
| 2 | locked | as the `locked` output |
| 3 | cal_fail | calibration could not reach the target, N falls back to 12 |
| 4 | ring_dead | calibration counted no DIV8 edge in a window |
| 7:5 | state | 0 BIAS, 1 CAL, 2 ACQ, 3 TRACK, 4 LOCKED, 5 STOP, 6 IDLE or manual mode |
| 10:8 | pointer | the edge that takes the pulse |
| 11 | ref_lost | the watchdog saw REF stop between ACQ and STOP |
| 14:12 | step | pointer step i, two's complement |
| 15 | spread | spread profile active, or ending in STOP |

## 5. Operation

### 5.1 Start-up from reset

REF must run while `rst_n` is low. Reset asserts at once and is released on the second
rising edge of REF after `rst_n` rises. CTRL then holds 0x581 (run, fast, auto and lms), so
the sequencer starts by itself and needs one write, the PPI offset in PTR. The offset
follows the PPI's own lag. The model bench of run C23 wrote 5 at tt and ss and 6 (the reset
value) at ff, from the lag that `benches/blocks/ppi_decode.sp` measured at each corner. The
other registers can keep their reset values. PRESET and BWAIT act only when written during
BIAS, and a new N written after BIAS starts calibration again. The sequencer then moves
through the states below.

| state | what happens | leaves when |
|---|---|---|
| BIAS | bias on with its filter bypassed, ring on at band 2, code 512 | BWAIT REF cycles have passed (10 µs at reset) |
| CAL | SAR calibration of the band on 64-cycle windows at code 256, of the code by ten signed steps on 256-cycle windows, K_ff from two windows at ±128 codes, then a PPI correction of the residual | the calibrated code is loaded into tracking, three cycles with the bypass still on |
| ACQ | bypass off, injection on, the pointer loaded from a PPI sample plus the PTR offset | the pointer is acquired and has walked to P_det or P_det + 4 |
| TRACK | drift tracking steps the DAC from the detector's decisions, and the lock detector counts DIV8 over 256-cycle windows | four windows meet the lock rule |
| LOCKED | `locked` high, profile run when CTRL.spread_on is set | spread stops (STOP), or lock is lost |
| STOP | the profile has ended at m = 0 and the pointer walks back to a detector edge | the walk is done, back to LOCKED |

Setting PRESET bit 13 during BIAS skips CAL. The tracking code, band and K_ff are then taken
from PRESET and KFF. A calibration that counts no DIV8 edge sets `ring_dead`, switches the
ring off for 16 cycles and runs BIAS again. A calibration that cannot reach the target sets
`cal_fail`, returns N to 12 and calibrates again. The ring's top frequency (section 6.2) is
below 800 MHz at tt and ss, so N = 16 is not supported with this ring.

In the model of the extracted ring (run C23, `tt_025C_1v80`) BIAS ends 10 µs after reset
release, CAL takes about 74 µs and the first injection pulse comes at 84 µs. The lock flag
rises at 104.8 µs (section 6.5 and the plot in section 9).

### 5.2 Integer mode

Integer mode is the state after lock with CTRL.spread_on clear. The pointer stays on one
edge and CLK_OUT runs at 12 times REF. Drift is followed by the DAC's least significant
bits. A detector decision counts only when the pulse was on P_det or P_det + 4, and TRACK's
threshold sets how many decisions of one sign make a step. Under the sequencer every run of
four steps of one sign doubles the step, up to 8 LSB, and a step of the other sign sets it
back to 1 LSB.

### 5.3 Spread mode

Spread is started by writing CTRL with spread_on set (0x781 from the reset value). The
profile starts once the sequencer is in LOCKED and its slope (DEPTH × 512 / PERIOD) has been
divided out, which the logic does while the profile is idle. DEPTH and PERIOD are taken
when a profile starts, so a change during spread acts from the next start. Each period the
mean step m runs from 0 down to -DEPTH/4096 edge and back. The MASH 1-1 modulator turns it
into integer steps i from -2 to 1, and the feed-forward moves the DAC by m × K_ff so that
the ring's free-running frequency follows the profile. With CTRL.lms set, K_ff is trimmed
during spread by the sign of the tracking steps against the slope.

Spread is stopped by writing CTRL with spread_on clear (0x581). The profile runs on to the
end of its period, where m = 0. The sequencer passes through STOP while the pointer walks
back to a detector edge, then returns to LOCKED in integer mode. STATUS.spread stays high
until then.

### 5.4 Lock detection and loss

The lock detector compares the DIV8 count of each 256-cycle window with 384 × N/12 plus a
64th of the sum of the pointer steps over the window. In integer mode lock needs four
windows whose total is within one count. In spread each of the four windows must be within
one count. A PPI sample more than two edges from the pointer is a miss, and lock also needs
no misses beyond the loss rule. Lock is lost on two windows in a row outside one count, or
on four misses in a row or in one window. A loss returns the sequencer to ACQ, and so do
16 windows in TRACK without lock. A second loss before lock has held for 4096 cycles
returns it to CAL. A loss in spread restores the tracking code saved at the last m = 0,
with the bias filter bypassed until the DAC carries the restored code.

A watchdog in the DIV8 domain drops `locked` when REF stops, while the REF logic is frozen.
The outage is counted once in LOSS and sets STATUS.ref_lost, and on REF's return the
sequencer acquires again. In run C23's logic bench (model and logic) `locked` fell 61.5 to
71.3 ns after the first missing REF edge (5 to 6 DIV8 cycles), and lock returned 20.7 µs
after REF came back.

### 5.5 Manual mode

With CTRL.auto clear the CTRL bits drive the blocks directly, PRESET sets the band and code,
MSTEP gives the mean step and KFF the feed-forward gain. Manual mode is meant for bring-up
and for the benches.

## 6. Characteristics

### 6.1 Conditions and sources

Figures are given at three corners, named as process, temperature and supply:
`tt_025C_1v80`, `ss_125C_1v71` and `ff_n40C_1v89`. REF is 50 MHz and CLK_OUT drives
200 fF. Every figure names the run that made it (section 11) and its source, as below.

| source | meaning |
|---|---|
| extracted | transistor simulation with the ring as its merged extraction and the other blocks as schematics (the loop rows run the whole core with the logic in ngspice's d_cosim) |
| model | the real-number model around the real logic, its ring, injection and bias parameters fitted from block decks on the extracted ring |
| schematic | transistor simulation of the schematic |
| estimate | random jitter from .noise and the ring's impulse sensitivity function (ISF) at frozen bias points, not from a transient (`model/rj_budget.py`) |
| logic | the logic alone, in Icarus or Verilator |

### 6.2 Ring

The ring's tuning and its injection figures are listed below.

| parameter | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| free-running f, band 0, code 0 | ≤ 450 MHz | 271.2 | 252.1 | 301.0 | A2; C23 at ss and ff, C18 at tt | extracted |
| free-running f, band 7, code 1023 | ≥ 650 MHz (665 at ss) | 787.9 | 686.9 | 904.4 | A2; C23 at ss and ff, C18 at tt | extracted |
| edge spacing error at the 600 MHz code | ≤ 20 ps | 3.66 | 2.05 | 4.17 | C23 at ss and ff, C18 at tt | extracted |
| 600 MHz point of the model bench's map, band / code | | 3 / 739 | 5 / 489 | 2 / 634 | C23 | extracted |
| fine LSB near 600 MHz, the loop's tune | ≤ 0.2 MHz | 0.1006 | 0.0709 | 0.1444 | C23 | extracted |
| injection strength beta at the 600 MHz code (codes 256, 767) | 0.45 to 0.5 | 0.489 (0.449, 0.493) | 0.389 (0.382, 0.400) | 0.509 (0.473, 0.512) | C23 | extracted |
| detector against the PRC zero, worst trim | ≤ 25 ps | 8.03 | 22.79 | 21.85 | C23 | extracted |
| ring start from the latched state, from a supply ramp | oscillates | 267.3, 262.9 MHz | 250.2, 200.5 MHz | 293.7, 306.9 MHz | C23 | extracted |
| supply sensitivity at the 600 MHz code (`benches/ring.sp`) | ≤ 24 MHz/V | 144.8 | 138.4 | 163.7 | C9 | schematic |
| the same, 50 mV drop of ring and bias supply for 10 ns (`ring_model.sp`) | | 243.9 | 225.3 | 277.6 | C23 | extracted |

Signoff reports the ring bench at each corner as its worst value and range, so run C23 gives
the first three rows at ss and ff only, and their tt figures are run C18's. Over signoff's
ten random samples at tt (run C23, extracted) the free-running frequency reads 192.6 to
305.3 MHz at the lowest code and 736.5 to 844.0 MHz at the highest, and the edge spacing
error reaches 11.82 ps. The detector reads 1.87 ps at `sf_n40C_1v89` and
21.86 ps at `fs_125C_1v71` (run u2, extracted).

### 6.3 Integer mode

The figures of integer mode (600 MHz) are listed below. The loop rows come from the
transistor run of the loop bench, started in lock: 8 reference cycles before the first
pulse, 10 in integer mode, 10 after a mean step of -0.48 edge and 2 spare.

| parameter | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| lock held on transistors | 1 | 1 | 1 | 1 | C23 | extracted |
| lock held in the model run on the same writes | 1 | 1 | 1 | 1 | C23 | model |
| first pulse from the lock point, then its correction | right sign | +0.089, -0.069 edge | +0.254, -0.220 edge | +0.050, -0.034 edge | C23 | extracted |
| reference spur at 550 and 650 MHz | ≤ -30 dBc | -34.68 | -26.62 | -32.82 | C23 | extracted |
| CLK_OUT duty cycle into 200 fF | 45 to 55 % | 51.12 | 51.15 | 51.04 | C23 | extracted |
| random jitter, 10 kHz to 25 MHz | ≤ 10 ps rms | 5.41 | 5.02 | 6.36 | C23 | estimate |
| of it, bias and DAC | | 5.36 | 4.97 | 6.31 | C23 | estimate |
| of it, ring | | 0.59 | 0.63 | 0.66 | C23 | estimate |
| of it, reference buffer | | 0.41 | 0.37 | 0.42 | C23 | estimate |
| drift-tracking bandwidth | ≤ 5 MHz | 0.179 | 0.279 | 0.207 | C23 | model |
| model against transistors on the mean step | ≤ 20 % | 13.8 | 62.5 | 26.1 | C23 | model and extracted |

The random jitter is an estimate from .noise and the ISF, not a transient, and it assumes a
crystal reference. It meets 10 ps rms at every corner. Nearly all of it is the bias
generator's noise, with the vbn filter near 7 kHz and the vbp filter near 300 kHz
(`doc/notes/rj-bias-noise.md`, attempt 4). Run C18 estimated 10.39 to 13.79 ps rms with
the 300 kHz filter on vbn. The stretch aim of 7 ps rms is met as well.

The reference spur is not met at `ss_125C_1v71` (section 10), and the model and the
transistors differ by more than 20 % on the mean step at ss and ff.

### 6.4 Spread mode

The figures of spread mode (0.5 % down-spread, 31.25 kHz triangle, DEPTH 1966 and PERIOD
1600) are listed below.

| parameter | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| spread deviation below 600 MHz | 0.45 to 0.55 % | 0.5001 | 0.4995 | 0.4999 | C23 | model |
| spectral peak reduction in 100 kHz RBW against integer mode | ≥ 10 dB | 11.94 | 11.83 | 11.92 | C23 | model |
| jitter with the profile removed, 10 kHz to 25 MHz | ≤ 50 ps rms | 38.10 | 46.52 | 34.61 | C23 | model, with the random-jitter estimate |
| lock held through the spread window | 1 | 1 | 1 | 1 | C23, labelled by reading each corner's model log (the lock flag rises once and does not fall, no assertion fails); the bench prints no figure for it | model |

The stretch aim of 40 ps rms for the spread jitter is met at tt and ff and missed at ss. In
the logic's smoke test (run C23, Icarus) the modulator's steps run from -2 to 1 with a mean
of -0.48000 edge, with and without dither.

### 6.5 Start-up and lock

The start-up figures are listed below.

| parameter | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| lock from reset release | ≤ 150 µs | 104.8 | 104.8 | 105.2 | C23 | model |
| bias settling to 0.05 % of the leg current | | 2.21 µs | 1.83 µs | 2.59 µs | C23 | schematic |
| logic bench, failed cases | 0 | 1 of 20 (supply_step) | | | C23 | model and logic |
| unknown outputs after reset | 0 | 0 | | | C23 | logic |

The logic bench runs its corners as the model's parameter sets, so its figure stands in the
tt column.

## 7. Area

The ring is drawn and measures 109.07 × 554.07 µm, 60 432 µm² (signoff's
`tiavo_ring.area_um2`, run A2, read again in C23). The logic (`tiavo_ctrl`) comes from the
kit's stock OpenROAD flow on sky130hd (`make flow`, run r2, doc/notes/flow-setup-retime.md).
Its die is 420.23 × 420.23 µm (176 593 µm²), set by the flow's 40 % starting utilisation,
and its placed cells take 78 085 µm² (45 % of the core) after the clock tree and the
flow's repairs. The die is not shrunk yet, so the cell area is the figure to plan with.
The flow bench of run C23 does not report area.

The routed logic meets timing with a 5 % derate. In run C23 the setup and hold slacks read
0.862 and 0.259 ns at ss_100C_1v60 and 4.183 and 0.106 ns at ff_n40C_1v95, with no route or
antenna violations.

The other blocks are not drawn, and their area below is an estimate. Each block's sum of
W × L over its transistors (m counted) is multiplied by 15. The kit's own cells set that
factor: `sky130_fd_sc_hd__inv_1` holds 0.25 µm² of gate in 3.75 µm² (15) and
`sky130_fd_sc_hd__dfxtp_1` 1.87 µm² in 20.0 µm² (11), and these blocks are built of
similar small devices. The drawn ring shows that hand layout can cost more. It holds
1 381 µm² of gate in 60 432 µm², a factor of 44, because its DAC rows, code bus and
inverter column are tall and each small leg takes a group of its own
(`doc/notes/layout-ring-compact.md`). A second column gives the estimate at 44. Poly
resistors are taken at 5 times their body (spacing and two contact heads) and the MIM
capacitors at 1.1 times their plate (spacing to the next plate). The interface cells are
counted at their kit size.

| block | gate W × L (µm²) | resistors (µm²) | MIM (µm²) | estimate at 15 (µm²) | estimate at 44 (µm²) |
|---|---|---|---|---|---|
| bias | 92.8 | 26.8 | 968 | 2 590 | 5 280 |
| PG, eight | 67.1 | 21.5 | | 1 110 | 3 060 |
| refbuf | 15.5 | 5.4 | | 260 | 710 |
| PPI | 13.6 | | | 200 | 600 |
| detector (bbpd) | 3.7 | | | 60 | 160 |
| divider (div8) | 2.5 | | | 40 | 110 |
| output buffer | 7.3 | | | 110 | 320 |
| equal-loading dummies on the ring nodes | 3.7 | | | 60 | 160 |
| interface cells (36 buf_1, 2 buf_2, 1 inv_1) | | | | 150 | 150 |
| total, not drawn | | | | 4 570 | 10 550 |

The analog core is therefore about 65 000 µm², or 71 000 µm² at the ring's own factor.
With the logic's placed cells the IP is about 143 000 µm², and about 242 000 µm² with the
logic's die as the flow draws it.

## 8. Power

The analog core draws the mean supply power below in the locked transistor loop.

| parameter | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| analog power, locked, integer mode | ≤ 12 mW (at tt) | 3.378 mW | 3.374 mW | 2.829 mW | C23 | extracted |
| of it, the bias core's own current | | 0.243 mW | 0.243 mW | 0.251 mW | C23 | schematic |

The bias figure is the core current of `tiavo_bias` in `bias_settle.sp` (135.1 µA at tt),
which loads it with a replica of the ring's legs.

The logic's power is the OpenROAD flow's figure at typical (tt_025C_1v80) on the routed
design with the switching activity of the logic bench's cold_start_typical and
spread_on_off cases (the flow bench of run C23). The clock tree and the registers' internal power
on each REF and DIV8 edge are most of it.

| parameter | value | run | source |
|---|---|---|---|
| logic power, tt | 4.3757 mW | C23 | routed flow, simulated activity |
| total, analog (tt) and logic | 7.7537 mW | C23 | goal `power_total_mw` |

## 9. Plots

The ring's settled tuning curves, every band at three codes, come from the model bench's
`ring_model.sp` map of the extracted ring at each corner in run C23.

![tuning](plots/tuning.png)

The lock transient from reset at `tt_025C_1v80` comes from run C23's model bench, the model
of the extracted ring. It shows BIAS, the SAR steps of CAL, ACQ and TRACK to the lock flag
at 104.8 µs, the spread window with its 31.25 kHz triangle, the return to integer mode and
the drift step that measures the tracking bandwidth.

![lock in the model](plots/lock_model.png)

The transistor loop at each corner comes from run C23's loop bench (extracted): the
pre-injection phase error, the ring edges in each period less 96 + i, and the pointer. The
pointer's steps from cycle 20 are the mean step of -0.48 edge. The loop holds lock at all
three corners.

![lock on transistors](plots/lock.png)

The integer-mode phase noise by source is run C23's estimate from .noise and the ISF of
the extracted ring, one panel a corner. It is an estimate and not a transient.

![phase noise by source](plots/phase_noise_by_source.png)

The drawn ring, as `make layout` writes it (the layout of run A2), is shown below.

![layout](plots/layout.png)

## 10. Not met

The rows below are not met or not built. Each stands in `signoff/pending` under the key
given, with its figures, attempts and reasons.

| key | state |
|---|---|
| `tiavo:spec:ref_spur` | -26.62 dBc at `ss_125C_1v71` against -30 (run C23, extracted), from the transistor run's start 17 LSB off with beta near 0.39; -32.71 dBc with the start within 1 LSB (run s1), where a carry then slipped the ring (`dac_carry_ss`) |
| `tiavo:spec:agreement` | model and transistors differ by 13.8, 62.5 and 26.1 % on the mean step (run C23, model and extracted) against 20, met at tt only |
| `tiavo:spec:logic_failures` | the logic bench's supply_step case loses lock on a 50 mV supply step |
| `supply_step` | the ring moves 232 to 294 MHz/V at its 600 MHz code (extracted, C18) against about 24 |
| `ring_beta_ss` | beta reads 0.389 at `ss_125C_1v71` (run C23, extracted) against 0.45 to 0.5 |
| `det_align_margin` | det_align has about 2 ps of margin at ss and 3 ps at ff |
| `pg_skew` | the PG's output skew reads 4.48 and 4.62 ps at the skewed corners against 4 ps |
| `dac_carry_ss` | a one-code step across the 128-code carry at `ss_125C_1v71` lost 0.89 edge in one reference period (run s1, extracted) |
| `ring_fast_ss` | ring_fast.sp reads +9.38 fine LSBs at `ss_125C_1v71` (run rj4) against 2, as it lets `fast` fall before the bias recovers from the ring's start |
| `crossing_ring_ramp`, `crossing_pg_width`, `crossing_outbuf_duty`, `crossing_bbpd_sign` | misses at the corner crossings (`doc/crossings.md`) |

## 11. Runs

The runs named in this datasheet are listed below.

| run | what |
|---|---|
| C23 | `bash .ci/run` in a fresh clone, commit 104e856, with the vbn filter near 7 kHz, the model's two bias states and its phase share of a code step, and the retimed logic: `SIGNOFF OPEN` for tiavo (27 of 30 spec items) and `SIGNOFF PASS` for tiavo_ring, every bench on the extracted ring, 2761 s for `make test` |
| C18 | `bash .ci/run` in a fresh clone, commit fa22db9: `SIGNOFF OPEN` for tiavo and `SIGNOFF PASS` for tiavo_ring, every bench on the extracted ring |
| A2 | `signoff run signoff/tiavo_ring.toml` on commit c81c34d: DRC, LVS, extraction and the drawn ring's rows, `SIGNOFF PASS` |
| r2 | `make flow` on the logic of commit 034b2f2 (the half-period REF paths retimed), the logic's area |
| s1 | the loop bench at `ss_125C_1v71` by hand on the extracted ring, its tune taken to within 6 LSB by a fifth secant run (code 640) |
| u2 | `benches/model.py --params-only` at `sf_n40C_1v89` and `fs_125C_1v71` on the extracted ring |
| rj4 | `benches/model.py` at tt, ss and ff by hand on the extracted ring, with the vbn filter near 7 kHz (`doc/notes/rj-bias-noise.md`, attempt 4) |
| C9 | `bash .ci/run` in a fresh clone, commit 549a507, the ring bench on the schematic |
