pedestal: top-plate error over 11 DC inputs at fast-mode timing, DAC forced to each input's code
.include cells/frontend.spice
.include cells/bootstrap.spice
.include cells/cdac.spice
.include cells/comparator.spice
.include cells/tripref.spice

.param tclk = {1/fclk_fast}
.param vin = 0.2
.param lsb = {(vrefh-vrefl)/1024}
.param code = {min(max(floor((vin-vrefl)/lsb), 0), 1023)}
.param d9 = {floor(code/512) - 2*floor(code/1024)}
.param d8 = {floor(code/256) - 2*floor(code/512)}
.param d7 = {floor(code/128) - 2*floor(code/256)}
.param d6 = {floor(code/64) - 2*floor(code/128)}
.param d5 = {floor(code/32) - 2*floor(code/64)}
.param d4 = {floor(code/16) - 2*floor(code/32)}
.param d3 = {floor(code/8) - 2*floor(code/16)}
.param d2 = {floor(code/4) - 2*floor(code/8)}
.param d1 = {floor(code/2) - 2*floor(code/4)}
* frame 0 charges the bootstraps, frame 1 is measured; r(k) of frame f is at (1 + 12 f + k) tclk
.param tforce = {15.5*tclk}
.param ttoggle = {23*tclk}
.param tend = {24*tclk}

* INPUT
VIN vsource 0 {vin}
RIN vsource vin {rin}

* FORCED CODE
* Both halves of split bit k take decision k+1. DACP8 flips at r10, after the held value is read,
* to gauge the DAC's reach.
VP8 p8_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d9} {ttoggle} {vdd*d9} {ttoggle+0.2n} {vdd*(1-d9)})
VP7 p7_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d8})
VP6 p6_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d7})
VP5 p5_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d6})
VP4 p4_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d5})
VP3 p3_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d4})
VP2 p2_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d3})
VP1 p1_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d2})
VP0 p0_source 0 PWL(0 0 {tforce} 0 {tforce+0.2n} {vdd*d1})
VN8 n8_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d9})
VN7 n7_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d8})
VN6 n6_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d7})
VN5 n5_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d6})
VN4 n4_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d5})
VN3 n3_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d4})
VN2 n2_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d3})
VN1 n1_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d2})
VN0 n0_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+0.2n} {vdd*d1})
.include benches/sampler_rig.inc

.save v(top) v(vin) v(vdda) v(dacp8) v(dacp7) v(dacp6) v(dacp5) v(dacp4) v(dacp3) v(dacp2) v(dacp1) v(dacp0)
.tran 0.5n {tend}

* READING
* TOP is read at the ends of the clock-low halves of cycles 9 and 10. The latch's strobe and reset
* kick TOP through the join switches by up to 0.7 mV, which takes about 15 ns to decay.
.csparam held_from = {23*tclk-5n}
.csparam held_to = {23*tclk-1n}
.csparam toggled_from = {24*tclk-5n}
.csparam toggled_to = {24*tclk-1n}

.control
set num_threads=1
shell rm -f pedestal.txt
echo "input pin held toggled supply dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0" > pedestal.txt
foreach input 0.2 0.34 0.48 0.62 0.76 0.9 1.04 1.18 1.32 1.46 1.6
  alterparam vin = $input
  reset
  run
  meas tran held avg v(top) from=$&held_from to=$&held_to
  meas tran toggled avg v(top) from=$&toggled_from to=$&toggled_to
  meas tran pin find v(vin) at=$&held_to
  meas tran supply find v(vdda) at=$&held_to
  meas tran p8 find v(dacp8) at=$&held_to
  meas tran p7 find v(dacp7) at=$&held_to
  meas tran p6 find v(dacp6) at=$&held_to
  meas tran p5 find v(dacp5) at=$&held_to
  meas tran p4 find v(dacp4) at=$&held_to
  meas tran p3 find v(dacp3) at=$&held_to
  meas tran p2 find v(dacp2) at=$&held_to
  meas tran p1 find v(dacp1) at=$&held_to
  meas tran p0 find v(dacp0) at=$&held_to
  echo "$input $&pin $&held $&toggled $&supply $&p8 $&p7 $&p6 $&p5 $&p4 $&p3 $&p2 $&p1 $&p0" >> pedestal.txt
end
.endc
.end
