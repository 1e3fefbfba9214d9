* run at tt, 1.8 V, 25 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.param vdd=1.8
.include stress_cells.spice
.subckt mahsar VIN CLK EN VDDA VDDD VSS
XLOGIC EN CLK VSS VSS VDDD VDDD DACP8 sky130_fd_sc_hd__nand2_1
XFRONTEND VIN TOP TRACK SAMPLE HOLD JOIN RELEASED VDDA VSS frontend
XDAC TOP DACP8 VREFH VREFL VDDA VSS cdac
XCOMPARATOR TOP VTRIP TRACK JOIN VDDA VSS comparator
CWTRACK TRACK VSS 8f
.ends mahsar
VIN vsource 0 PWL(0 0.2 {35.5*tclk} 0.2 {35.5*tclk+5n} 1.6)
RIN vsource vin {rin}
XENBUF enable_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
XADC vin clk en vdda vddd 0 mahsar
CDOUT9 dout9 0 5f
.tran 0.2n {56.5*tclk}
.control
set num_threads=1
run
.endc
.save v(xadc.top)
.end
