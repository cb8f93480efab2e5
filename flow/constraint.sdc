# ------------------------------------------------------------------------------------------------
# constraint.sdc: trim_seq at 10 MHz
# ------------------------------------------------------------------------------------------------

current_design trim_seq

set period 100.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Port budgets: the outside logic and the macro get 20 % of the period on each side. bit_in
# changes within 10 ns of core_clk falling and is read two periods later, so its budget is loose.
set inputs  [get_ports {rst_n start bit_in}]
set outputs [get_ports {core_clk code[*] done}]
set_input_delay  -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay  -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_transition 0.2 [get_ports clk]
set_load 0.01 $outputs
