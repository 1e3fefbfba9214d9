* frontend_sample: held top-plate error of the front end, with and without the dummy

.include cells/bootstrap.spice
.include cells/frontend.spice
.include cells/cdac.spice
.include cells/comparator.spice
.include cells/tripref.spice

.param period = {1/fclk_fast}
.param frame = {12*period}
.param start = 2n
.param edge = 0.2n
.csparam period = {1/fclk_fast}
.csparam supply = {vdd}

* SUPPLIES
* The DAC and the comparator have a source of their own, so that i(vdda) is the front end's alone.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VLOAD vload 0 {vdd}

* REFERENCES
* Both step by 0.1 V in cycle 10 of the weighing frame, which moves every DAC plate together.
VREFH vrefh_source 0 PWL(0 {vrefh} {start+12*frame+10*period+1n} {vrefh} {start+12*frame+10*period+1.5n} {vrefh+0.1})
RREFH vrefh_source vrefh 10
CREFH vrefh 0 100p
VREFL vrefl_source 0 PWL(0 {vrefl} {start+12*frame+10*period+1n} {vrefl} {start+12*frame+10*period+1.5n} {vrefl+0.1})
RREFL vrefl_source vrefl 10
CREFL vrefl 0 100p

* INPUT
* One warm-up frame at 0.2 V, then 11 inputs in an order that steps both ways across the
* whole range, and a weighing frame at 0.9 V. Each value changes 3 ns after f11, once JOIN and
* the dummy are off.
VSRC source 0 PWL(
+ 0 0.2
+ {start+1*frame-0.5*period+3n} 0.2 {start+1*frame-0.5*period+4n} 1.6
+ {start+2*frame-0.5*period+3n} 1.6 {start+2*frame-0.5*period+4n} 0.2
+ {start+3*frame-0.5*period+3n} 0.2 {start+3*frame-0.5*period+4n} 1.46
+ {start+4*frame-0.5*period+3n} 1.46 {start+4*frame-0.5*period+4n} 0.34
+ {start+5*frame-0.5*period+3n} 0.34 {start+5*frame-0.5*period+4n} 1.32
+ {start+6*frame-0.5*period+3n} 1.32 {start+6*frame-0.5*period+4n} 0.48
+ {start+7*frame-0.5*period+3n} 0.48 {start+7*frame-0.5*period+4n} 1.18
+ {start+8*frame-0.5*period+3n} 1.18 {start+8*frame-0.5*period+4n} 0.62
+ {start+9*frame-0.5*period+3n} 0.62 {start+9*frame-0.5*period+4n} 1.04
+ {start+10*frame-0.5*period+3n} 1.04 {start+10*frame-0.5*period+4n} 0.76
+ {start+11*frame-0.5*period+3n} 0.76 {start+11*frame-0.5*period+4n} 0.9 )
RIN source vin {rin}

* TOP PROBE
* 100 uA into TOP for 5 ns of the main switch's track window in the 1.6 V and 0.2 V frames, from
* 9.5 ns after f0. It is gone 5.3 ns (about 6 time constants at ss, -40 C) before the switch
* opens. In cycle 8 of the weighing frame 10 uA is drawn out of the floating TOP for 10.5 ns
* (105 fC in all), which weighs TOP's whole capacitance.
ITEST 0 top PWL(
+ 0 0
+ {start+1*frame+0.5*period+9.5n} 0 {start+1*frame+0.5*period+10n} 100u
+ {start+1*frame+0.5*period+15n} 100u {start+1*frame+0.5*period+15.5n} 0
+ {start+2*frame+0.5*period+9.5n} 0 {start+2*frame+0.5*period+10n} 100u
+ {start+2*frame+0.5*period+15n} 100u {start+2*frame+0.5*period+15.5n} 0
+ {start+12*frame+8*period+1n} 0 {start+12*frame+8*period+1.5n} -10u
+ {start+12*frame+8*period+11.5n} -10u {start+12*frame+8*period+12n} 0 )

