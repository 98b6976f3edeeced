# Tiavo analog blocks

One block a file, one subcircuit a file, hand-written on the kit's sky130_fd_pr devices
(`sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__nfet_01v8_lvt`, `__pfet_01v8_lvt`,
`__res_xhigh_po_*`/`__res_high_po_*`, `__cap_mim_m3_1`), instantiated as `X` devices with
`w l nf ad as pd ps` on every transistor (junction areas from the finger count: a shared
inner diffusion 0.29 um long, an end diffusion 0.29 um plus contact, as the comments of each
file say). Wire loads are estimated and written as `cw_*` capacitors inside the block, with
the length they stand for. The reason for each size stands in a short comment beside the
device.

`spice/tiavo_analog.sp` wires the blocks into the Tiavo core; it is included by the benches
and is never a signoff cell.

## Frequency plan (typical)
f_ref = 50 MHz (T_ref = 20 ns), N = 12, f = 600 MHz, T = 1.667 ns, one edge = T/8 = 208 ps.

## Ports and conventions
| block | ports | contract |
|---|---|---|
| tiavo_ring | vdd vss en vbn vbp b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 injn0..7 injp0..7 ph0..7 | Four pseudo-differential stages; stage j has outputs a_j, b_j. a_j = NOT a_(j-1), b_j = NOT b_(j-1) for j = 1..3, and the crossing a_0 = NOT b_3, b_0 = NOT a_3. Edge k is the k-th rising crossing in time and is defined once, by port order: ph0 = a0, ph1 = b1, ph2 = a2, ph3 = b3, ph4 = b0, ph5 = a1, ph6 = b2, ph7 = a3 (ph_(k+4) is the complement of ph_k). Edge k injection: injp_k (active-low pulse, idle at vdd) drives a cascoded PMOS that pushes ph_k up; injn_k (active-high pulse, idle at 0) drives a cascoded NMOS that pulls ph_(k+4 mod 8) down. Every ph node carries one PMOS and one NMOS injector, so all are loaded alike. en = 1 runs; en = 0 holds stage 0 apart (a0 low, b0 high). b2 b1 b0 = band (steps of half the DAC span), d9..d0 = fine DAC code, both active-high = more current = higher frequency. vbn/vbp come from tiavo_bias. |
| tiavo_bias | vdd vss en fast vbn vbp | Constant-gm reference with a kit poly resistor and start-up device; vbn/vbp filtered by MIM capacitors (corner 200 to 500 kHz) with a fast-settle bypass while fast = 1. en = 0 turns it off (vbn low, vbp high). |
| tiavo_pg | vdd vss ref sel w0 w1 injn injp | sel is retimed by a latch that is transparent while ref is low. On each rising edge of ref, if the retimed sel is 1, injn gives one active-high pulse of width about T/4 (0.18 to 0.32 T over the 2-bit trim w1 w0; 10 is nominal), injp its active-low complement, aligned within 10 ps. With sel = 0 both stay idle. |
| tiavo_refbuf | vdd vss ref_in ref_pg ref_det w0 w1 | Receiver of the 50 MHz reference. ref_pg drives the eight PG ref inputs; ref_det comes from a copy of the PG's own width line on the same trim w1 w0, with a fixed lead, so its rising edge falls at the injection's zero-correction point (PRC zero) at every trim; it clocks tiavo_ppi and tiavo_bbpd. |
| tiavo_ppi | vdd vss clk en ph0..7 q0..7 | Eight sense-amplifier flops; flop k compares ph_k with ph_(k+4) at the rising edge of clk and holds q_k = 1 when ph_k was the higher, until the next clk. en = 0 idles them. |
| tiavo_bbpd | vdd vss clk inp inn rclk early | Strong-arm comparator clocked by clk (ref_det), SR latch, retiming flop clocked on the rising edge of rclk (rclk = REF inverted, so it retimes on REF low). early = 1 when V(inp) > V(inn) at the clk edge. |
| tiavo_div8 | vdd vss clk out | Input inverter then three TSPC divide-by-2 stages; works from 300 MHz to above 950 MHz (f_max at ff plus 20%). |
| tiavo_outbuf | vdd vss inp inn out | Differential-to-CMOS stage and tapered chain into 200 fF; duty 45 to 55% at 600 MHz. |

Ring nodes are the ph ports themselves: blocks that read them (ppi, bbpd, div8, outbuf) load
the ring, and `tiavo_analog.sp` adds dummy loads so that each ph node carries the same.

## Running a block deck
`benches/blocks/run.sh benches/blocks/DECK.sp [CORNER]` writes the corner's header
(models, sky130_fd_sc_hd, every spice/tiavo_*.sp) into build/blocks/DECK_CORNER/ and runs
the deck there, putting `.include header.spice` after the deck's title line: a deck names no
models and no block files itself (as `signoff` wants of its decks), and sets `num_threads=1`.
