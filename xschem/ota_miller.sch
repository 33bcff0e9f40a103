v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_miller.sch   chopped two-stage Miller OTA with CMFB} -600 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -480 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -560 -440 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -560 -400 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -560 -360 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -560 -320 0 0 {name=p7 lab=chop}
C {devices/ipin.sym} -560 -280 0 0 {name=p8 lab=chopb}
C {devices/ipin.sym} -560 -240 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -560 -200 0 0 {name=p10 lab=ibias}
T {bias} -300 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -500 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -470 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -80 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l12 lab=vss}
T {MB1 takes the 10 uA of the bias cell
(ibias sits at 0.70 V at slow_cold).
MB2 feeds MB3 with 5.6 uA, and every NMOS
source mirrors MB3 at L = 1.} -300 -200 0 0 0.25 0.25 {}
T {input chopper and first stage} 200 -660 0 0 0.4 0.4 {}
C {chopper.sym} 300 -480 0 0 {name=xchop_in}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l16 lab=inn}
C {devices/lab_pin.sym} 380 -520 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l18 lab=gn}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l19 lab=chop}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l20 lab=chopb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=M4 L=2 W=8.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l21 lab=x1p}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 lab=cmfb}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=M5 L=2 W=8.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l25 lab=x1n}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l26 lab=cmfb}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l29 lab=x1p}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l30 lab=gp}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l33 lab=x1n}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M3 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l40 lab=vss}
T {The input chopper sits at the gates,
so the integrator output never reverses.} 200 -340 0 0 0.25 0.25 {}
T {M1 and M2 form an LVT pair at 11 uA each (gm/Id 20).
A PMOS pair has no headroom at a 0.9 V input and 1.62 V.
The charge on their gates at a chop edge is taken from
the integrator state, so the gate area is kept small.
The tail keeps 0.25 V at slow_cold. The loads M4 and M5
are set by the CMFB and run at gm/Id 6.5, so their noise
stays under a third of the pair's.} 200 0 0 0 0.25 0.25 {}
T {output chopper and second stage} 1100 -660 0 0 0.4 0.4 {}
C {chopper.sym} 1200 -480 0 0 {name=xchop_mid}
C {devices/lab_pin.sym} 1200 -560 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1200 -400 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1120 -520 0 0 {name=l43 lab=x1p}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l44 lab=x1n}
C {devices/lab_pin.sym} 1280 -520 0 1 {name=l45 lab=y2p}
C {devices/lab_pin.sym} 1280 -440 0 1 {name=l46 lab=y2n}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l47 lab=chop}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l48 lab=chopb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=M6 L=1 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l50 lab=y2p}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -500 0 0 {name=M7 L=1 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l54 lab=y2n}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M8 L=1 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M9 L=1 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l64 lab=vss}
T {The output chopper sits between the stages,
ahead of the Miller loop. M6 and M7 carry
33 uA each (gm 0.39 mS) with Vsd,sat near
0.12 V for the output swing. M8 and M9
mirror MB3 by 5.5.} 1100 -200 0 0 0.25 0.25 {}
T {Miller compensation} 2000 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -500 0 0 {name=CM1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -530 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 2000 -470 0 0 {name=l66 lab=zp}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -350 0 0 {name=RZ1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -380 0 0 {name=l67 lab=zp}
C {devices/lab_pin.sym} 2000 -320 0 0 {name=l68 lab=y2p}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -500 0 0 {name=CM2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -530 0 0 {name=l70 lab=outn}
C {devices/lab_pin.sym} 2200 -470 0 0 {name=l71 lab=zn}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 -350 0 0 {name=RZ2 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -380 0 0 {name=l72 lab=zn}
C {devices/lab_pin.sym} 2200 -320 0 0 {name=l73 lab=y2n}
C {devices/lab_pin.sym} 2180 -350 0 0 {name=l74 lab=vss}
T {CM1 and CM2 (1.6 pF MIM) run from each output
to its own second-stage gate after the chopper,
so the Miller loop is never chopped. RZ (3.0 kOhm)
moves the zero into the left half plane.} 2000 -250 0 0 0.25 0.25 {}
T {common-mode feedback} 2600 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -500 0 0 {name=RS1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=l76 lab=cms}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -500 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -530 0 0 {name=l78 lab=outp}
C {devices/lab_pin.sym} 2700 -470 0 0 {name=l79 lab=cms}
C {sky130_fd_pr/res_high_po_0p35.sym} 2850 -500 0 0 {name=RS2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 -530 0 0 {name=l80 lab=outn}
C {devices/lab_pin.sym} 2850 -470 0 0 {name=l81 lab=cms}
C {devices/lab_pin.sym} 2830 -500 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -500 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -530 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 2950 -470 0 0 {name=l84 lab=cms}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=M13 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l85 lab=cmfb}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l86 lab=cmfb}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=M14 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l89 lab=cmref}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l90 lab=cmref}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -150 0 0 {name=M10 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l93 lab=cmfb}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l94 lab=cms}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l95 lab=ctail}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -150 0 0 {name=M11 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -180 0 1 {name=l97 lab=cmref}
C {devices/lab_pin.sym} 2880 -150 0 0 {name=l98 lab=vcm}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l99 lab=ctail}
C {devices/lab_pin.sym} 2920 -150 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 0 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -30 0 1 {name=l101 lab=ctail}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 2770 30 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2770 0 0 1 {name=l104 lab=vss}
T {RS (2 MOhm) senses the output common mode and
CS (0.1 pF) adds a lead. M10 and M11 compare it
with vcm on an 11 uA tail. M13 drives the first-stage
loads at 2.2 to 1, so the CM loop runs through
both stages.} 2600 100 0 0 0.25 0.25 {}
T {wire loads, estimated} 3300 -660 0 0 0.4 0.4 {}
C {devices/parax_cap.sym} 3300 -500 0 0 {name=C1 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 3300 -510 0 0 {name=l105 lab=outp}
C {devices/parax_cap.sym} 3450 -500 0 0 {name=C2 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 3450 -510 0 0 {name=l106 lab=outn}
C {devices/parax_cap.sym} 3300 -380 0 0 {name=C3 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 3300 -390 0 0 {name=l107 lab=x1p}
C {devices/parax_cap.sym} 3450 -380 0 0 {name=C4 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 3450 -390 0 0 {name=l108 lab=x1n}
C {devices/parax_cap.sym} 3600 -500 0 0 {name=C5 gnd=vss value=4f m=1}
C {devices/lab_pin.sym} 3600 -510 0 0 {name=l109 lab=gp}
C {devices/parax_cap.sym} 3750 -500 0 0 {name=C6 gnd=vss value=4f m=1}
C {devices/lab_pin.sym} 3750 -510 0 0 {name=l110 lab=gn}
C {devices/parax_cap.sym} 3600 -380 0 0 {name=C7 gnd=vss value=4f m=1}
C {devices/lab_pin.sym} 3600 -390 0 0 {name=l111 lab=y2p}
C {devices/parax_cap.sym} 3750 -380 0 0 {name=C8 gnd=vss value=4f m=1}
C {devices/lab_pin.sym} 3750 -390 0 0 {name=l112 lab=y2n}
T {chopper outputs; the chopper sub-schematic carries no loads of its own} 3600 -300 0 0 0.25 0.25 {}
