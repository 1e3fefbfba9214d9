restart: device voltages when the clock stops after EN falls late in a conversion at 0.2 V, then restarts
.include cells/frontend.spice
.include cells/bootstrap.spice
.include cells/cdac.spice
.include cells/comparator.spice
.include cells/tripref.spice
.include build/logic/sar_logic.spice
.include cells/mahsar.spice
.include benches/logic_options.inc
.param tclk = {1/fclk_fast}
.param stop = 48 ; length of the stop in clock periods

* ENABLE
* Frame 0, the discarded frame, starts at 17.5 clock periods. EN falls in its cycle 10, with TOP near
* 0.9 V and the dummy detached, and rises again 2.7 periods after the clock restarts. The run ends
* three periods into the wake frame that follows.
VEN enable_source 0 PWL(0 0 {3.2*tclk} 0 {3.2*tclk+0.2n} {vdd} {27.7*tclk} {vdd} {27.7*tclk+0.2n} 0
+ {(31.2+stop)*tclk} 0 {(31.2+stop)*tclk+0.2n} {vdd})
XENBUF enable_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* INPUT
VIN vsource 0 0.2
RIN vsource vin {rin}

* LEAK
* TOP floats while the clock is stopped, and its own leakage would take it to the input only over
* milliseconds at ss_cold. 150 kohm to the input pin stands in for that leak. On the DAC's 3.5 pF it
* brings TOP within a few percent of the input over the stop. A thick-oxide switch connects it only
* before the first frame and for the stop, because over a conversion it would pull TOP well below
* 0.9 V. The switch is a bench part, so the stress measure does not judge it.
VLEAK leak_source 0 PWL(0 {vdd} {15*tclk} {vdd} {15*tclk+0.2n} 0 {28.5*tclk} 0 {28.5*tclk+0.2n} {vdd}
+ {(27.5+stop)*tclk} {vdd} {(27.5+stop)*tclk+0.2n} 0)
XLEAKBUF leak_source 0 0 vddd vddd leak_gate sky130_fd_sc_hd__buf_2
XMLEAK xadc.top leak_gate leak_path 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
RLEAK leak_path vin 150k

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* REFERENCES
VREFH vrefh_source 0 {vrefh}
RREFH vrefh_source vrefh 10
CREFH vrefh 0 100p
VREFL vrefl_source 0 {vrefl}
RREFL vrefl_source vrefl 10
CREFL vrefl 0 100p

* CLOCK
* 28 periods up to f10 of frame 0, none for the stop, then running again in the same phase.
VCLKRUN clock_run 0 PULSE(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk} 28)
VCLKRESTART clock_source clock_run PULSE(0 {vdd} {(28.5+stop)*tclk} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clock_source clk 50

* MODE
VLP lp_source 0 0
XLPBUF lp_source 0 0 vddd vddd lp sky130_fd_sc_hd__buf_2

* CONVERTER
XADC vin vrefh vrefl clk en lp
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd 0 mahsar

* OUTPUT LOADS
CDOUT9 dout9 0 5f
CDOUT8 dout8 0 5f
CDOUT7 dout7 0 5f
CDOUT6 dout6 0 5f
CDOUT5 dout5 0 5f
CDOUT4 dout4 0 5f
CDOUT3 dout3 0 5f
CDOUT2 dout2 0 5f
CDOUT1 dout1 0 5f
CDOUT0 dout0 0 5f
CVALID valid 0 5f

.tran {tclk/20} {(36.5+stop)*tclk}
.control
set num_threads=1
run
.endc
.include benches/sequence_saves.inc
.end
