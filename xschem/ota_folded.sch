v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_folded.sch   folded-cascode OTA with CMFB} -600 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -480 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -560 -440 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -560 -400 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -560 -360 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -560 -320 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -560 -280 0 0 {name=p8 lab=ibias}
T {bias} -300 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=MB1 L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -280 -530 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -500 0 0 {name=MB2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -470 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -80 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MB3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=MB4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l13 lab=ncas}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MB5 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l17 lab=ncas}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l18 lab=ncas}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MB6 L=3 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l22 lab=pcas}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MB7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l25 lab=pcas}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l28 lab=vss}
T {MB1 takes the 10 uA of the bias cell and MB3 gets 5 uA.
MB5 and MB6 are long and narrow, so the cascode gates
leave 0.1 to 0.2 V above Vds,sat for the sinks and the
top sources at every corner.} -300 -200 0 0 0.25 0.25 {}
T {input pair and folded cascode} 700 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=M4 L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l29 lab=foldn}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=M5 L=2 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l33 lab=foldp}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -500 0 0 {name=M6 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l37 lab=foldn}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l38 lab=cmfb}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -500 0 0 {name=M7 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l41 lab=foldp}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l42 lab=cmfb}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -350 0 0 {name=M8 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l46 lab=pcas}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l47 lab=foldn}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -350 0 0 {name=M9 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l50 lab=pcas}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l51 lab=foldp}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=M1 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l53 lab=foldn}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -250 0 0 {name=M2 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l57 lab=foldp}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=M3 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M10 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l66 lab=ncas}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l67 lab=sinkn}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M11 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l70 lab=ncas}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l71 lab=sinkp}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=M12 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l73 lab=sinkn}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l74 lab=nbias}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=M13 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l77 lab=sinkp}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l80 lab=vss}
T {M1 and M2 form a small LVT pair (10 uA each, 0.18 mS), because
their gate capacitance with R2 and Rz sets a pole of the feedback
network. M4 and M5 give 10 uA each, M6 and M7 add the CMFB share
(5 uA), and 5 uA flows down each cascode branch.} 700 60 0 0 0.25 0.25 {}
T {common-mode feedback} 1700 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -500 0 0 {name=RS1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=l82 lab=cms}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -500 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l84 lab=outp}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l85 lab=cms}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 -500 0 0 {name=RS2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 -530 0 0 {name=l86 lab=outn}
C {devices/lab_pin.sym} 1950 -470 0 0 {name=l87 lab=cms}
C {devices/lab_pin.sym} 1930 -500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -500 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -530 0 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 2050 -470 0 0 {name=l90 lab=cms}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M17 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l91 lab=cmsd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l92 lab=cmsd}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M18 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l95 lab=cmfb}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l96 lab=cmfb}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -150 0 0 {name=M14 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l99 lab=cmsd}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l100 lab=cms}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l101 lab=ctail}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -150 0 0 {name=M15 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l103 lab=cmfb}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l104 lab=cmref}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l105 lab=ctail}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=M16 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l107 lab=ctail}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l108 lab=nbias}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l110 lab=vss}
T {RS (2 MOhm per side) is the largest load on the outputs
and sets most of the DC gain. The LVT pair M14 and M15
compares the output common mode with cmref, and M18
sets the CMFB share of the top current.} 1700 100 0 0 0.25 0.25 {}
T {reference, 8/9 of vcm} 2400 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -500 0 0 {name=RD1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -530 0 0 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 2400 -470 0 0 {name=l112 lab=cmref}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -500 0 0 {name=RD2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -530 0 0 {name=l114 lab=cmref}
C {devices/lab_pin.sym} 2500 -470 0 0 {name=l115 lab=ref1}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -500 0 0 {name=RD3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -530 0 0 {name=l117 lab=ref1}
C {devices/lab_pin.sym} 2600 -470 0 0 {name=l118 lab=ref2}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -500 0 0 {name=RD4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -530 0 0 {name=l120 lab=ref2}
C {devices/lab_pin.sym} 2700 -470 0 0 {name=l121 lab=ref3}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -500 0 0 {name=RD5 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -530 0 0 {name=l123 lab=ref3}
C {devices/lab_pin.sym} 2800 -470 0 0 {name=l124 lab=ref4}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -500 0 0 {name=RD6 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -530 0 0 {name=l126 lab=ref4}
C {devices/lab_pin.sym} 2900 -470 0 0 {name=l127 lab=ref5}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -500 0 0 {name=RD7 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -530 0 0 {name=l129 lab=ref5}
C {devices/lab_pin.sym} 3000 -470 0 0 {name=l130 lab=ref6}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 -500 0 0 {name=RD8 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -530 0 0 {name=l132 lab=ref6}
C {devices/lab_pin.sym} 3100 -470 0 0 {name=l133 lab=ref7}
C {devices/lab_pin.sym} 3080 -500 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 -500 0 0 {name=RD9 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -530 0 0 {name=l135 lab=ref7}
C {devices/lab_pin.sym} 3200 -470 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l137 lab=vss}
T {Nine matched 200 kOhm units put cmref at 0.80 V and draw 0.5 uA
from vcm. The output common mode sits near 0.8 V, which centres
the swing between the cascodes at 1.62 V.} 2400 -380 0 0 0.25 0.25 {}
T {output load} 3400 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -500 0 0 {name=CL1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -530 0 0 {name=l138 lab=outp}
C {devices/lab_pin.sym} 3400 -470 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 -500 0 0 {name=CL2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3550 -530 0 0 {name=l140 lab=outn}
C {devices/lab_pin.sym} 3550 -470 0 0 {name=l141 lab=vss}
T {0.58 pF MIM per side sets the crossover
near 25 MHz and absorbs the StrongARM kickback.} 3400 -400 0 0 0.25 0.25 {}
T {wire loads, estimated} 3400 -250 0 0 0.4 0.4 {}
C {devices/parax_cap.sym} 3400 -150 0 0 {name=C1 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 3400 -160 0 0 {name=l142 lab=outp}
C {devices/parax_cap.sym} 3550 -150 0 0 {name=C2 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 3550 -160 0 0 {name=l143 lab=outn}
C {devices/parax_cap.sym} 3400 -50 0 0 {name=C3 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 3400 -60 0 0 {name=l144 lab=foldp}
C {devices/parax_cap.sym} 3550 -50 0 0 {name=C4 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 3550 -60 0 0 {name=l145 lab=foldn}
