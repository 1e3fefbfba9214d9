sequence: device voltages and switch settling over conversions at 0.2, 0.2, 1.6 and 0.2 V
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
* After the wake frame, frame k starts at (17.5 + 12 k) clock periods.
VEN enable_source 0 PWL(0 0 {3.2*tclk} 0 {3.2*tclk+0.2n} {vdd})
XENBUF enable_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* INPUT
* 0.2 V in the discarded frame 0 and in frame 1, so a low input follows a low code, then the full-scale
* steps to 1.6 V for frame 2 and back to 0.2 V for frame 3, each in cycle 6 of the frame before. The run
* ends once frame 3 has sampled and taken its first decision.
VIN vsource 0 PWL(0 0.2
+ {35.5*tclk} 0.2 {35.5*tclk+5n} 1.6
+ {47.5*tclk} 1.6 {47.5*tclk+5n} 0.2)
RIN vsource vin {rin}

.include benches/converter_rig.inc

.tran {tclk/20} {56.5*tclk}
.control
set num_threads=1
run
.endc
.include benches/sequence_saves.inc
.end
