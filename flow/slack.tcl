read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design cal_fsm
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
check_setup -verbose

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
