* ----------------------------------------------------------------------------
* integrator2_loop.cir   integrator 2 with its source and quantizer load
* ----------------------------------------------------------------------------
.include ../spice/integrator2.spice

* supply, common mode and the bias cell
vsupply vdd         0 {vdd}
vvcm    vcm_source  0 0.9
rvcm    vcm_source  vcm 50
xbias   vdd 0 spare_ccia spare_ota1 ibias_ota2 spare_phase bias

* integrator 1 output, 1.5 kOhm per side as near 25 MHz
vint1   int1_source 0 0.9
rint1p  int1_source int1_outp 1.5k
rint1n  int1_source int1_outn 1.5k

* An integrator has no DC feedback, so it gets vcm plus or minus half its
* output through 1e9 H, open at every frequency of the sweep. The 1 F
* couplers keep the source out of that DC path.
ccouplep int1_outp inp 1
ccouplen int1_outn inn 1
edcp    dcp 0 vol='v(vcm) + (v(outp) - v(outn)) / 2'
edcn    dcn 0 vol='v(vcm) - (v(outp) - v(outn)) / 2'
ldcp    dcp inp 1e9
ldcn    dcn inn 1e9
xdut    vdd 0 inp inn outp outn vcm ibias_ota2 0 integrator2

* StrongARM input pair (W 2 um, L 0.3 um) and its wiring, estimated
cquantp outp 0 20f
cquantn outn 0 20f
