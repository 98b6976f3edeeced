# flow: first pass of tiavo_ctrl through the stock OpenROAD flow

`make flow` (the flow bench, `bash flow/run.sh`) runs the logic, `rtl/*.sv` without the
d_cosim wrapper, through the installed ORFS flow on sky130hd with two cores. The design
configuration is `flow/config.mk` and the constraints are `flow/tiavo_ctrl.sdc`. All work
folders are under `build/flow/`. Synthesis reads the SystemVerilog through Yosys's built-in
`read_slang` (SYNTH_HDL_FRONTEND = slang) with SYNTH_ARGS = -noabc. The flow repairs at its
slow and fast corners (CORNERS = slow fast) with a hold margin of 0.1 ns. The flow's own
`make lvs` fails on sky130hd as installed and is not run.

After the flow, the script times 6_final.odb at one corner a session, with the corner's
Liberty, the committed SDC (5% derate early and late, clocks propagated) and the flow's
routed SPEF. The SPEF is OpenRCX's extraction with the platform's one nominal rule set, so
the slow and fast corners differ in their cells only. Power is reported at typical
(tt_025C_1v80) on the activity of the logic bench's cold_start_typical and spread_on_off
cases (291 µs of REF), which the bench dumps for tiavo_ctrl alone when given `+vcd=FILE`.

## 1. Settings

The settings beyond the platform's defaults are listed below.

| setting                            | value                      | reason                          |
|------------------------------------|----------------------------|---------------------------------|
| slow, fast Liberty                 | ss_100C_1v60, ff_n40C_1v95 | the kit's corners for the flow  |
| ADDER_MAP_FILE                     | empty                      | section 2.1                     |
| PPI input delay                    | 1.0 ns (other inputs 4 ns) | section 2.1                     |
| PLACE_DENSITY                      | 0.55                       | section 2.2                     |
| cell padding, global and detailed  | 3 and 2 sites              | section 2.2                     |
| met1 global-routing adjustment     | 0.5 (`flow/fastroute.tcl`) | section 2.2                     |
| power activity                     | every traced register bit  | section 2.3                     |

The clocks are REF at 20 ns and DIV8 at 13.333 ns, declared asynchronous to each other by
clock groups. The first stages of the synchronisers (u_count.gray_s1, u_watch.ref_sync[0],
ack_sync[0] and lost_sync[0]) and the clear pins of the DIV8 reset synchroniser (d8_sync)
are named as false paths too. OpenSTA gives clock groups precedence over set_max_delay on
the same paths (tried on the synthesised netlist: no path found), so the SDC sets no bound
on the Gray count's skew across the crossing.

## 2. Failures

### 2.1 Setup at the slow corner, 19 ns short on the PPI decode

**Failure.** After clock-tree repair the worst setup slack at ss_100C_1v60 was -19.4 ns, on
ppi_hit, u_ptr.sel and u_ptr.p, and on dec_q. The path from the ppi inputs to these
registers is half a REF period, as they take the decoded edge on REF low.

**Cause.** The platform maps adders to its full- and half-adder cells before ABC runs. The
decode's scoring of eight candidate edges became a chain of 13 half adders and 2 full adders
that ABC cannot restructure, 26 ns at the slow corner. The input delay of the PPI was also a
fifth of the period (4 ns), against its clock-to-output of 0.79 ns at most at the corner
crossings.

**Fix.** ADDER_MAP_FILE is left empty, so ABC maps the adders with the rest of the logic
(the arrival at ppi_hit on the unplaced netlist went from 35.9 to 17.8 ns), and the PPI's
input delay is 1.0 ns. The slack at slow is still negative, see section 3.

### 2.2 Detailed routing took more than thirteen minutes

**Failure.** With the platform's density (0.60) and no padding the first pass of detailed
routing found 4300 violations in its first iteration, nearly all shorts and spacing on met1,
and took 631 s. Two antenna violations found after it cost a second pass, and the flow alone
took 17 minutes 24 seconds.

**Cause.** Global routing used 39% of met1's capacity and 6% of met3's, with met1 derated
like the other layers. met1 also carries the rails and every pin's landing from li1, so the
detailed router met the shorts there and cleared them only slowly (2468 and 2289 after the
next two iterations).

**Fix.** Global routing now leaves half of met1 free, and the cells are placed with padding
at a density of 0.55. The first iteration then found 2610 violations and the first pass took
335 s. Three nets over the antenna ratio after it still cost a second pass of about two
minutes. A second repair after global routing, with a margin of 20% or 50% on the ratio or
with diodes only, left two, three and one such net, so none was kept.

### 2.3 Power from the ports alone

**Failure.** `read_vcd -scope tiavo_logic_tb/u_model/u_ctrl` annotated 80 pins of 30 679,
the ports, and the power at typical was 5.85 mW, most of it from propagated activity.

**Cause.** The netlist is flat, and its nets are named like `u_count.gray_s1[3]`, where the
VCD has a scope for each module. read_vcd matches pins only.

**Fix.** `flow/activity.py` reads the VCD and writes each traced bit's transition density and
duty with the scopes joined by dots. `flow/power.tcl` sets them on the output pin that drives
the net of that name. 902 pins were then annotated, and the power was 4.40 mW on the same
layout, as the combinational logic fell from 1.71 to 0.46 mW.

## 3. Results

The figures below are from `signoff sim signoff/tiavo.toml flow --corner tt_025C_1v80` on
2026-12-24, commit ba6dba1 (the same figures at fdcf852 on 2026-12-23). The script took
793 s of wall time and 1392 s of CPU on two cores: 7 minutes 38 seconds in detailed routing,
of which about two minutes are the second pass for the antenna diodes, 2 minutes 5 seconds
in global routing, and about 35 s for the rest. A fresh build of the bench adds about 40 s.

| figure               | value     |
|----------------------|-----------|
| route_violations     | 0         |
| antenna_violations   | 0         |
| setup_slack_slow_ns  | -3.155    |
| hold_slack_slow_ns   | 0.378     |
| setup_slack_fast_ns  | 4.178     |
| hold_slack_fast_ns   | 0.146     |
| power_mw             | 4.359     |

The setup slack at slow misses on 38 endpoints (TNS -94.4 ns). The failing paths are listed
below, and each runs between the two edges of REF, in half a period (10 ns).

| path                                                                  | worst slack at slow |
|-----------------------------------------------------------------------|---------------------|
| dec_q (REF low) to u_cal.best and u_cal.code (REF high)               | -3.16 ns            |
| ppi inputs through the decode to u_ptr.sel, u_ptr.p, ppi_hit, dec_q   | -2.84 ns            |
| u_ptr.pulse_p (REF low) through the LMS trim to kff_live (REF high)   | -0.78 ns            |

These are not cleared by the flow's repair and need a change of the logic.

Of the 4.36 mW, the clock tree takes 1.97 mW and the registers 1.90 mW, nearly all of it
their internal power on each REF and DIV8 edge.
