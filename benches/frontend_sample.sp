* frontend_sample: held top-plate error of the front end, with and without the dummy

.include cells/bootstrap.spice
.include cells/frontend.spice

.param period = {1/fclk_fast}
.param frame = {12*period}
.param start = 2n
.param edge = 0.2n
.csparam period = {1/fclk_fast}
.csparam supply = {vdd}

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
* The plate steps by 0.1 V in the last frame, after the f10 sample, to weigh the capacitance
* that TOP carries besides the DAC
VMID plate 0 PWL(0 0.9 {start+11*frame+10.5*period+2n} 0.9 {start+11*frame+10.5*period+2.5n} 1.0)

* INPUT
* One warm-up frame at 0.2 V, then 11 inputs in an order that steps both ways across the
* whole range. Each value changes 3 ns after f11, once JOIN and the dummy are off.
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

* RESISTANCE PROBE
* 100 uA into TOP for 18 ns of the track phase in the 1.6 V and 0.2 V frames. It is gone
* 7 ns (about 8 time constants at ss, -40 C) before the switch opens.
ITEST 0 top PWL(
+ 0 0
+ {start+1*frame+16n} 0 {start+1*frame+16.5n} 100u {start+1*frame+34n} 100u {start+1*frame+34.5n} 0
+ {start+2*frame+16n} 0 {start+2*frame+16.5n} 100u {start+2*frame+34n} 100u {start+2*frame+34.5n} 0 )

* PHASES
VTRACK track_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period-edge} {frame})
VHOLD hold_src 0 PULSE(0 {vdd} {start+period} {edge} {edge} {10.5*period-edge} {frame})
VJOIN join_src 0 PULSE(0 {vdd} {start+1.5*period} {edge} {edge} {10*period-edge} {frame})
XBUFTRACK track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_4
XBUFHOLD hold_src 0 0 vddd vddd hold sky130_fd_sc_hd__buf_4
XBUFJOIN join_src 0 0 vddd vddd join sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
XDUT vin top track hold join vdda 0 frontend

* DAC STAND-IN
* 2.71 pF of MIM in four pieces, bottom plates at mid-range
XCDAC1 top plate sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCDAC2 top plate sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCDAC3 top plate sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCDAC4 top plate sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

* DAC STAND-IN REFERENCE
* The same four capacitors stepped alone, to read their value at the corner
VREF reference 0 PWL(0 0.9 {start+11*frame+10.5*period+2n} 0.9 {start+11*frame+10.5*period+2.5n} 1.0)
XCREF1 reference 0 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCREF2 reference 0 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCREF3 reference 0 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCREF4 reference 0 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

.control
set num_threads=1
save v(vin) v(top) v(source) i(vdda) i(vref) v(track) v(hold) v(join)
+ v(xdut.gate_main) v(xdut.gate_dummy) v(xdut.bottom_main) v(xdut.node_b) v(xdut.aux)
+ v(xdut.drive) v(xdut.drive_b) v(xdut.join_on) v(xdut.join_on_b) v(xdut.track_on) v(xdut.track_b) v(xdut.dummy_on)
+ v(xdut.xbootmain.top) v(xdut.xbootmain.pass_gate) v(xdut.xbootmain.cascode) v(xdut.xbootmain.ground_on) v(xdut.xbootmain.clkon_b)
+ v(xdut.xbootdummy.top) v(xdut.xbootdummy.pass_gate) v(xdut.xbootdummy.cascode) v(xdut.xbootdummy.ground_on) v(xdut.xbootdummy.clkon_b)

let frame = 12*period
let start = 2e-9
let tstop = start + 12*frame
tran 0.1n $&tstop 0 0.5n

