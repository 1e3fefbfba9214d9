# Run as: PERIOD_NS=41.667 sta -no_init -no_splash -exit tests/cases/power_report.tcl
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog build/logic/sar_logic.v
link_design sar_logic
create_clock -name clk -period $::env(PERIOD_NS) [get_ports clk]

# No VCD here, so every input toggles at a fixed rate
set_power_activity -input -activity 0.2
report_power
