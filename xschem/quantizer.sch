v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quantizer.sch   StrongARM latch with NAND SR latch} 0 -560 0 0 0.5 0.5 {}
T {StrongARM latch} 0 -300 0 0 0.4 0.4 {}
L 4 0 -260 1540 -260 {}
T {Evaluates while clk is high. The input pair (1/0.3) is kept small for low kickback into the
integrator at a 0.8 V common mode. Precharge devices reset all four internal nodes to vdd.} 0 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -100 0 0 {name=MIP L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l5 lab=dp}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=MIN L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l9 lab=dn}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MXP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l14 lab=xn}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -100 0 0 {name=MXN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l17 lab=xn}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l18 lab=xp}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MYP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l21 lab=xp}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l22 lab=xn}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 70 0 0 {name=MYN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 100 0 1 {name=l25 lab=xn}
C {devices/lab_pin.sym} 80 70 0 0 {name=l26 lab=xp}
C {devices/lab_pin.sym} 120 40 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 70 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 70 0 0 {name=MRXP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 100 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 320 70 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 360 40 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 360 70 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 70 0 0 {name=MRXN L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 100 0 1 {name=l33 lab=xn}
C {devices/lab_pin.sym} 560 70 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 600 40 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 600 70 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 70 0 0 {name=MRDP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 100 0 1 {name=l37 lab=dp}
C {devices/lab_pin.sym} 800 70 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 840 40 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 840 70 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 70 0 0 {name=MRDN L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l41 lab=dn}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l44 lab=vdd}
T {buffers} 0 360 0 0 0.4 0.4 {}
L 4 0 400 2020 400 {}
T {Both latch nodes drive identical inverters. Driving the NAND gates directly gave an offset
of more than 1 mV toward the previous decision, because the gate loads depend on the latch state.} 0 415 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MPBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l45 lab=xp_n}
C {devices/lab_pin.sym} 80 560 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 120 530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 120 560 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 560 0 0 {name=MNBP1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 530 0 1 {name=l49 lab=xp_n}
C {devices/lab_pin.sym} 320 560 0 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 360 590 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 360 560 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 560 0 0 {name=MPBN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 590 0 1 {name=l53 lab=xn_n}
C {devices/lab_pin.sym} 560 560 0 0 {name=l54 lab=xn}
C {devices/lab_pin.sym} 600 530 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 600 560 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 560 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 530 0 1 {name=l57 lab=xn_n}
C {devices/lab_pin.sym} 800 560 0 0 {name=l58 lab=xn}
C {devices/lab_pin.sym} 840 590 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 840 560 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 560 0 0 {name=MPBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l61 lab=set_n}
C {devices/lab_pin.sym} 1040 560 0 0 {name=l62 lab=xp_n}
C {devices/lab_pin.sym} 1080 530 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1080 560 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=MNBP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l65 lab=set_n}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l66 lab=xp_n}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 560 0 0 {name=MPBN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 590 0 1 {name=l69 lab=reset_n}
C {devices/lab_pin.sym} 1520 560 0 0 {name=l70 lab=xn_n}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 560 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l73 lab=reset_n}
C {devices/lab_pin.sym} 1760 560 0 0 {name=l74 lab=xn_n}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1800 560 0 1 {name=l76 lab=vss}
T {SR latch} 0 850 0 0 0.4 0.4 {}
L 4 0 890 2020 890 {}
T {Holds the bit while the StrongARM precharges, q high when inp is above inn.} 0 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1030 0 0 {name=MPQa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 80 1030 0 0 {name=l78 lab=set_n}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1030 0 0 {name=MPQb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1060 0 1 {name=l81 lab=q}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 1030 0 0 {name=MNQa L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1000 0 1 {name=l85 lab=q}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l86 lab=set_n}
C {devices/lab_pin.sym} 600 1060 0 1 {name=l87 lab=q_mid}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1030 0 0 {name=MNQb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l89 lab=q_mid}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 840 1060 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1030 0 0 {name=MPQBa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1060 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1040 1030 0 0 {name=l94 lab=reset_n}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1030 0 0 {name=MPQBb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1060 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1030 0 0 {name=MNQBa L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l102 lab=reset_n}
C {devices/lab_pin.sym} 1560 1060 0 1 {name=l103 lab=qb_mid}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1030 0 0 {name=MNQBb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1000 0 1 {name=l105 lab=qb_mid}
C {devices/lab_pin.sym} 1760 1030 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 1800 1060 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l108 lab=vss}
T {wire loads, estimated} 0 1320 0 0 0.4 0.4 {}
L 4 0 1360 1540 1360 {}
C {devices/parax_cap.sym} 100 1420 0 0 {name=C1 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 100 1410 0 0 {name=l109 lab=q}
C {devices/parax_cap.sym} 340 1420 0 0 {name=C2 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 340 1410 0 0 {name=l110 lab=qb}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -380 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 -260 0 0 {name=p6 lab=q}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=qb}
