sequence: front-end device voltages and switch settling over conversions at 0.2 V, 0.2 V, 1.6 V, 1.6 V and 0.2 V, and EN falling late in a conversion
.include cells/frontend.spice
.include cells/bootstrap.spice
.include cells/cdac.spice
.include cells/comparator.spice
.include cells/tripref.spice
.include build/logic/sar_logic.spice
.include cells/mahsar.spice
.param tclk = {1/fclk_fast}
.param lplevel = 0

* ENABLE
* After the wake frame, frame k starts at (17.5 + 12 k) clock periods; EN falls in cycle 10 of frame 4, with TOP near 0.9 V and the dummy detached
VEN enable_source 0 PWL(0 0 {3.2*tclk} 0 {3.2*tclk+0.2n} {vdd} {75.7*tclk} {vdd} {75.7*tclk+0.2n} 0)
XENBUF enable_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* INPUT
* 0.2 V in frames 0 and 1, 1.6 V in frames 2 and 3, 0.2 V in frame 4, so each end of the range
* follows itself and the other end. A low input after a low code is the worst DAC return to mid.
VIN vsource 0 PWL(0 0.2
+ {35.5*tclk} 0.2 {35.5*tclk+5n} 1.6
+ {59.5*tclk} 1.6 {59.5*tclk+5n} 0.2)
RIN vsource vin {rin}

.include benches/converter_rig.inc

.tran 0.2n {80*tclk}
.control
set num_threads=1
run
.endc
.include benches/sequence_saves.inc
.end
