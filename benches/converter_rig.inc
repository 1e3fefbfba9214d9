.include benches/logic_options.inc

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* REFERENCES
* 10 ohm source with 100 pF of decoupling at the pins, as a reference buffer and its bypass would give
VREFH vrefh_source 0 {vrefh}
RREFH vrefh_source vrefh 10
CREFH vrefh 0 100p
VREFL vrefl_source 0 {vrefl}
RREFL vrefl_source vrefl 10
CREFL vrefl 0 100p

* CLOCK
* First rising edge at half a period; 0.2 ns edges through 50 ohm
VCLK clock_source 0 PULSE(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clock_source clk 50

* MODE
VLP lp_source 0 {lplevel}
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

