model_dac: drawn capacitance of every DAC half-unit, controls at mid
.include cells/cdac.spice

* The bench gives this deck a header with the corner's mismatch section on and a seed of its own.
VDDA vdda 0 {vdd}
VREFH vrefh 0 {vrefh}
VREFL vrefl 0 {vrefl}
VP p 0 0
VN n 0 {vdd}
XDAC top p p p p p p p p p n n n n n n n n n vrefh vrefl vdda 0 cdac
VTOP top 0 {(vrefh+vrefl)/2}

.control
set num_threads=1
op
* CAPACITANCES
.endc
.end