* HELD ERROR AT F10
compose inputs values 1.6 0.2 1.46 0.34 1.32 0.48 1.18 0.62 1.04 0.76 0.9
let errors = vector(11)
let k = 0
while k < 11
  let tsample = start + (k+1)*frame + 10.5*period
  meas tran held find v(top) at=$&tsample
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
let t1 = start + frame + 15n
let t2 = start + frame + 33n
meas tran top_a find v(top) at=$&t1
meas tran vin_a find v(vin) at=$&t1
meas tran top_b find v(top) at=$&t2
meas tran vin_b find v(vin) at=$&t2
let ron160 = ((top_b - vin_b) - (top_a - vin_a))/100e-6
let t1 = start + 2*frame + 15n
let t2 = start + 2*frame + 33n
meas tran top_a find v(top) at=$&t1
meas tran vin_a find v(vin) at=$&t1
meas tran top_b find v(top) at=$&t2
meas tran vin_b find v(vin) at=$&t2
let ron020 = ((top_b - vin_b) - (top_a - vin_a))/100e-6
echo "ron_020_ohm = $&ron020"
echo "ron_160_ohm = $&ron160"

* TRACK SETTLING
* Error 8 ns into the track phase after a full-scale step (0.2 V to 1.6 V)
let t1 = start + frame + 8n
meas tran top_settle find v(top) at=$&t1
let settle = 1000*(top_settle - 1.6)
echo "settle_8ns_mv = $&settle"

* CAPACITANCE ON TOP
* TOP follows a plate step by C_DAC/(C_DAC + C_TOP) while the dummy network is joined.
let t1 = start + 11*frame + 10.5*period + 1n
let t2 = start + 11*frame + 10.5*period + 12n
meas tran top_before find v(top) at=$&t1
meas tran top_after find v(top) at=$&t2
meas tran charge integ i(vref) from=$&t1 to=$&t2
let dac = -charge/0.1
let ratio = (top_after - top_before)/0.1
let parasitic = 1e15*dac*(1/ratio - 1)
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
* Largest voltage across any terminal pair of the 1.8 V devices of the front end, from the
* first 1.6 V frame on (it follows 0.2 V, and a 0.2 V frame follows it). Gate-to-bulk is left
* out for switches whose gate is boosted while their channel is on.
let window = time ge (start + frame)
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
let stress = larger(stress, mosfet(v(xdut.xbootmain.pass_gate), v(track), supply, supply))
let stress = larger(stress, mosfet(v(xdut.xbootmain.pass_gate), v(track), v(xdut.bottom_main), 0))
let stress = larger(stress, boosted(v(xdut.xbootmain.pass_gate), v(xdut.gate_main), v(xdut.bottom_main), 0))
let stress = larger(stress, mosfet(v(xdut.xbootmain.cascode), v(xdut.xbootmain.clkon_b), 0, 0))
let stress = larger(stress, mosfet(v(xdut.node_b), v(xdut.xbootdummy.ground_on), 0, 0))
let stress = larger(stress, mosfet(v(xdut.xbootdummy.pass_gate), v(xdut.dummy_on), supply, supply))
let stress = larger(stress, mosfet(v(xdut.xbootdummy.pass_gate), v(xdut.dummy_on), v(xdut.node_b), 0))
let stress = larger(stress, boosted(v(xdut.xbootdummy.pass_gate), v(xdut.gate_dummy), v(xdut.node_b), 0))
let stress = larger(stress, mosfet(v(xdut.xbootdummy.cascode), v(xdut.xbootdummy.clkon_b), 0, 0))
echo "stress_max_v = $&stress"

* WITHOUT THE DUMMY
* HOLD stays low, so the dummy stays off and node B stays grounded.
alter @vhold[pulse] = [ 0 0 2e-9 0.2e-9 0.2e-9 1e-9 1e-6 ]
tran 0.1n $&tstop 0 0.5n
compose inputs values 1.6 0.2 1.46 0.34 1.32 0.48 1.18 0.62 1.04 0.76 0.9
let mx = mean(inputs)
let errors = vector(11)
let k = 0
while k < 11
  let tsample = start + (k+1)*frame + 10.5*period
  meas tran held find v(top) at=$&tsample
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
