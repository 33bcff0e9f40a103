* ----------------------------------------------------------------------------
* integrator2.spice   second loop integrator with its Rz zero
* ----------------------------------------------------------------------------

.subckt integrator2 vdd vss inp inn outp outn vcm ibias reset

* input resistors
* R2 = 400 kOhm per side (0.35 um high-po poly, 401 um long)
XR2P inp  sump vss sky130_fd_pr__res_high_po_0p35 L=401 mult=1 m=1
XR2N inn  sumn vss sky130_fd_pr__res_high_po_0p35 L=401 mult=1 m=1

* integrating capacitors
* C2 = 6 pF per side, so R2*C2 = 2.4 us. One MIM instance a side.
XC2P sump zp   sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1
XC2N sumn zn   sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1 m=1

* zero resistors
* Rz = 109 kOhm, so Rz*C2 = 1.25 T + te = 655 ns. Rz sits on the output side,
* to keep its poly capacitance off the summing node.
XRZP outp zp   vss sky130_fd_pr__res_high_po_0p35 L=108.7 mult=1 m=1
XRZN outn zn   vss sky130_fd_pr__res_high_po_0p35 L=108.7 mult=1 m=1

* amplifier
* sump drives the inverting input of the OTA, so the integrator inverts.
xota vdd vss sumn sump outp outn vcm ibias ota_folded

* reset
* Each capacitor is shorted while reset is high, so every run starts with the
* integrator at its common mode instead of against a rail. The buffer takes
* the controller's line; the NMOS switch leaks fA when open.
XMRB1N resetb  reset  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB1P resetb  reset  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRB2N reseti  resetb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB2P reseti  resetb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRSP  sump    reseti outp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSN  sumn    reseti outn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated
Cwire_sump sump vss 5f
Cwire_sumn sumn vss 5f
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f

.ends integrator2
