current_design sar_logic

# CLOCK
# Fast mode. Low-power mode runs the same frame at a quarter of this rate.
set period [expr {1000.0 / 24.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
# The largest DAC driver gates (an 8 um nfet and a 16 um pfet) and their wire come to about 55 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk en lp decision}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports released]
set_load 0.055 [all_outputs]

# COMPARATOR DECISION
# The SR latch settles within 10 ns of the strobe's rising edge and is taken at the falling edge.
set_input_delay -clock clk -max 10.0 [get_ports decision]
set_input_delay -clock clk -min 1.0 [get_ports decision]

# ASYNCHRONOUS INPUTS
# EN resets the phase flops at once and is synchronised for the frame, and LP is synchronised, so
# both keep only a bound on their wire and buffer delay. RELEASED only parks the DAC register while
# EN is low. The input delay only gives them a clock.
set_input_delay -clock clk 0.0 [get_ports {en lp released}]
set_max_delay -ignore_clock_latency -from [get_ports {en lp released}] 5.0
set_false_path -hold -from [get_ports {en lp released}]

# ANALOG CONTROLS
# The DAC and the switches must settle within 10 ns before the next strobe.
set analog_outputs [get_ports {track sample hold join_top strobe lp_sync dacp[*] dacn[*]}]
set_output_delay -clock clk -max 10.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# RESULT
set result_outputs [get_ports {dout[*] valid}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs
