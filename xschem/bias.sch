v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   constant-gm reference with start-up} 0 -560 0 0 0.5 0.5 {}
T {core} 0 -300 0 0 0.4 0.4 {}
L 4 0 -260 1540 -260 {}
T {Beta multiplier. MN2 is four units of MN1 in moderate inversion, about 64 mV across R1 at 10 uA.
R1 is 5.5 um of res_high_po_0p35 (6.4 kOhm). MP1 and MP2 are wide so that MN2 stays saturated at 1.62 V, -40 C.} 0 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP1 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l1 lab=vn}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -100 0 0 {name=MP2 L=2 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l5 lab=vp}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=MN1 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l9 lab=vn}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MN2 L=4 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l13 lab=vp}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l15 lab=vr}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -100 0 0 {name=R1 L=5.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l17 lab=vr}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l19 lab=vss}
T {start-up} 0 190 0 0 0.4 0.4 {}
L 4 0 230 1540 230 {}
T {MNS lifts vn while kick is high. MNK (four units) pulls kick low once the core conducts.
MPK1 to MPK3 (0.5/20 each) then leave about 0.2 uA flowing.} 0 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 390 0 0 {name=MNS L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 360 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 80 390 0 0 {name=l21 lab=kick}
C {devices/lab_pin.sym} 120 420 0 1 {name=l22 lab=vn}
C {devices/lab_pin.sym} 120 390 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 390 0 0 {name=MNK L=4 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 360 0 1 {name=l24 lab=kick}
C {devices/lab_pin.sym} 320 390 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} 360 420 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 360 390 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 390 0 0 {name=MPK1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 1 {name=l28 lab=pull1}
C {devices/lab_pin.sym} 560 390 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 600 360 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 600 390 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 390 0 0 {name=MPK2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 420 0 1 {name=l32 lab=pull2}
C {devices/lab_pin.sym} 800 390 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 840 360 0 1 {name=l34 lab=pull1}
C {devices/lab_pin.sym} 840 390 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 390 0 0 {name=MPK3 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 420 0 1 {name=l36 lab=kick}
C {devices/lab_pin.sym} 1040 390 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l38 lab=pull2}
C {devices/lab_pin.sym} 1080 390 0 1 {name=l39 lab=vdd}
T {outputs} 0 680 0 0 0.4 0.4 {}
L 4 0 720 1540 720 {}
T {Copies of MN1, each sinking 10 uA, saturated down to 0.3 V.} 0 735 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MO1 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l40 lab=ibias_ccia}
C {devices/lab_pin.sym} 80 860 0 0 {name=l41 lab=vn}
C {devices/lab_pin.sym} 120 890 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 120 860 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 860 0 0 {name=MO2 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 830 0 1 {name=l44 lab=ibias_ota1}
C {devices/lab_pin.sym} 320 860 0 0 {name=l45 lab=vn}
C {devices/lab_pin.sym} 360 890 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 360 860 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 860 0 0 {name=MO3 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 830 0 1 {name=l48 lab=ibias_ota2}
C {devices/lab_pin.sym} 560 860 0 0 {name=l49 lab=vn}
C {devices/lab_pin.sym} 600 890 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 600 860 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 860 0 0 {name=MO4 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 830 0 1 {name=l52 lab=ibias_phase}
C {devices/lab_pin.sym} 800 860 0 0 {name=l53 lab=vn}
C {devices/lab_pin.sym} 840 890 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 840 860 0 1 {name=l55 lab=vss}
T {wire loads, estimated} 0 1150 0 0 0.4 0.4 {}
L 4 0 1190 1540 1190 {}
C {devices/parax_cap.sym} 100 1250 0 0 {name=C1 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 100 1240 0 0 {name=l56 lab=ibias_ccia}
C {devices/parax_cap.sym} 340 1250 0 0 {name=C2 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 340 1240 0 0 {name=l57 lab=ibias_ota1}
C {devices/parax_cap.sym} 580 1250 0 0 {name=C3 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l58 lab=ibias_ota2}
C {devices/parax_cap.sym} 820 1250 0 0 {name=C4 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l59 lab=ibias_phase}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -380 0 0 {name=p3 lab=ibias_ccia}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=ibias_ota1}
C {devices/iopin.sym} -300 -300 0 0 {name=p5 lab=ibias_ota2}
C {devices/iopin.sym} -300 -260 0 0 {name=p6 lab=ibias_phase}
