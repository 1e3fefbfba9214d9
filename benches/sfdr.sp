sfdr: sampled sine at 0.969 MHz, -0.5 dBFS, fast-mode timing, DAC forced to each sample's code
.include cells/frontend.spice
.include cells/bootstrap.spice
.include cells/cdac.spice
.include cells/comparator.spice
.include cells/tripref.spice

.param tclk = {1/fclk_fast}

* INPUT AND FORCED CODES
.include benches/sfdr_stimulus.inc
RIN vsource vin {rin}

.include benches/sampler_rig.inc

.save v(top) v(vdda) v(dacp8) v(dacp7) v(dacp6) v(dacp5) v(dacp4) v(dacp3) v(dacp2) v(dacp1) v(dacp0)
.tran {tclk/40} {816*tclk}
.csparam period = {tclk}

.control
set num_threads=1
run

* TOP is read at the end of cycle 9's clock-low half, clear of the latch's kickback.
echo "frame held supply dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0" > sfdr.txt
let frame = 0
while frame < 68
  let held_from = (11 + 12 * frame) * period - 5e-9
  let held_to = (11 + 12 * frame) * period - 1e-9
  meas tran held avg v(top) from=$&held_from to=$&held_to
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
  echo "$&frame $&held $&supply $&p8 $&p7 $&p6 $&p5 $&p4 $&p3 $&p2 $&p1 $&p0" >> sfdr.txt
  let frame = frame + 1
end
.endc
.end
