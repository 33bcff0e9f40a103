* ----------------------------------------------------------------------------
* model_passives.cir   loop-filter resistors and capacitors at the corner
* ----------------------------------------------------------------------------
* Each device of integrators 1 and 2 as drawn in their netlists, driven alone
* so the corner's sheet resistance and capacitance come straight out.

vr1  r1a  0  dc 1
xr1  r1a  0  0  sky130_fd_pr__res_high_po_0p35 L=200.05 mult=1 m=1
vr2  r2a  0  dc 1
xr2  r2a  0  0  sky130_fd_pr__res_high_po_0p35 L=401 mult=1 m=1
vrz  rza  0  dc 1
xrz  rza  0  0  sky130_fd_pr__res_high_po_0p35 L=108.7 mult=1 m=1

vc1  c1a  0  dc 0 ac 1
xc1  c1a  0  sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1
vc2  c2a  0  dc 0 ac 1
xc2  c2a  0  sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1

.control
op
let r1_kohm = -1e-3 / i(vr1)
let r2_kohm = -1e-3 / i(vr2)
let rz_kohm = -1e-3 / i(vrz)
ac lin 1 1meg 1meg
let c1_pf = 1e12 * abs(imag(i(vc1))) / (2 * pi * 1e6)
let c2_pf = 1e12 * abs(imag(i(vc2))) / (2 * pi * 1e6)
let r1c1_ns = op1.r1_kohm * c1_pf
let r2c2_ns = op1.r2_kohm * c2_pf
let rz_over_r2 = op1.rz_kohm / op1.r2_kohm
echo r1c1_ns = $&r1c1_ns
echo r2c2_ns = $&r2c2_ns
echo rz_over_r2 = $&rz_over_r2
.endc
