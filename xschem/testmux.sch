v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {testmux.sch  test-mode routing of VB and FMI} 0 -140 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=TEST_EN}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=TIN}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=VBI}
C {devices/opin.sym} 0 -20 0 0 {name=p4 lab=VB}
C {devices/ipin.sym} 0 0 0 0 {name=p5 lab=FMI}
C {devices/opin.sym} 0 20 0 0 {name=p6 lab=FMI_PAD}
C {devices/iopin.sym} 0 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 60 0 0 {name=p8 lab=VSS}
T {TEST_EN inverter} 160 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 220 0 0 {name=l2 lab=TEST_EN}
C {devices/lab_pin.sym} 220 250 0 1 {name=l3 lab=TEST_EN_B}
C {devices/lab_pin.sym} 220 220 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l5 lab=TEST_EN_B}
C {devices/lab_pin.sym} 180 320 0 0 {name=l6 lab=TEST_EN}
C {devices/lab_pin.sym} 220 350 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l8 lab=VSS}
T {static logic, drives six small gates} 240 330 0 0 0.2 0.2 {}
T {TIN to VB in test mode} 460 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 1 {name=l9 lab=TIN}
C {devices/lab_pin.sym} 480 220 0 0 {name=l10 lab=TEST_EN}
C {devices/lab_pin.sym} 520 250 0 1 {name=l11 lab=VB}
C {devices/lab_pin.sym} 520 220 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l13 lab=TIN}
C {devices/lab_pin.sym} 480 320 0 0 {name=l14 lab=TEST_EN_B}
C {devices/lab_pin.sym} 520 350 0 1 {name=l15 lab=VB}
C {devices/lab_pin.sym} 520 320 0 1 {name=l16 lab=VDD}
T {minimum gates keep charge injection onto VB small; VB loads only gates} 540 330 0 0 0.2 0.2 {}
T {VBI to VB in normal mode} 760 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=l17 lab=VBI}
C {devices/lab_pin.sym} 780 220 0 0 {name=l18 lab=TEST_EN_B}
C {devices/lab_pin.sym} 820 250 0 1 {name=l19 lab=VB}
C {devices/lab_pin.sym} 820 220 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 1 {name=l21 lab=VBI}
C {devices/lab_pin.sym} 780 320 0 0 {name=l22 lab=TEST_EN}
C {devices/lab_pin.sym} 820 350 0 1 {name=l23 lab=VB}
C {devices/lab_pin.sym} 820 320 0 1 {name=l24 lab=VDD}
T {VBI near 0.5 V: the NMOS side conducts} 840 330 0 0 0.2 0.2 {}
T {FMI to the pad in test mode} 160 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l26 lab=FMI}
C {devices/lab_pin.sym} 180 520 0 0 {name=l27 lab=TEST_EN}
C {devices/lab_pin.sym} 220 550 0 1 {name=l28 lab=FMI_PAD}
C {devices/lab_pin.sym} 220 520 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 1 {name=l30 lab=FMI}
C {devices/lab_pin.sym} 180 620 0 0 {name=l31 lab=TEST_EN_B}
C {devices/lab_pin.sym} 220 650 0 1 {name=l32 lab=FMI_PAD}
C {devices/lab_pin.sym} 220 620 0 1 {name=l33 lab=VDD}
T {about 2 kohm into the 5 pF pad, 10 ns} 240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 1 {name=l34 lab=FMI_PAD}
C {devices/lab_pin.sym} 480 520 0 0 {name=l35 lab=TEST_EN_B}
C {devices/lab_pin.sym} 520 550 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 520 520 0 1 {name=l37 lab=VSS}
T {holds the pad low outside test mode} 540 530 0 0 0.2 0.2 {}
