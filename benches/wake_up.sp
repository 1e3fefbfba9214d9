comparator wake-up: hold cap and VTRIP start at 0 V, EN rises a stated time after the supplies
.include ../cells/comparator.spice
.include ../cells/tripref.spice

* Every node starts at 0 V (uic), so the comparator's hold cap is empty when VDDA rises.
* VDDA and the references ramp up in tramp with EN low. EN rises twake after the ramp,
* the settling time the datasheet asks for, and fast-mode frames follow.
.param tck={1/fclk_fast}
.param edge=0.2n
.param tramp=1u
.param twake=4u
.param ten={tramp+twake}
* first TRACK rise: two synchroniser edges, then the wake frame
.param tf0={ten+14*tck}
.param tframe={12*tck}

* SUPPLY AND REFERENCES
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
VREFH refh_source 0 pwl(0 0 {tramp} {vrefh})
VREFL refl_source 0 pwl(0 0 {tramp} {vrefl})
RREFH refh_source vrefh 10
RREFL refl_source vrefl 10
Xtripref vrefh vrefl vtrip 0 tripref

* TOP DRIVE
* mid-range input through the input resistance onto a DAC-sized load
VTOP top_source 0 pwl(0 0 {tramp} {(vrefh+vrefl)/2})
RTOP top_source top {rin}
XDAC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XDAC2 top 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* FRAME
* The logic's frame after EN rises, from standard cells: TRACK r0 to r1,
* JOIN f1 to f11, STROBE while the clock is high in cycles 2 to 11.
VEN en_source 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
VCLK clock_source 0 pulse(0 {vdd} {tf0} {edge} {edge} {tck/2-edge} {tck})
VTRACK track_source 0 pulse(0 {vdd} {tf0} {edge} {edge} {tck-edge} {tframe})
VJOIN join_source 0 pulse(0 {vdd} {tf0+1.5*tck} {edge} {edge} {10*tck-edge} {tframe})
VLP lp_source 0 0
XBCLK clock_source 0 0 vdda vdda clk sky130_fd_sc_hd__clkbuf_2
XBTRACK track_source 0 0 vdda vdda track sky130_fd_sc_hd__buf_2
XBJOIN join_source 0 0 vdda vdda join sky130_fd_sc_hd__buf_2
XSTROBE clk join 0 0 vdda vdda strobe sky130_fd_sc_hd__and2_1
XBEN en_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
XBLP lp_source 0 0 vdda vdda lp sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xcomp top vtrip track join strobe en lp out vdda 0 comparator

* frame timing as nodes, for the reading below
VF0 f0 0 {tf0}
VTF tf 0 {tframe}
VTCK tckn 0 {tck}

.save v(vtrip) v(xcomp.inn) v(f0) v(tf) v(tckn)
.tran 1n {tf0+5*tframe} 0 2n uic

.control
set num_threads=1
run

* HELD REFERENCE
* The hold cap carries VTRIP into each frame from TRACK falling. Its value just before each
* strobe of frame 1 (the first frame kept) is compared with the same strobe of frame 4, by
* which time every wake-up transient has decayed; the per-frame kick that both share is part
* of the comparator's offset, not of wake-up.
let f0 = v(f0)[0]
let tf = v(tf)[0]
let tck = v(tckn)[0]
let worst = 0
let first = 0
let k = 2
repeat 10
  let t1 = f0 + tf + k*tck - 0.5e-9
  let t4 = f0 + 4*tf + k*tck - 0.5e-9
  let t0 = f0 + k*tck - 0.5e-9
  let i1 = length(time) - mean(time ge t1)*length(time)
  let i4 = length(time) - mean(time ge t4)*length(time)
  let i0 = length(time) - mean(time ge t0)*length(time)
  let e1 = abs(v(xcomp.inn)[i1] - v(xcomp.inn)[i4])
  let e0 = abs(v(xcomp.inn)[i0] - v(xcomp.inn)[i4])
  if e1 gt worst
    let worst = e1
  end
  if e0 gt first
    let first = e0
  end
  let k = k + 1
end
let trip_error_mv = 1000*worst
let first_frame_error_mv = 1000*first
let vtrip_v = v(xcomp.inn)[i4]
print trip_error_mv first_frame_error_mv vtrip_v
.endc
.end