* PHASES
* TRACK r0 to r1, SAMPLE f0 to r1, HOLD r1 to f11, JOIN f1 to f11, STROBE while the clock is
* high in cycles 2 to 11
VCLK clock_src 0 PULSE(0 {vdd} {start} {edge} {edge} {0.5*period-edge} {period})
VTRACK track_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period-edge} {frame})
VSAMPLE sample_src 0 PULSE(0 {vdd} {start+0.5*period} {edge} {edge} {0.5*period-edge} {frame})
VHOLD hold_src 0 PULSE(0 {vdd} {start+period} {edge} {edge} {10.5*period-edge} {frame})
VJOIN join_src 0 PULSE(0 {vdd} {start+1.5*period} {edge} {edge} {10*period-edge} {frame})
VEN en_src 0 {vdd}
VLP lp_src 0 0
XBUFCLK clock_src 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2
XBUFTRACK track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_4
XBUFSAMPLE sample_src 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
XBUFHOLD hold_src 0 0 vddd vddd hold sky130_fd_sc_hd__buf_4
XBUFJOIN join_src 0 0 vddd vddd join sky130_fd_sc_hd__buf_4
XSTROBE clk join 0 0 vddd vddd strobe sky130_fd_sc_hd__and2_1
XBUFEN en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
XBUFLP lp_src 0 0 vddd vddd lp sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
XDUT vin top track sample hold join released vdda 0 frontend

* RELEASED LOAD
* one controller input and its wire
XRELEASED released 0 0 vddd vddd released_input sky130_fd_sc_hd__buf_1
CWRELEASED released 0 8f

* DAC AND COMPARATOR
* The DAC is held at mid, so TOP keeps the sample for the whole frame. The comparator resets and
* strobes as in a conversion, but its join switches stay open. A conversion brings TOP back to
* the trip point before the last decision, and the preamp's gate returns the charge it took from
* TOP at f1. Here TOP stays at the input, so that charge would stay, and it is not linear in the
* input (5.3 mV of spread at tt, schematic). The pedestal and sfdr benches keep it joined.
* Note that at ff, 105 C and 1.62 V the open lvt pfet of the pair leaks a 1.6 V TOP into the
* floating preamp gate (0.87 to 1.45 V over the hold), which no conversion does after f1.
VMIDP mid_p_src 0 0
VMIDN mid_n_src 0 {vdd}
VOPEN open_src 0 0
XBUFMIDP mid_p_src 0 0 vddd vddd dac_p sky130_fd_sc_hd__buf_2
XBUFMIDN mid_n_src 0 0 vddd vddd dac_n sky130_fd_sc_hd__buf_2
XBUFOPEN open_src 0 0 vddd vddd comparator_join sky130_fd_sc_hd__buf_4
XDAC top dac_p dac_p dac_p dac_p dac_p dac_p dac_p dac_p dac_p
+ dac_n dac_n dac_n dac_n dac_n dac_n dac_n dac_n dac_n vrefh vrefl vload 0 cdac
XCOMPARATOR top vtrip track comparator_join strobe en lp decision vload 0 comparator
XTRIPREF vrefh vrefl vtrip 0 tripref
CDECISION decision 0 3f

.control
set num_threads=1
save v(vin) v(top) v(source) i(vdda) v(vrefh) v(vrefl) v(track) v(sample) v(hold) v(join)
+ v(xdut.gate_main) v(xdut.gate_dummy) v(xdut.bottom_main) v(xdut.node_b) v(xdut.aux)
+ v(xdut.drive) v(xdut.drive_b) v(xdut.join_on) v(xdut.join_on_b) v(xdut.track_on) v(xdut.track_b) v(xdut.dummy_on)
+ v(xdut.xbootmain.top) v(xdut.xbootmain.pass_gate) v(xdut.xbootmain.cascode) v(xdut.xbootmain.ground_on) v(xdut.xbootmain.clkon_b)
+ v(xdut.xbootdummy.top) v(xdut.xbootdummy.pass_gate) v(xdut.xbootdummy.cascode) v(xdut.xbootdummy.ground_on) v(xdut.xbootdummy.clkon_b)

let frame = 12*period
let start = 2e-9
let tstop = start + 12*frame + 11*period
tran 0.1n $&tstop 0 0.5n

* HELD ERROR
* Read at the end of cycle 9's clock-low half, where the kick of the latch's strobe and reset
* has decayed
compose inputs values 1.6 0.2 1.46 0.34 1.32 0.48 1.18 0.62 1.04 0.76 0.9
let errors = vector(11)
let k = 0
while k < 11
  let ta = start + (k+1)*frame + 10*period - 5n
  let tb = start + (k+1)*frame + 10*period - 1n
  meas tran held avg v(top) from=$&ta to=$&tb
  let errors[k] = 1000*(held - inputs[k])
  let k = k + 1
