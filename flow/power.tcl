set results $::env(POWER_RESULTS)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design sar_logic
read_sdc $results/6_final.sdc

# The routed SDC holds the fast clock. The low-power report replaces it with the slower one.
create_clock -name clk -period $::env(POWER_PERIOD_NS) [get_ports clk]
set_propagated_clock [all_clocks]

read_spef $results/6_final.spef
read_vcd -scope power_tb/adc/logic_core $::env(POWER_VCD)
report_activity_annotation -report_unannotated
report_power > $::env(POWER_REPORT)
