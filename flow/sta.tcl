read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5% derate on both sides of every check
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slack in ns
puts "setup_worst [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_worst [expr {[sta::worst_slack_cmd min] * 1e9}]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