end
let mx = mean(inputs)
let me = mean(errors)
let slope = mean((inputs-mx)*(errors-me))/mean((inputs-mx)*(inputs-mx))
let residue = errors - me - slope*(inputs-mx)
let spread = vecmax(residue) - vecmin(residue)
let err_160 = errors[0]
echo "err_160_mv = $&err_160"
let err_020 = errors[1]
echo "err_020_mv = $&err_020"
let err_146 = errors[2]
echo "err_146_mv = $&err_146"
let err_034 = errors[3]
echo "err_034_mv = $&err_034"
let err_132 = errors[4]
echo "err_132_mv = $&err_132"
let err_048 = errors[5]
echo "err_048_mv = $&err_048"
let err_118 = errors[6]
echo "err_118_mv = $&err_118"
let err_062 = errors[7]
echo "err_062_mv = $&err_062"
let err_104 = errors[8]
echo "err_104_mv = $&err_104"
let err_076 = errors[9]
echo "err_076_mv = $&err_076"
let err_090 = errors[10]
echo "err_090_mv = $&err_090"
echo "offset_mv = $&me"
let gain_error = slope/10
echo "gain_error_pct = $&gain_error"
echo "spread_mv = $&spread"

* SWITCH RESISTANCE
let t1 = start + frame + 0.5*period + 9n
let t2 = start + frame + 0.5*period + 15n
meas tran top_a find v(top) at=$&t1
meas tran vin_a find v(vin) at=$&t1
meas tran top_b find v(top) at=$&t2
meas tran vin_b find v(vin) at=$&t2
let ron160 = ((top_b - vin_b) - (top_a - vin_a))/100e-6
let t1 = start + 2*frame + 0.5*period + 9n
let t2 = start + 2*frame + 0.5*period + 15n
meas tran top_a find v(top) at=$&t1
meas tran vin_a find v(vin) at=$&t1
meas tran top_b find v(top) at=$&t2
meas tran vin_b find v(vin) at=$&t2
let ron020 = ((top_b - vin_b) - (top_a - vin_a))/100e-6
echo "ron_020_ohm = $&ron020"
echo "ron_160_ohm = $&ron160"

* TRACK SETTLING
* Error 8 ns after the main switch closes on a full-scale step (0.2 V to 1.6 V)
let t1 = start + frame + 0.5*period + 8n
meas tran top_settle find v(top) at=$&t1
let settle = 1000*(top_settle - 1.6)
echo "settle_8ns_mv = $&settle"

* CAPACITANCE ON TOP
* Read at the ends of the clock-low halves of cycles 7 to 10 of the weighing frame. The 105 fC
* drawn in cycle 8 gives the whole capacitance on TOP, and the 0.1 V reference step in cycle 10
* gives the DAC's share of it. The drift of cycle 9 is taken off both steps, since TOP leaks by
* up to 50 uV a cycle at ff, 105 C.
let t7 = start + 12*frame + 8*period - 1n
let t8 = start + 12*frame + 9*period - 1n
let t9 = start + 12*frame + 10*period - 1n
let t10 = start + 12*frame + 11*period - 1n
meas tran top7 find v(top) at=$&t7
meas tran top8 find v(top) at=$&t8
meas tran top9 find v(top) at=$&t9
meas tran top10 find v(top) at=$&t10
meas tran refh9 find v(vrefh) at=$&t9
meas tran refh10 find v(vrefh) at=$&t10
meas tran refl9 find v(vrefl) at=$&t9
meas tran refl10 find v(vrefl) at=$&t10
let drift = top9 - top8
let total = 105e-15/((top7 - top8) + drift)
let ratio = ((top10 - top9) - drift)/((refh10 - refh9 + refl10 - refl9)/2)
let dac = ratio*total
let parasitic = 1e15*(total - dac)
let dac_pf = dac*1e12
echo "dac_pf = $&dac_pf"
echo "top_parasitic_ff = $&parasitic"

* GATE FALL
* Time constant of the main gate's fall, from the 80 % and 20 % crossings of the 1.6 V frame
let tr0 = start + frame + period - 1n
meas tran gate_high find v(xdut.gate_main) at=$&tr0
let g80 = 0.8*gate_high
let g20 = 0.2*gate_high
meas tran t80 when v(xdut.gate_main)=$&g80 fall=1 from=$&tr0
meas tran t20 when v(xdut.gate_main)=$&g20 fall=1 from=$&tr0
let tau = 1e9*(t20 - t80)/ln(4)
echo "gate_high_v = $&gate_high"
echo "gate_tau_ns = $&tau"

* SUPPLY POWER
* Average over the 1.6 V and 0.2 V frames
let ta = start + frame
let tb = start + 3*frame
meas tran supply_current avg i(vdda) from=$&ta to=$&tb
let power = -1e6*supply_current*supply
echo "power_uw = $&power"

