# worst slack of the routed block at each corner, with the extracted parasitics
read_db $::env(DESIGN)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(ZAMTIC_SLOW_LIB)
read_liberty -corner fast $::env(ZAMTIC_FAST_LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DESIGN)/6_final.spef
foreach corner {slow fast} {
  puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
  puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}
check_setup -verbose
