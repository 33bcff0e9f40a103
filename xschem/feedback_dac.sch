v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback_dac.sch   RZ feedback DAC, three-level plate drivers} 0 -560 0 0 0.5 0.5 {}
T {polarity} 0 -300 0 0 0.4 0.4 {}
L 4 0 -260 2020 -260 {}
T {polarity = bit xor chop. It changes only while the plates sit at vcm.} 0 -245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MPBI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l1 lab=bit_n}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l2 lab=bit}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -120 0 0 {name=MNBI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l5 lab=bit_n}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l6 lab=bit}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -120 0 0 {name=MPCI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l9 lab=chop_n}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l10 lab=chop}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l13 lab=chop_n}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l14 lab=chop}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -120 0 0 {name=MPX1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -90 0 1 {name=l17 lab=xor_mid}
C {devices/lab_pin.sym} 1040 -120 0 0 {name=l18 lab=bit}
C {devices/lab_pin.sym} 1080 -150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=MPX2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l21 lab=xor_mid}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l22 lab=chop_n}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -120 0 0 {name=MPX3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -90 0 1 {name=l25 lab=polarity_n}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l26 lab=bit_n}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l27 lab=xor_mid}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -120 0 0 {name=MPX4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -90 0 1 {name=l29 lab=polarity_n}
C {devices/lab_pin.sym} 1760 -120 0 0 {name=l30 lab=chop}
C {devices/lab_pin.sym} 1800 -150 0 1 {name=l31 lab=xor_mid}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MNX1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 1 {name=l33 lab=polarity_n}
C {devices/lab_pin.sym} 80 50 0 0 {name=l34 lab=bit}
C {devices/lab_pin.sym} 120 80 0 1 {name=l35 lab=xor_low1}
C {devices/lab_pin.sym} 120 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 50 0 0 {name=MNX2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 20 0 1 {name=l37 lab=xor_low1}
C {devices/lab_pin.sym} 320 50 0 0 {name=l38 lab=chop_n}
C {devices/lab_pin.sym} 360 80 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 360 50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 50 0 0 {name=MNX3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 20 0 1 {name=l41 lab=polarity_n}
C {devices/lab_pin.sym} 560 50 0 0 {name=l42 lab=bit_n}
C {devices/lab_pin.sym} 600 80 0 1 {name=l43 lab=xor_low2}
C {devices/lab_pin.sym} 600 50 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 50 0 0 {name=MNX4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 20 0 1 {name=l45 lab=xor_low2}
C {devices/lab_pin.sym} 800 50 0 0 {name=l46 lab=chop}
C {devices/lab_pin.sym} 840 80 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 840 50 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 50 0 0 {name=MPPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 80 0 1 {name=l49 lab=polarity}
C {devices/lab_pin.sym} 1040 50 0 0 {name=l50 lab=polarity_n}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=MNPI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l53 lab=polarity}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l54 lab=polarity_n}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l56 lab=vss}
T {break before make} 0 340 0 0 0.4 0.4 {}
L 4 0 380 2020 380 {}
T {The cross-coupled NOR pair closes the reference switches only after the vcm switches have opened, and the reverse.} 0 395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MPDI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 550 0 1 {name=l57 lab=dac_phase_n}
C {devices/lab_pin.sym} 80 520 0 0 {name=l58 lab=dac_phase}
C {devices/lab_pin.sym} 120 490 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 120 520 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l61 lab=dac_phase_n}
C {devices/lab_pin.sym} 320 520 0 0 {name=l62 lab=dac_phase}
C {devices/lab_pin.sym} 360 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 360 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 520 0 0 {name=MPREa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 550 0 1 {name=l65 lab=re_mid}
C {devices/lab_pin.sym} 560 520 0 0 {name=l66 lab=dac_phase_n}
C {devices/lab_pin.sym} 600 490 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 600 520 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 520 0 0 {name=MPREb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 550 0 1 {name=l69 lab=ref_on}
C {devices/lab_pin.sym} 800 520 0 0 {name=l70 lab=vcm_late}
C {devices/lab_pin.sym} 840 490 0 1 {name=l71 lab=re_mid}
C {devices/lab_pin.sym} 840 520 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 520 0 0 {name=MNREa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l73 lab=ref_on}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l74 lab=dac_phase_n}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MNREb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l77 lab=ref_on}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l78 lab=vcm_late}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 520 0 0 {name=MPVEa L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l81 lab=ve_mid}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l82 lab=dac_phase}
C {devices/lab_pin.sym} 1560 490 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1560 520 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 520 0 0 {name=MPVEb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l85 lab=vcm_on}
C {devices/lab_pin.sym} 1760 520 0 0 {name=l86 lab=ref_late}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l87 lab=ve_mid}
C {devices/lab_pin.sym} 1800 520 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 690 0 0 {name=MNVEa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 660 0 1 {name=l89 lab=vcm_on}
C {devices/lab_pin.sym} 80 690 0 0 {name=l90 lab=dac_phase}
C {devices/lab_pin.sym} 120 720 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 120 690 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 690 0 0 {name=MNVEb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 660 0 1 {name=l93 lab=vcm_on}
C {devices/lab_pin.sym} 320 690 0 0 {name=l94 lab=ref_late}
C {devices/lab_pin.sym} 360 720 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 360 690 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 690 0 0 {name=MPRD1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 1 {name=l97 lab=ref_late_n}
C {devices/lab_pin.sym} 560 690 0 0 {name=l98 lab=ref_on}
C {devices/lab_pin.sym} 600 660 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 600 690 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 690 0 0 {name=MNRD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 660 0 1 {name=l101 lab=ref_late_n}
C {devices/lab_pin.sym} 800 690 0 0 {name=l102 lab=ref_on}
C {devices/lab_pin.sym} 840 720 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 840 690 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 690 0 0 {name=MPRD2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l105 lab=ref_late}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l106 lab=ref_late_n}
C {devices/lab_pin.sym} 1080 660 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1080 690 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 690 0 0 {name=MNRD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l109 lab=ref_late}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l110 lab=ref_late_n}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 690 0 0 {name=MPVD1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 720 0 1 {name=l113 lab=vcm_late_n}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l114 lab=vcm_on}
C {devices/lab_pin.sym} 1560 660 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 690 0 0 {name=MNVD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 660 0 1 {name=l117 lab=vcm_late_n}
C {devices/lab_pin.sym} 1760 690 0 0 {name=l118 lab=vcm_on}
C {devices/lab_pin.sym} 1800 720 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1800 690 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=MPVD2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 890 0 1 {name=l121 lab=vcm_late}
C {devices/lab_pin.sym} 80 860 0 0 {name=l122 lab=vcm_late_n}
C {devices/lab_pin.sym} 120 830 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 120 860 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 860 0 0 {name=MNVD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 830 0 1 {name=l125 lab=vcm_late}
C {devices/lab_pin.sym} 320 860 0 0 {name=l126 lab=vcm_late_n}
C {devices/lab_pin.sym} 360 890 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 360 860 0 1 {name=l128 lab=vss}
T {switch drive} 0 1150 0 0 0.4 0.4 {}
L 4 0 1190 2020 1190 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1250 0 0 {name=MPSPa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l129 lab=straight_n}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l130 lab=ref_on}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1250 0 0 {name=MPSPb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1280 0 1 {name=l133 lab=straight_n}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l134 lab=polarity}
C {devices/lab_pin.sym} 360 1220 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 360 1250 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 1250 0 0 {name=MNSPa L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l137 lab=straight_n}
C {devices/lab_pin.sym} 560 1250 0 0 {name=l138 lab=ref_on}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l139 lab=sp_mid}
C {devices/lab_pin.sym} 600 1250 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1250 0 0 {name=MNSPb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1220 0 1 {name=l141 lab=sp_mid}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l142 lab=polarity}
C {devices/lab_pin.sym} 840 1280 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 840 1250 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1250 0 0 {name=MPSNa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l145 lab=crossed_n}
C {devices/lab_pin.sym} 1040 1250 0 0 {name=l146 lab=ref_on}
C {devices/lab_pin.sym} 1080 1220 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1080 1250 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1250 0 0 {name=MPSNb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1280 0 1 {name=l149 lab=crossed_n}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l150 lab=polarity_n}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1250 0 0 {name=MNSNa L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1220 0 1 {name=l153 lab=crossed_n}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l154 lab=ref_on}
C {devices/lab_pin.sym} 1560 1280 0 1 {name=l155 lab=sn_mid}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1250 0 0 {name=MNSNb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1220 0 1 {name=l157 lab=sn_mid}
C {devices/lab_pin.sym} 1760 1250 0 0 {name=l158 lab=polarity_n}
C {devices/lab_pin.sym} 1800 1280 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=MPSPI L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l161 lab=straight}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l162 lab=straight_n}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1420 0 0 {name=MNSPI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1390 0 1 {name=l165 lab=straight}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l166 lab=straight_n}
C {devices/lab_pin.sym} 360 1450 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 360 1420 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 1420 0 0 {name=MPSNI L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l169 lab=crossed}
C {devices/lab_pin.sym} 560 1420 0 0 {name=l170 lab=crossed_n}
C {devices/lab_pin.sym} 600 1390 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 600 1420 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 1420 0 0 {name=MNSNI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1390 0 1 {name=l173 lab=crossed}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l174 lab=crossed_n}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 840 1420 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1420 0 0 {name=MPVI L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1450 0 1 {name=l177 lab=vcm_on_n}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l178 lab=vcm_on}
C {devices/lab_pin.sym} 1080 1390 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1080 1420 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1420 0 0 {name=MNVI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1390 0 1 {name=l181 lab=vcm_on_n}
C {devices/lab_pin.sym} 1280 1420 0 0 {name=l182 lab=vcm_on}
C {devices/lab_pin.sym} 1320 1450 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1420 0 0 {name=MPVI2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1450 0 1 {name=l185 lab=vcm_drive}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=l186 lab=vcm_on_n}
C {devices/lab_pin.sym} 1560 1390 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1560 1420 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1420 0 0 {name=MNVI2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1390 0 1 {name=l189 lab=vcm_drive}
C {devices/lab_pin.sym} 1760 1420 0 0 {name=l190 lab=vcm_on_n}
C {devices/lab_pin.sym} 1800 1450 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1800 1420 0 1 {name=l192 lab=vss}
T {plate switches} 0 1710 0 0 0.4 0.4 {}
L 4 0 1750 1540 1750 {}
T {Each plate drives 300 fF. refp and refn gates 4/8 um, vcm gates LVT 8/16 um, because a standard gate
has almost no overdrive at 0.9 V at slow_cold. Every transition settles to 0.1% within 4.5 ns at slow_cold.} 0 1765 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1910 0 0 {name=MNPP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1880 0 1 {name=l193 lab=dacp}
C {devices/lab_pin.sym} 80 1910 0 0 {name=l194 lab=straight}
C {devices/lab_pin.sym} 120 1940 0 1 {name=l195 lab=refp}
C {devices/lab_pin.sym} 120 1910 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1910 0 0 {name=MPPP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1940 0 1 {name=l197 lab=dacp}
C {devices/lab_pin.sym} 320 1910 0 0 {name=l198 lab=straight_n}
C {devices/lab_pin.sym} 360 1880 0 1 {name=l199 lab=refp}
C {devices/lab_pin.sym} 360 1910 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 1910 0 0 {name=MNPN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1880 0 1 {name=l201 lab=dacp}
C {devices/lab_pin.sym} 560 1910 0 0 {name=l202 lab=crossed}
C {devices/lab_pin.sym} 600 1940 0 1 {name=l203 lab=refn}
C {devices/lab_pin.sym} 600 1910 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 1910 0 0 {name=MPPN L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1940 0 1 {name=l205 lab=dacp}
C {devices/lab_pin.sym} 800 1910 0 0 {name=l206 lab=crossed_n}
C {devices/lab_pin.sym} 840 1880 0 1 {name=l207 lab=refn}
C {devices/lab_pin.sym} 840 1910 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1910 0 0 {name=MNPC L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1880 0 1 {name=l209 lab=dacp}
C {devices/lab_pin.sym} 1040 1910 0 0 {name=l210 lab=vcm_drive}
C {devices/lab_pin.sym} 1080 1940 0 1 {name=l211 lab=vcm}
C {devices/lab_pin.sym} 1080 1910 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1910 0 0 {name=MPPC L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1940 0 1 {name=l213 lab=dacp}
C {devices/lab_pin.sym} 1280 1910 0 0 {name=l214 lab=vcm_on_n}
C {devices/lab_pin.sym} 1320 1880 0 1 {name=l215 lab=vcm}
C {devices/lab_pin.sym} 1320 1910 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 2080 0 0 {name=MNNN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l217 lab=dacn}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l218 lab=straight}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l219 lab=refn}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 2080 0 0 {name=MPNN L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2110 0 1 {name=l221 lab=dacn}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l222 lab=straight_n}
C {devices/lab_pin.sym} 360 2050 0 1 {name=l223 lab=refn}
C {devices/lab_pin.sym} 360 2080 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 2080 0 0 {name=MNNP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l225 lab=dacn}
C {devices/lab_pin.sym} 560 2080 0 0 {name=l226 lab=crossed}
C {devices/lab_pin.sym} 600 2110 0 1 {name=l227 lab=refp}
C {devices/lab_pin.sym} 600 2080 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 2080 0 0 {name=MPNP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 2110 0 1 {name=l229 lab=dacn}
C {devices/lab_pin.sym} 800 2080 0 0 {name=l230 lab=crossed_n}
C {devices/lab_pin.sym} 840 2050 0 1 {name=l231 lab=refp}
C {devices/lab_pin.sym} 840 2080 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2080 0 0 {name=MNNC L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 2050 0 1 {name=l233 lab=dacn}
C {devices/lab_pin.sym} 1040 2080 0 0 {name=l234 lab=vcm_drive}
C {devices/lab_pin.sym} 1080 2110 0 1 {name=l235 lab=vcm}
C {devices/lab_pin.sym} 1080 2080 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2080 0 0 {name=MPNC L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2110 0 1 {name=l237 lab=dacn}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l238 lab=vcm_on_n}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l239 lab=vcm}
C {devices/lab_pin.sym} 1320 2080 0 1 {name=l240 lab=vdd}
T {wire loads, estimated} 0 2370 0 0 0.4 0.4 {}
L 4 0 2410 1540 2410 {}
C {devices/parax_cap.sym} 100 2470 0 0 {name=C1 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 100 2460 0 0 {name=l241 lab=dacp}
C {devices/parax_cap.sym} 340 2470 0 0 {name=C2 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 340 2460 0 0 {name=l242 lab=dacn}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -380 0 0 {name=p3 lab=bit}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=chop}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=dac_phase}
C {devices/iopin.sym} -300 -260 0 0 {name=p6 lab=refp}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=refn}
C {devices/iopin.sym} -300 -180 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -300 -140 0 0 {name=p9 lab=dacp}
C {devices/iopin.sym} -300 -100 0 0 {name=p10 lab=dacn}
