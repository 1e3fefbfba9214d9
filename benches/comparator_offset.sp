comparator input-referred offset, fast and low-power modes
.include ../cells/comparator.spice
.include ../cells/tripref.spice

* fast = 1 selects the fast clock with LP low, fast = 0 the low-power clock with LP high.
* TOP sits at the nominal trip point plus level for the whole frame.
.param fast=1 level=0
.param tck={fast/fclk_fast + (1 - fast)/fclk_low}
.param edge=0.2n

* SUPPLY AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh_source 0 {vrefh}
VREFL refl_source 0 {vrefl}
RREFH refh_source vrefh 10
RREFL refl_source vrefl 10
CREFH vrefh 0 100p
CREFL vrefl 0 100p
Xtripref vrefh vrefl vtrip 0 tripref

* TOP DRIVE
* The offset is taken from the nominal trip point, (VREFH + VREFL)/2, which is where the DAC walks
* TOP to. VTRIP's own error, and whatever the frame does to it, then counts in the offset, as it
* does in a conversion. TOP is driven through the input resistance onto 2.71 pF of MIM held at mid,
* half on each reference, which is the DAC's load without its 1024 units and their drivers.
VTOP top_source 0 {(vrefh+vrefl)/2+level}
RTOP top_source top {rin}
XCHIGH1 top vrefh sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCHIGH2 top vrefh sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCLOW1 top vrefl sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
XCLOW2 top vrefl sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

* FRAME
* one conversion frame from r0, built at the pins of standard-cell buffers
VTRACK track_source 0 pwl(0 {vdd} {tck} {vdd} {tck+edge} 0)
VJOIN join_source 0 pwl(0 0 {1.5*tck} 0 {1.5*tck+edge} {vdd})
VSTROBE strobe_source 0 pulse(0 {vdd} {2*tck} {edge} {edge} {tck/2-edge} {tck})
VEN en_source 0 {vdd}
VLP lp_source 0 {(1-fast)*vdd}
XBTRACK track_source 0 0 vdda vdda track sky130_fd_sc_hd__buf_2
XBJOIN join_source 0 0 vdda vdda join sky130_fd_sc_hd__buf_2
XBSTROBE strobe_source 0 0 vdda vdda strobe sky130_fd_sc_hd__buf_2
XBEN en_source 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
XBLP lp_source 0 0 vdda vdda lp sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xcomp top vtrip track join strobe en lp out vdda 0 comparator
XFLOP 0 out 0 0 vdda vdda out_flop sky130_fd_sc_hd__dfxtp_1

* clock period as a node, for the search below
VPERIOD period 0 {tck}

.save v(vdda) v(out) v(top) v(vtrip) v(period) v(xcomp.prep) v(xcomp.pren) v(xcomp.inp) v(xcomp.inn)
* The step limit follows the clock: 0.52 ns in fast mode, 2.1 ns in low-power mode, where the frame is
* four times longer. One sample at tt gave the same flip points with 0.5 ns in both modes, in 77% of the time.
.tran 0.1n {11.5*tck+1n} 0 {tck/80}

.control
set num_threads=1

* SEARCH
* The offset is the flip point at the last strobe of a frame (cycle 11), after nine strobes have
* fired. The first strobe follows no latch reset and flips about 0.3 mV lower at ss, so a staircase
* across the frame has no single flip point. Each run holds one level and asks only the last decision.
* Ten halvings of a 25.6 mV window leave a 25 uV bracket, and the offset is its midpoint.
* Vectors do not outlive a run, so the bracket is carried in shell variables, in whole 25 uV
* units to avoid rounding.
foreach fast 1 0
  set low = -512
  set high = 512
  set trial = 1
  repeat 10
    let middle = ($low + $high)/2
    let volts = 25e-6*middle
    set middle = "$&middle"
    set level = "$&volts"
    alterparam fast = $fast
    alterparam level = $level
    reset
    run
    let tck = v(period)[0]
    let half = v(vdda)[0]/2
    let read = length(time) - mean(time ge 11.5*tck)*length(time)
    let before = length(time) - mean(time ge (11*tck - 0.5e-9))*length(time)
    if v(out)[read] gt half
      set high = $middle
    else
      set low = $middle
    end

    * gain from trials 4 and 5, 0.8 mV apart and within 1.6 mV of the flip
    let pre = v(xcomp.prep)[before] - v(xcomp.pren)[before]
    let in = v(xcomp.inp)[before] - v(xcomp.inn)[before]
    if $trial eq 4
      set pre4 = "$&pre"
      set in4 = "$&in"
    end
    if $trial eq 5
      set pre5 = "$&pre"
      set in5 = "$&in"
    end
    let next = $trial + 1
    set trial = "$&next"
  end

  if $high eq 512
    echo "flip point outside the search window"
    quit 1
  end
  if $low eq -512
    echo "flip point outside the search window"
    quit 1
  end
  if $fast eq 1
    let offset_fast_mv = 12.5e-3*($low + $high)
    let preamp_gain_fast = ($pre5 - $pre4)/($in5 - $in4)
    print offset_fast_mv preamp_gain_fast
  else
    let offset_low_mv = 12.5e-3*($low + $high)
    let preamp_gain_low = ($pre5 - $pre4)/($in5 - $in4)
    print offset_low_mv preamp_gain_low
  end
end
.endc
.end
