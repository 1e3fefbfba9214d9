* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VREFH vrefh_source 0 {vrefh}
RREFH vrefh_source vrefh 10
CREFH vrefh 0 100p
VREFL vrefl_source 0 {vrefl}
RREFL vrefl_source vrefl 10
CREFL vrefl 0 100p

* FRAME
VCLK clock_source 0 PULSE(0 {vdd} {tclk} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VTRACK track_source 0 PULSE(0 {vdd} {tclk} 0.2n 0.2n {tclk-0.2n} {12*tclk})
VSAMPLE sample_source 0 PULSE(0 {vdd} {1.5*tclk} 0.2n 0.2n {0.5*tclk-0.2n} {12*tclk})
VHOLD hold_source 0 PULSE(0 {vdd} {2*tclk} 0.2n 0.2n {10.5*tclk-0.2n} {12*tclk})
VJOIN join_source 0 PULSE(0 {vdd} {2.5*tclk} 0.2n 0.2n {10*tclk-0.2n} {12*tclk})
XCLK clock_source 0 0 vdda vdda clk sky130_fd_sc_hd__clkbuf_2
XTRACK track_source 0 0 vdda vdda track sky130_fd_sc_hd__buf_4
XSAMPLE sample_source 0 0 vdda vdda sample sky130_fd_sc_hd__buf_4
XHOLD hold_source 0 0 vdda vdda hold sky130_fd_sc_hd__buf_4
XJOIN join_source 0 0 vdda vdda join sky130_fd_sc_hd__buf_4
XSTROBE clk join 0 0 vdda vdda strobe sky130_fd_sc_hd__and2_1
VEN en_source 0 {vdd}
VLP lp_source 0 0
XEN en_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_1
XLP lp_source 0 0 vdda vdda lp sky130_fd_sc_hd__buf_1

* DAC CONTROL BUFFERS
XBP8 p8_source 0 0 vdda vdda dacp8 sky130_fd_sc_hd__buf_2
XBP7 p7_source 0 0 vdda vdda dacp7 sky130_fd_sc_hd__buf_2
XBP6 p6_source 0 0 vdda vdda dacp6 sky130_fd_sc_hd__buf_2
XBP5 p5_source 0 0 vdda vdda dacp5 sky130_fd_sc_hd__buf_2
XBP4 p4_source 0 0 vdda vdda dacp4 sky130_fd_sc_hd__buf_2
XBP3 p3_source 0 0 vdda vdda dacp3 sky130_fd_sc_hd__buf_2
XBP2 p2_source 0 0 vdda vdda dacp2 sky130_fd_sc_hd__buf_2
XBP1 p1_source 0 0 vdda vdda dacp1 sky130_fd_sc_hd__buf_2
XBP0 p0_source 0 0 vdda vdda dacp0 sky130_fd_sc_hd__buf_2
XBN8 n8_source 0 0 vdda vdda dacn8 sky130_fd_sc_hd__buf_2
XBN7 n7_source 0 0 vdda vdda dacn7 sky130_fd_sc_hd__buf_2
XBN6 n6_source 0 0 vdda vdda dacn6 sky130_fd_sc_hd__buf_2
XBN5 n5_source 0 0 vdda vdda dacn5 sky130_fd_sc_hd__buf_2
XBN4 n4_source 0 0 vdda vdda dacn4 sky130_fd_sc_hd__buf_2
XBN3 n3_source 0 0 vdda vdda dacn3 sky130_fd_sc_hd__buf_2
XBN2 n2_source 0 0 vdda vdda dacn2 sky130_fd_sc_hd__buf_2
XBN1 n1_source 0 0 vdda vdda dacn1 sky130_fd_sc_hd__buf_2
XBN0 n0_source 0 0 vdda vdda dacn0 sky130_fd_sc_hd__buf_2

* FRONT END, DAC, COMPARATOR
XFRONTEND vin top track sample hold join released vdda 0 frontend
XDAC top dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vrefh vrefl vdda 0 cdac
XCOMPARATOR top vtrip track join strobe en lp decision vdda 0 comparator
XTRIPREF vrefh vrefl vtrip 0 tripref
CDECISION decision 0 3f

* RELEASED LOAD
* one controller input and its wire
XRELEASED released 0 0 vdda vdda released_input sky130_fd_sc_hd__buf_1
CWRELEASED released 0 8f

