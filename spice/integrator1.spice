* ----------------------------------------------------------------------------
* integrator1.spice   first loop integrator, chopped active RC
* ----------------------------------------------------------------------------

.subckt integrator1 vdd vss inp inn outp outn chop chopb vcm ibias reset

* input resistors
* R1 = 200 kOhm per side (0.35 um high-po poly, 200 um long)
XR1P inp  sump vss sky130_fd_pr__res_high_po_0p35 L=200.05 mult=1 m=1
XR1N inn  sumn vss sky130_fd_pr__res_high_po_0p35 L=200.05 mult=1 m=1

* integrating capacitors
* C1 = 1.6 pF per side, so R1*C1 = 0.32 us. One MIM instance a side, each with
* its own mismatch draw.
XC1P sump outp sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1
XC1N sumn outn sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13 MF=1 m=1

* amplifier
* sump drives the inverting input of the OTA, so the integrator inverts.
xota vdd vss sumn sump outp outn chop chopb vcm ibias ota_miller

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

.ends integrator1
