sequence_high: device voltages over conversions at 1.6, 1.6 and 0.2 V, and EN falling late in the last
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
* After the wake frame, frame k starts at (17.5 + 12 k) clock periods. EN falls in cycle 10 of frame 2,
* with TOP near 0.9 V and the dummy detached.
VEN enable_source 0 PWL(0 0 {3.2*tclk} 0 {3.2*tclk+0.2n} {vdd} {51.7*tclk} {vdd} {51.7*tclk+0.2n} 0)
XENBUF enable_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* INPUT
* 1.6 V in the discarded frame 0 and in frame 1, so a high input follows a high code, then 0.2 V from
* cycle 6 of frame 1, so frame 2 takes a low input after a high code.
VIN vsource 0 PWL(0 1.6 {35.5*tclk} 1.6 {35.5*tclk+5n} 0.2)
RIN vsource vin {rin}

.include benches/converter_rig.inc

.tran {tclk/20} {54*tclk}
.control
set num_threads=1
run
.endc
.include benches/sequence_saves.inc
.end
