v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_dac.sch   sign-magnitude offset DAC drivers and taps} 0 -600 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=code[4:0]}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=chop}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=vcm}
C {devices/opin.sym} -400 -220 0 0 {name=p8 lab=offp[3:0]}
C {devices/opin.sym} -400 -180 0 0 {name=p9 lab=offn[3:0]}
T {INPUT BUFFERS
------------------------------------------------------------} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB01 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=code[0]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_n[0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB01 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=en_n[0]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=code[0]}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPB02 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=en_n[0]}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=en[0]}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNB02 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=en[0]}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=en_n[0]}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPB11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 lab=code[1]}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=en_n[1]}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MNB11 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l21 lab=en_n[1]}
C {devices/lab_pin.sym} 180 240 0 0 {name=l22 lab=code[1]}
C {devices/lab_pin.sym} 220 270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 240 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 240 0 0 {name=MPB12 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 210 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 480 240 0 0 {name=l26 lab=en_n[1]}
C {devices/lab_pin.sym} 520 270 0 1 {name=l27 lab=en[1]}
C {devices/lab_pin.sym} 520 240 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MNB12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 1 {name=l29 lab=en[1]}
C {devices/lab_pin.sym} 680 240 0 0 {name=l30 lab=en_n[1]}
C {devices/lab_pin.sym} 720 270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 240 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPB21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 lab=code[2]}
C {devices/lab_pin.sym} 20 510 0 1 {name=l35 lab=en_n[2]}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MNB21 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l37 lab=en_n[2]}
C {devices/lab_pin.sym} 180 480 0 0 {name=l38 lab=code[2]}
C {devices/lab_pin.sym} 220 510 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=MPB22 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 480 480 0 0 {name=l42 lab=en_n[2]}
C {devices/lab_pin.sym} 520 510 0 1 {name=l43 lab=en[2]}
C {devices/lab_pin.sym} 520 480 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MNB22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l45 lab=en[2]}
C {devices/lab_pin.sym} 680 480 0 0 {name=l46 lab=en_n[2]}
C {devices/lab_pin.sym} 720 510 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPB31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l50 lab=code[3]}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 lab=en_n[3]}
C {devices/lab_pin.sym} 20 720 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNB31 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l53 lab=en_n[3]}
C {devices/lab_pin.sym} 180 720 0 0 {name=l54 lab=code[3]}
C {devices/lab_pin.sym} 220 750 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 720 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 720 0 0 {name=MPB32 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 690 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 480 720 0 0 {name=l58 lab=en_n[3]}
C {devices/lab_pin.sym} 520 750 0 1 {name=l59 lab=en[3]}
C {devices/lab_pin.sym} 520 720 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=MNB32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l61 lab=en[3]}
C {devices/lab_pin.sym} 680 720 0 0 {name=l62 lab=en_n[3]}
C {devices/lab_pin.sym} 720 750 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 720 0 1 {name=l64 lab=vss}
T {first-stage NMOS at L 1 slows the fall of en_n, so the
vcm switch opens before the switch to the shared level closes} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPB41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l66 lab=code[4]}
C {devices/lab_pin.sym} 20 990 0 1 {name=l67 lab=sign_n}
C {devices/lab_pin.sym} 20 960 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MNB41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l69 lab=sign_n}
C {devices/lab_pin.sym} 180 960 0 0 {name=l70 lab=code[4]}
C {devices/lab_pin.sym} 220 990 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 960 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 960 0 0 {name=MPB42 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 480 960 0 0 {name=l74 lab=sign_n}
C {devices/lab_pin.sym} 520 990 0 1 {name=l75 lab=sign}
C {devices/lab_pin.sym} 520 960 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MNB42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l77 lab=sign}
C {devices/lab_pin.sym} 680 960 0 0 {name=l78 lab=sign_n}
C {devices/lab_pin.sym} 720 990 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 960 0 1 {name=l80 lab=vss}
T {two-inverter buffers, minimum size} 40 1000 0 0 0.2 0.2 {}
T {SIGN XOR CHOP
------------------------------------------------------------} 1200 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l82 lab=chop}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l83 lab=chop_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l85 lab=chop_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l86 lab=chop}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNY1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l89 lab=polarity}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l90 lab=sign_n}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l91 lab=chop}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPY1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l93 lab=chop}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l94 lab=sign}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l95 lab=polarity}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNY2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l97 lab=polarity}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l98 lab=sign}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l99 lab=chop_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPY2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l101 lab=chop_n}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l102 lab=sign_n}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l103 lab=polarity}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l104 lab=vdd}
T {polarity = sign xor chop, a transmission-gate mux
because sign is static during a conversion} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPY3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l106 lab=polarity}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l107 lab=polarity_n}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNY3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l109 lab=polarity_n}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l110 lab=polarity}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l112 lab=vss}
T {BREAK BEFORE MAKE
------------------------------------------------------------} 1200 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPH1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l114 lab=polarity}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l115 lab=high_n}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPH2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l118 lab=low_n}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l119 lab=high_n}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNH1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l121 lab=high_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l122 lab=polarity}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l123 lab=high_stack}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNH2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l125 lab=high_stack}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l126 lab=low_n}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MPL1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l130 lab=polarity_n}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l131 lab=low_n}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=MPL2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l134 lab=high_n}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l135 lab=low_n}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MNL1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l137 lab=low_n}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l138 lab=polarity_n}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l139 lab=low_stack}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MNL2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l141 lab=low_stack}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l142 lab=high_n}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l144 lab=vss}
T {cross-coupled NAND pair on the switch gates, so one
level closes only after the other has opened} 1240 350 0 0 0.2 0.2 {}
T {LEVEL SWITCHES, SHARED
------------------------------------------------------------} 1200 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPSHP L=0.35 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l145 lab=tap_high}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l146 lab=high_n}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l147 lab=level_p}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MPSLP L=0.35 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l149 lab=tap_low}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l150 lab=low_n}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l151 lab=level_p}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MPSHN L=0.35 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l153 lab=tap_low}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l154 lab=high_n}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l155 lab=level_n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MPSLN L=0.35 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l157 lab=tap_high}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l158 lab=low_n}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l159 lab=level_n}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l160 lab=vdd}
T {LVT PMOS, 1.4 kOhm at 0.9 V at slow_cold. An LVT NMOS with
its source at 0.9 V has twenty times that resistance there.} 1240 650 0 0 0.2 0.2 {}
T {REFERENCE TAPS, 7 + 1 + 7 UNITS
------------------------------------------------------------} 3400 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3400 0 0 0 {name=R1 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 1 {name=l161 lab=refp}
C {devices/lab_pin.sym} 3400 30 0 1 {name=l162 lab=rs1}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3520 0 0 0 {name=R2 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l164 lab=rs1}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l165 lab=rs2}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3640 0 0 0 {name=R3 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 -30 0 1 {name=l167 lab=rs2}
C {devices/lab_pin.sym} 3640 30 0 1 {name=l168 lab=rs3}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3760 0 0 0 {name=R4 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l170 lab=rs3}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l171 lab=rs4}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3880 0 0 0 {name=R5 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -30 0 1 {name=l173 lab=rs4}
C {devices/lab_pin.sym} 3880 30 0 1 {name=l174 lab=rs5}
C {devices/lab_pin.sym} 3860 0 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4000 0 0 0 {name=R6 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=l176 lab=rs5}
C {devices/lab_pin.sym} 4000 30 0 1 {name=l177 lab=rs6}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4120 0 0 0 {name=R7 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l179 lab=rs6}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l180 lab=tap_high}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4240 0 0 0 {name=R8 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -30 0 1 {name=l182 lab=tap_high}
C {devices/lab_pin.sym} 4240 30 0 1 {name=l183 lab=tap_low}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4360 0 0 0 {name=R9 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4360 -30 0 1 {name=l185 lab=tap_low}
C {devices/lab_pin.sym} 4360 30 0 1 {name=l186 lab=rs9}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4480 0 0 0 {name=R10 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4480 -30 0 1 {name=l188 lab=rs9}
C {devices/lab_pin.sym} 4480 30 0 1 {name=l189 lab=rs10}
C {devices/lab_pin.sym} 4460 0 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4600 0 0 0 {name=R11 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -30 0 1 {name=l191 lab=rs10}
C {devices/lab_pin.sym} 4600 30 0 1 {name=l192 lab=rs11}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4720 0 0 0 {name=R12 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -30 0 1 {name=l194 lab=rs11}
C {devices/lab_pin.sym} 4720 30 0 1 {name=l195 lab=rs12}
C {devices/lab_pin.sym} 4700 0 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4840 0 0 0 {name=R13 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4840 -30 0 1 {name=l197 lab=rs12}
C {devices/lab_pin.sym} 4840 30 0 1 {name=l198 lab=rs13}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4960 0 0 0 {name=R14 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 4960 -30 0 1 {name=l200 lab=rs13}
C {devices/lab_pin.sym} 4960 30 0 1 {name=l201 lab=rs14}
C {devices/lab_pin.sym} 4940 0 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 5080 0 0 0 {name=R15 L=6 model=res_high_po_1p41 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 5080 -30 0 1 {name=l203 lab=rs14}
C {devices/lab_pin.sym} 5080 30 0 1 {name=l204 lab=refn}
C {devices/lab_pin.sym} 5060 0 0 0 {name=l205 lab=vss}
T {unit 1.66 kOhm, taps at 6.2 kOhm,
36 uA from the reference} 3440 60 0 0 0.2 0.2 {}
T {BIT SWITCHES
------------------------------------------------------------} 0 1270 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPT0P L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l206 lab=level_p}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l207 lab=en_n[0]}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l208 lab=offp[0]}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=MPC0P L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l210 lab=vcm}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l211 lab=en[0]}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l212 lab=offp[0]}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l213 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MPT0N L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l214 lab=level_n}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l215 lab=en_n[0]}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l216 lab=offn[0]}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l217 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=MPC0N L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l218 lab=vcm}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l219 lab=en[0]}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l220 lab=offn[0]}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l221 lab=vdd}
T {bit 0, 1 unit} 800 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MPT1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l222 lab=level_p}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l223 lab=en_n[1]}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l224 lab=offp[1]}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MPC1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l226 lab=vcm}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l227 lab=en[1]}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l228 lab=offp[1]}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l229 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPT1N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l230 lab=level_n}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l231 lab=en_n[1]}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l232 lab=offn[1]}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l233 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=MPC1N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l234 lab=vcm}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l235 lab=en[1]}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l236 lab=offn[1]}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l237 lab=vdd}
T {bit 1, 2 units} 800 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MPT2P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l238 lab=level_p}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l239 lab=en_n[2]}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l240 lab=offp[2]}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l241 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MPC2P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l242 lab=vcm}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l243 lab=en[2]}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l244 lab=offp[2]}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l245 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MPT2N L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l246 lab=level_n}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l247 lab=en_n[2]}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l248 lab=offn[2]}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l249 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=MPC2N L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l250 lab=vcm}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l251 lab=en[2]}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l252 lab=offn[2]}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l253 lab=vdd}
T {bit 2, 4 units} 800 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MPT3P L=0.35 W=7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l254 lab=level_p}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l255 lab=en_n[3]}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l256 lab=offp[3]}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l257 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=MPC3P L=0.35 W=7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l258 lab=vcm}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l259 lab=en[3]}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l260 lab=offp[3]}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l261 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=MPT3N L=0.35 W=7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l262 lab=level_n}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l263 lab=en_n[3]}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l264 lab=offn[3]}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l265 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=MPC3N L=0.35 W=7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l266 lab=vcm}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l267 lab=en[3]}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l268 lab=offn[3]}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l269 lab=vdd}
T {bit 3, 8 units} 800 1990 0 0 0.2 0.2 {}
T {LVT PMOS switches sized at about 65 fF of load per um, so every bit settles with the
same time constant. A bit at code 0 stays on vcm through every chop edge.} 0 2200 0 0 0.25 0.25 {}
T {WIRE LOADS, ESTIMATED
------------------------------------------------------------} 0 2370 0 0 0.4 0.4 {}
C {devices/parax_cap.sym} 0 2500 0 0 {name=CW1 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 0 2490 0 1 {name=l270 lab=offp[0]}
C {devices/parax_cap.sym} 200 2500 0 0 {name=CW2 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 200 2490 0 1 {name=l271 lab=offp[1]}
C {devices/parax_cap.sym} 400 2500 0 0 {name=CW3 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 400 2490 0 1 {name=l272 lab=offp[2]}
C {devices/parax_cap.sym} 600 2500 0 0 {name=CW4 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 600 2490 0 1 {name=l273 lab=offp[3]}
C {devices/parax_cap.sym} 800 2500 0 0 {name=CW5 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 800 2490 0 1 {name=l274 lab=offn[0]}
C {devices/parax_cap.sym} 1000 2500 0 0 {name=CW6 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 1000 2490 0 1 {name=l275 lab=offn[1]}
C {devices/parax_cap.sym} 1200 2500 0 0 {name=CW7 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 1200 2490 0 1 {name=l276 lab=offn[2]}
C {devices/parax_cap.sym} 1400 2500 0 0 {name=CW8 gnd=vss value=40f m=1}
C {devices/lab_pin.sym} 1400 2490 0 1 {name=l277 lab=offn[3]}
C {devices/parax_cap.sym} 1600 2500 0 0 {name=CW9 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1600 2490 0 1 {name=l278 lab=tap_high}
C {devices/parax_cap.sym} 1800 2500 0 0 {name=CW10 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1800 2490 0 1 {name=l279 lab=tap_low}
C {devices/parax_cap.sym} 2000 2500 0 0 {name=CW11 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 2000 2490 0 1 {name=l280 lab=level_p}
C {devices/parax_cap.sym} 2200 2500 0 0 {name=CW12 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 2200 2490 0 1 {name=l281 lab=level_n}
T {40 fF of route to the capacitor array, 20 fF on each tap and on each shared level} 0 2580 0 0 0.25 0.25 {}
