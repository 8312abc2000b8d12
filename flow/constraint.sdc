source /opt/signoff/sdc.tcl

set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n start bs}]
set outputs [get_ports {cal trim[*] done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start bs}]
set_load 0.01 $outputs

# bs changes after the strobe in the low half of clk, within the 500 ns bitstream row, so
# inputs get 70% of the cycle; cal and trim feed level shifters that need the rest.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.7 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
