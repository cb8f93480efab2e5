# ------------------------------------------------------------------------------------------------
# sta.tcl: OpenSTA on the routed trim_seq at one Liberty corner
# ------------------------------------------------------------------------------------------------
# Environment: STA_LIBERTY, STA_NETLIST, STA_SPEF, STA_SDC.

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design trim_seq
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
