# ============================================================================
# tiavo_ctrl.sdc : clocks, crossings and port budgets
# ============================================================================
set ref_period   20.000
set div8_period  13.333
set port_share   0.20
set port_hold    0.50
set ppi_delay    1.00
set port_load    0.010
set port_driver  sky130_fd_sc_hd__buf_4

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name ref_clk  -period $ref_period  [get_ports ref_clk]
create_clock -name div8_clk -period $div8_period [get_ports div8_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# DIV8 comes from the ring and REF from outside, so no phase relation holds between them.
# Every path from one to the other ends on a synchroniser below, but for the watchdog
# flag's path to locked.
set_clock_groups -asynchronous -group ref_clk -group div8_clk

# ----------------------------------------------------------------------------
# Synchronisers
# ----------------------------------------------------------------------------
# First stages, named so that the crossings stay cut should the groups change. The Gray
# count moves one bit a DIV8 edge, the REF toggle and the lost flag are single bits held
# for several destination cycles, and lost_sync[1] returns as the acknowledge.
set sync_first [get_pins {
  u_count.gray_s1*/D
  u_watch.ref_sync[0]*/D
  u_watch.ack_sync[0]*/D
  u_watch.lost_sync[0]*/D
}]
set_false_path -to $sync_first

# The DIV8 reset synchroniser is cleared by rst_i from the REF side and released by its own
# two stages.
set_false_path -to [get_pins {d8_sync*/RESET_B}]

# locked and STATUS.locked carry the DIV8 watchdog flag through gates, asynchronous to REF.
set_false_path -from [get_cells {u_watch.lost$*}] -to [get_ports {locked reg_rdata[*]}]

# rst_n is asynchronous and clears the REF reset synchroniser at once. Its release is bound
# to half a REF period, and it has no hold check because the second stage resolves it.
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The PPI, the detector and the register host sit beside the logic on REF, and the ring's
# controls go to blocks a short wire away.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell $port_driver -pin X [all_inputs]
set_load $port_load $outputs

set_input_delay  -clock ref_clk -max [expr {$ref_period * $port_share}] $inputs
set_input_delay  -clock ref_clk -min $port_hold $inputs

# The PPI samples the ring at the REF rising edge, and its result (under 0.8 ns after the
# edge at every corner crossing) is decoded before REF falls.
set_input_delay  -clock ref_clk -max $ppi_delay [get_ports {ppi[*]}]

set_output_delay -clock ref_clk -max [expr {$ref_period * $port_share}] $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
