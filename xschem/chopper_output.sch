v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_output.sch   chopper for a large differential swing} 0 -420 0 0 0.5 0.5 {}
T {chop high: ap-bp, an-bn. chopb high: ap-bn, an-bp. Both low: open.} 0 -370 0 0 0.3 0.3 {}
T {NMOS bodies on vss: with the body on the a side, as in the input chopper, an open
crossed gate forward-biases its body junction once the two a-side nodes differ by
about 0.45 V, which an OTA output pair does. LVT W 10 / 20 um keep Ron near
1 kOhm at ss, 1.62 V, -40 C, under 1% of the 200 kOhm it feeds} 0 -330 0 0 0.25 0.25 {}
T {straight} 80 -200 0 0 0.3 0.3 {}
T {crossed} 80 140 0 0 0.3 0.3 {}
T {PMOS gate drive} 900 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=ap}
C {devices/iopin.sym} -200 -60 0 0 {name=p4 lab=an}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=bp}
C {devices/iopin.sym} -200 20 0 0 {name=p6 lab=bn}
C {devices/ipin.sym} -200 80 0 0 {name=p7 lab=chop}
C {devices/ipin.sym} -200 120 0 0 {name=p8 lab=chopb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MN1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=bp}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=chop}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=ap}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP1 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l5 lab=ap}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=chop_n}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l7 lab=bp}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MN2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l9 lab=bn}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l10 lab=chop}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l11 lab=an}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=MP2 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=an}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=chop_n}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=bn}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 240 0 0 {name=MN3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 210 0 1 {name=l17 lab=bn}
C {devices/lab_pin.sym} 80 240 0 0 {name=l18 lab=chopb}
C {devices/lab_pin.sym} 120 270 0 1 {name=l19 lab=ap}
C {devices/lab_pin.sym} 120 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 240 0 0 {name=MP3 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l21 lab=ap}
C {devices/lab_pin.sym} 280 240 0 0 {name=l22 lab=chopb_n}
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 lab=bn}
C {devices/lab_pin.sym} 320 240 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 240 0 0 {name=MN4 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 210 0 1 {name=l25 lab=bp}
C {devices/lab_pin.sym} 480 240 0 0 {name=l26 lab=chopb}
C {devices/lab_pin.sym} 520 270 0 1 {name=l27 lab=an}
C {devices/lab_pin.sym} 520 240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 240 0 0 {name=MP4 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 1 {name=l29 lab=an}
C {devices/lab_pin.sym} 680 240 0 0 {name=l30 lab=chopb_n}
C {devices/lab_pin.sym} 720 270 0 1 {name=l31 lab=bp}
C {devices/lab_pin.sym} 720 240 0 1 {name=l32 lab=vdd}
T {inverters sized to swing 2 x 60 fF of PMOS gate in about 1 ns} 900 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l34 lab=chop}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l35 lab=chop_n}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 lab=chop_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=chop}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=MP6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l42 lab=chopb}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l43 lab=chopb_n}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l45 lab=chopb_n}
C {devices/lab_pin.sym} 980 340 0 0 {name=l46 lab=chopb}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l48 lab=vss}
