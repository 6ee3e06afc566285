# Routed timing of the trim register at one corner, with 5% derates

foreach lib $::env(TRIM_LIB) {
    read_liberty $lib
}
read_db $::env(TRIM_ODB)
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TRIM_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clock tree's dummy load drives no net, so it is the one unannotated driver expected here.
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set corner $::env(TRIM_CORNER)
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
    puts "no constrained path at $corner"
    exit 1
}
puts "setup_slack_${corner}_ns = [format %.4f $setup]"
puts "hold_slack_${corner}_ns = [format %.4f $hold]"
