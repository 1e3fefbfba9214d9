power_frames: whole converter on transistors, four kept frames in fast mode then four in low-power mode
.include ${header}
.include ${netlist}
.include ${logic_cells}
.include ${root}/build/logic/sar_logic.spice
.include ${root}/cells/mahsar.spice
.include ${root}/benches/logic_options.inc

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* REFERENCES
* 10 ohm source with 100 pF of decoupling at the pins, as in the converter rig
VREFH vrefh_source 0 {vrefh}
RREFH vrefh_source vrefh 10
CREFH vrefh 0 100p
VREFL vrefl_source 0 {vrefl}
RREFL vrefl_source vrefl 10
CREFL vrefl 0 100p

* CLOCK
* 24 MHz up to the rising edge that starts the first low-power frame, 6 MHz after it. The edges
* are 0.2 ns, through 50 ohm, and are typed out by meas/power.py.
VCLK clock_source 0 PWL(${clock})
RCLK clock_source clk 50

* ENABLE AND MODE
* EN rises after three clock cycles in reset. LP rises in the last fast frame and is taken at the
* next frame start, so the low-power frames need no discarded frame of their own.
VEN enable_source 0 PWL(${enable})
XENBUF enable_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
VLP lp_source 0 PWL(${mode})
XLPBUF lp_source 0 0 vddd vddd lp sky130_fd_sc_hd__buf_2

* INPUT
* One level at the centre of each quarter of the range in each mode, so the reference charge is
* averaged over codes. Each changes six cycles after the frame before its own starts.
VIN vsource 0 PWL(${input})
RIN vsource vin {rin}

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

.save v(vsource) v(vddd) v(valid) v(xadc.track)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.save i(vdda) i(vddd) i(vrefh) i(vrefl)
.tran ${step} ${stop}

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale

* SUPPLY CURRENTS
* Written at the simulator's own time points, before linearize, so current spikes keep their area
let vdda_current = i(vdda)
let vddd_current = i(vddd)
let vrefh_current = i(vrefh)
let vrefl_current = i(vrefl)
wrdata currents.txt vdda_current vddd_current vrefh_current vrefl_current

* CODES
linearize
let track = v(xadc.track)
let vsource = v(vsource)
let vddd = v(vddd)
let valid = v(valid)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let dout8 = v(dout8)
let dout9 = v(dout9)
wrdata codes.txt vddd valid track vsource dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
.end
