.subckt mahsar VIN VREFH VREFL CLK EN LP DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VDDA VDDD VSS

* SAR CONTROLLER
XLOGIC CLK EN LP DECISION RELEASED TRACK SAMPLE HOLD JOIN STROBE LP_SYNC
+ DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VDDD VSS sar_logic

* SAMPLER
XFRONTEND VIN TOP TRACK SAMPLE HOLD JOIN RELEASED VDDA VSS frontend

* DAC
XDAC TOP
+ DACP8 DACP7 DACP6 DACP5 DACP4 DACP3 DACP2 DACP1 DACP0
+ DACN8 DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0
+ VREFH VREFL VDDA VSS cdac

* COMPARATOR AND TRIP POINT
XCOMPARATOR TOP VTRIP TRACK JOIN STROBE EN LP_SYNC DECISION VDDA VSS comparator
XTRIPREF VREFH VREFL VTRIP VSS tripref

* WIRE LOADS
* Routing between the blocks, estimated from a 150 um span; TOP's own share is in the frontend and the DAC.
CWTRACK TRACK VSS 8f
CWHOLD HOLD VSS 8f
CWSAMPLE SAMPLE VSS 8f
CWRELEASED RELEASED VSS 8f
CWJOIN JOIN VSS 8f
CWSTROBE STROBE VSS 6f
CWDECISION DECISION VSS 4f
.ends mahsar
