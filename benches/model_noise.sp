model_noise: comparator input-referred noise in its conversion state, and the trip point
.include cells/comparator.spice
.include cells/tripref.spice

* SOLVER
* KLU breaks .noise, and the sign-off options select it for the transient benches, so this run goes
* back to Sparse 1.3. It must be an .option line of its own after the header's: within one line,
* ngspice keeps KLU.
.option sparse

* SUPPLY AND REFERENCES
VDDA vdda 0 {vdd}
VREFH refh_source 0 {vrefh}
VREFL refl_source 0 {vrefl}
RREFH refh_source vrefh 10
RREFL refl_source vrefl 10
XTRIPREF vrefh vrefl vtrip 0 tripref

* CONVERSION STATE
* TOP joined to the preamp, TRACK low, the latch in reset between strobes, fast mode.
VTOP top 0 dc {(vrefh+vrefl)/2} ac 1
VTRACK track 0 0
VJOIN join 0 {vdd}
VSTROBE strobe 0 0
VEN en 0 {vdd}
VLP lp 0 0
XCOMP top vtrip track join strobe en lp out vdda 0 comparator

* The reference side floats on its hold cap during conversion, so a noiseless 1 Gohm to VTRIP
* gives it an operating point. Its corner at 0.14 kHz lies below the band.
RHOLD xcomp.inn vtrip 1G noisy=0
.nodeset v(xcomp.wait)=0

* POLY NOISE CHECK
* A res_high_po into 1 pF must give about kT/C, because the kit's poly resistors can lose their
* noise in ngspice and the preamp's loads are of that kind.
VCHECK check_source 0 dc 0 ac 1
XRCHECK check_source check 0 sky130_fd_pr__res_high_po w=0.69 l=101
CCHECK check 0 1p

.control
set num_threads=1
op
let vtrip_v = v(vtrip)
let reset_v = v(xcomp.rst)
print vtrip_v reset_v

ac lin 1 1k 1k
let preamp_gain = abs(v(xcomp.prep) - v(xcomp.pren))
print preamp_gain

* Integrated from 1 kHz to 10 GHz; above 10 GHz the preamp adds under 1%.
noise v(xcomp.prep, xcomp.pren) vtop dec 20 1k 10G
setplot noise2
let preamp_noise = onoise_total
print preamp_noise

noise v(check) vcheck dec 10 1 100G
setplot noise4
let check_noise = onoise_total
print check_noise
.endc
.end
