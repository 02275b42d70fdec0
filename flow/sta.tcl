# one corner, with LIBERTY, NETLIST, SPEF, SDC and CORNER set by docfin.flow_bench
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design docfin_digital
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints
puts "setup_slack_$env(CORNER)_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_$env(CORNER)_ns = [format %.3f [worst_slack -min]]"
exit