* DEVICE STRESS
* Largest voltage across any terminal pair of the 1.8 V devices of the front end, over the 11
* measured frames (the first 1.6 V frame follows 0.2 V, and a 0.2 V frame follows it). Gate-to-bulk
* is left out for switches whose gate is boosted while their channel is on.
let window = (time ge (start + frame)) * (time le (start + 12*frame))
define larger(a, b) (a + b + abs(a - b))/2
define pair(a, b) vecmax(abs(a - b)*window)
define mosfet(d, g, s, b) larger(larger(larger(pair(g, s), pair(g, d)), larger(pair(d, s), pair(d, b))), larger(pair(s, b), pair(g, b)))
define boosted(d, g, s, b) larger(larger(larger(pair(g, s), pair(g, d)), larger(pair(d, s), pair(d, b))), pair(s, b))
let stress = boosted(v(vin), v(xdut.gate_main), v(top), 0)
let stress = larger(stress, boosted(v(vin), v(xdut.gate_main), v(xdut.bottom_main), 0))
let stress = larger(stress, boosted(v(top), v(xdut.gate_dummy), v(top), 0))
let stress = larger(stress, mosfet(v(vin), v(xdut.track_on), v(xdut.aux), 0))
let stress = larger(stress, mosfet(v(vin), v(xdut.track_b), v(xdut.aux), supply))
let stress = larger(stress, mosfet(v(xdut.node_b), v(xdut.drive), v(xdut.aux), 0))
let stress = larger(stress, mosfet(v(xdut.node_b), v(xdut.drive_b), v(xdut.aux), supply))
let stress = larger(stress, mosfet(v(xdut.node_b), v(xdut.join_on), v(top), 0))
let stress = larger(stress, mosfet(v(xdut.node_b), v(xdut.join_on_b), v(top), supply))
let stress = larger(stress, mosfet(v(xdut.bottom_main), v(xdut.xbootmain.ground_on), 0, 0))
let stress = larger(stress, mosfet(v(xdut.xbootmain.pass_gate), v(sample), supply, supply))
let stress = larger(stress, mosfet(v(xdut.xbootmain.pass_gate), v(sample), v(xdut.bottom_main), 0))
let stress = larger(stress, boosted(v(xdut.xbootmain.pass_gate), v(xdut.gate_main), v(xdut.bottom_main), 0))
let stress = larger(stress, mosfet(v(xdut.xbootmain.cascode), v(xdut.xbootmain.clkon_b), 0, 0))
let stress = larger(stress, mosfet(v(xdut.node_b), v(xdut.xbootdummy.ground_on), 0, 0))
let stress = larger(stress, mosfet(v(xdut.xbootdummy.pass_gate), v(xdut.dummy_on), supply, supply))
let stress = larger(stress, mosfet(v(xdut.xbootdummy.pass_gate), v(xdut.dummy_on), v(xdut.node_b), 0))
let stress = larger(stress, boosted(v(xdut.xbootdummy.pass_gate), v(xdut.gate_dummy), v(xdut.node_b), 0))
let stress = larger(stress, mosfet(v(xdut.xbootdummy.cascode), v(xdut.xbootdummy.clkon_b), 0, 0))
echo "stress_max_v = $&stress"

* WITHOUT THE DUMMY
* HOLD stays low, so the dummy stays off and node B stays grounded. The weighing frame is not run.
alter @vhold[pulse] = [ 0 0 2e-9 0.2e-9 0.2e-9 1e-9 1e-6 ]
let tstop = start + 11*frame + 10*period
tran 0.1n $&tstop 0 0.5n
compose inputs values 1.6 0.2 1.46 0.34 1.32 0.48 1.18 0.62 1.04 0.76 0.9
let mx = mean(inputs)
let errors = vector(11)
let k = 0
while k < 11
  let ta = start + (k+1)*frame + 10*period - 5n
  let tb = start + (k+1)*frame + 10*period - 1n
  meas tran held avg v(top) from=$&ta to=$&tb
  let errors[k] = 1000*(held - inputs[k])
  let k = k + 1
end
let me = mean(errors)
let slope = mean((inputs-mx)*(errors-me))/mean((inputs-mx)*(inputs-mx))
let residue = errors - me - slope*(inputs-mx)
let spread = vecmax(residue) - vecmin(residue)
echo "nodummy_offset_mv = $&me"
echo "nodummy_spread_mv = $&spread"
.endc

.end
