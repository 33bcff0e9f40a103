* ----------------------------------------------------------------------------
* integrator1_loop.cir   integrator 1 loaded by integrator 2, chop static
* ----------------------------------------------------------------------------
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* supply, common mode and the bias cell
vsupply vdd         0 {vdd}
vvcm    vcm_source  0 0.9
rvcm    vcm_source  vcm 50
xbias   vdd 0 spare_ccia ibias_ota1 ibias_ota2 spare_phase bias

* choppers held in the chop phase
vchop   chop_source  0 {vdd}
rchop   chop_source  chop 100
vchopb  chopb_source 0 0
rchopb  chopb_source chopb 100

* CCIA output, 300 Ohm like its output chopper
vccia   ccia_source 0 0.9
rcciap  ccia_source ccia_outp 300
rccian  ccia_source ccia_outn 300

* An integrator has no DC feedback, so each one gets vcm plus or minus half
* its output through 1e9 H, open at every frequency of the sweep. The 1 F
* couplers keep the sources out of that DC path.
ccouplep ccia_outp inp 1
ccouplen ccia_outn inn 1
edc1p   dc1p 0 vol='v(vcm) + (v(outp) - v(outn)) / 2'
edc1n   dc1n 0 vol='v(vcm) - (v(outp) - v(outn)) / 2'
ldc1p   dc1p inp 1e9
ldc1n   dc1n inn 1e9
xdut    vdd 0 inp inn outp outn chop chopb vcm ibias_ota1 0 integrator1

* load, integrator 2 with the quantizer inputs
ccouple2p outp in2p 1
ccouple2n outn in2n 1
edc2p   dc2p 0 vol='v(vcm) + (v(out2p) - v(out2n)) / 2'
edc2n   dc2n 0 vol='v(vcm) - (v(out2p) - v(out2n)) / 2'
ldc2p   dc2p in2p 1e9
ldc2n   dc2n in2n 1e9
xload   vdd 0 in2p in2n out2p out2n vcm ibias_ota2 0 integrator2

* StrongARM input pair (W 2 um, L 0.3 um) and its wiring, estimated
cquantp out2p 0 20f
cquantn out2n 0 20f
