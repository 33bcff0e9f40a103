v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback_dac.sch   RZ feedback DAC, three-level plate drivers} 0 -600 0 0 0.5 0.5 {}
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
T {POLARITY, BIT XOR CHOP
------------------------------------------------------------} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=chop}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=chop_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=chop_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=chop}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {chop_n for the xor only} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNXT L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=polarity}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=chop_n}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=bit}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPXT L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=bit}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=chop}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=polarity}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPXI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=chop}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=bit}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=polarity}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MNXI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l21 lab=polarity}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=bit}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l23 lab=chop_n}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
T {Six-transistor xor. The transmission gate passes bit while chop is low,
and the pair powered from chop and chop_n inverts bit while chop is high.} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=polarity}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l27 lab=polarity_n}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNPI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l29 lab=polarity_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=polarity}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l32 lab=vss}
T {polarity settles in the RZ phase and is
static through the DAC phase} 1440 50 0 0 0.2 0.2 {}
T {BREAK BEFORE MAKE
------------------------------------------------------------} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPV1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=dac_phase}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=vcm_on_stack}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPV2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l37 lab=vcm_on_stack}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=ref_on}
C {devices/lab_pin.sym} 220 330 0 1 {name=l39 lab=vcm_on}
C {devices/lab_pin.sym} 220 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNV1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l41 lab=vcm_on}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=dac_phase}
C {devices/lab_pin.sym} 420 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNV2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l45 lab=vcm_on}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=ref_on}
C {devices/lab_pin.sym} 620 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l48 lab=vss}
T {vcm_on = dac_phase nor ref_on, so vcm closes
only after ref_on has fallen} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPVD L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l50 lab=vcm_on}
C {devices/lab_pin.sym} 920 330 0 1 {name=l51 lab=vcm_on_n}
C {devices/lab_pin.sym} 920 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNVD L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l53 lab=vcm_on_n}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l54 lab=vcm_on}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l56 lab=vss}
T {drives both LVT vcm gates} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPR1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=dac_phase}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=ref_on_n}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPR2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l62 lab=vcm_on_n}
C {devices/lab_pin.sym} 220 530 0 1 {name=l63 lab=ref_on_n}
C {devices/lab_pin.sym} 220 500 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNR1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l65 lab=ref_on_n}
C {devices/lab_pin.sym} 380 500 0 0 {name=l66 lab=dac_phase}
C {devices/lab_pin.sym} 420 530 0 1 {name=l67 lab=ref_on_stack}
C {devices/lab_pin.sym} 420 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNR2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l69 lab=ref_on_stack}
C {devices/lab_pin.sym} 580 500 0 0 {name=l70 lab=vcm_on_n}
C {devices/lab_pin.sym} 620 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l72 lab=vss}
T {ref_on_n = dac_phase nand vcm_on_n, so the references
close only after the vcm gates have risen} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MPRD L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l74 lab=ref_on_n}
C {devices/lab_pin.sym} 920 530 0 1 {name=l75 lab=ref_on}
C {devices/lab_pin.sym} 920 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MNRD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l77 lab=ref_on}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l78 lab=ref_on_n}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l80 lab=vss}
T {NMOS enables} 940 550 0 0 0.2 0.2 {}
T {Gate widths keep the make delays of the two pulse edges within 0.2 ns of each other
at slow_cold, so the pulse keeps its width.} 0 600 0 0 0.25 0.25 {}
T {PLATE SWITCHES
------------------------------------------------------------} 0 670 0 0 0.4 0.4 {}
T {Each plate drives 3 units of 50 fF plus wiring, about 0.2 pF. The polarity transistor sits at the
reference and the enable at the plate, so refp and refn are never joined while polarity is static.
One LVT PMOS returns each plate to vcm, because an NMOS has no overdrive at 0.9 V at slow_cold.} 0 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPAP L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l81 lab=refp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 lab=polarity_n}
C {devices/lab_pin.sym} 20 930 0 1 {name=l83 lab=ref_high_p}
C {devices/lab_pin.sym} 20 900 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MPEP L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l85 lab=ref_high_p}
C {devices/lab_pin.sym} 180 900 0 0 {name=l86 lab=ref_on_n}
C {devices/lab_pin.sym} 220 930 0 1 {name=l87 lab=dacp}
C {devices/lab_pin.sym} 220 900 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNEP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l89 lab=dacp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l90 lab=ref_on}
C {devices/lab_pin.sym} 420 930 0 1 {name=l91 lab=ref_low_p}
C {devices/lab_pin.sym} 420 900 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MNAP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l93 lab=ref_low_p}
C {devices/lab_pin.sym} 580 900 0 0 {name=l94 lab=polarity_n}
C {devices/lab_pin.sym} 620 930 0 1 {name=l95 lab=refn}
C {devices/lab_pin.sym} 620 900 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MPCP L=0.35 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l97 lab=vcm}
C {devices/lab_pin.sym} 780 900 0 0 {name=l98 lab=vcm_on_n}
C {devices/lab_pin.sym} 820 930 0 1 {name=l99 lab=dacp}
C {devices/lab_pin.sym} 820 900 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPAN L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l101 lab=refp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l102 lab=polarity}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l103 lab=ref_high_n}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPEN L=0.15 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l105 lab=ref_high_n}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l106 lab=ref_on_n}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l107 lab=dacn}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNEN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l109 lab=dacn}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l110 lab=ref_on}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l111 lab=ref_low_n}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNAN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l113 lab=ref_low_n}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l114 lab=polarity}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l115 lab=refn}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1100 0 0 {name=MPCN L=0.35 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l118 lab=vcm_on_n}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l119 lab=dacn}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l120 lab=vdd}
T {PMOS stack 1.4 kOhm at 1.35 V, NMOS stack 1.0 kOhm at 0.45 V,
vcm LVT 1.4 kOhm at 0.9 V, all at slow_cold. A plate settles to 0.1%
within 3.3 ns of the dac_phase edge at slow_cold.} 40 1150 0 0 0.2 0.2 {}
T {WIRE LOADS, ESTIMATED
------------------------------------------------------------} 0 1270 0 0 0.4 0.4 {}
C {devices/parax_cap.sym} 0 1400 0 0 {name=C1 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l121 lab=dacp}
C {devices/parax_cap.sym} 200 1400 0 0 {name=C2 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 200 1390 0 1 {name=l122 lab=dacn}
T {20 fF of route to the capacitor array} 0 1450 0 0 0.25 0.25 {}
