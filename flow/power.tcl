# ============================================================================
# power.tcl : routed tiavo_ctrl at typical on the bench's activity
# ============================================================================
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ports from the VCD
read_vcd -scope tiavo_logic_tb/u_model/u_ctrl $::env(VCD)

# read_vcd finds only the ports in the flat netlist, so each traced register bit is set on
# the output pin that drives the net of its name. Bits with no such net (merged registers,
# nets the resizer renamed) are left to propagation.
proc net_activity { name density duty } {
  set net [get_nets -quiet [string map {[ \\[ ] \\]} $name]]
  if { $net == "" } {
    return
  }
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
    set_power_activity -pins $pin -density $density -duty $duty
  }
}
source $::env(ACTIVITY)

report_activity_annotation
report_power -digits 6
