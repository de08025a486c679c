set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(TIMING_REPORT) w]
foreach corner {slow fast} {
  puts $report [format "setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}
