# ============================================================================
# timing.tcl : routed tiavo_ctrl at one corner
# ============================================================================
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
