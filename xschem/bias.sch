v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  bias currents and VBI from IREF} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -20 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 0 0 0 0 {name=p4 lab=NB5}
C {devices/opin.sym} 0 20 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} 0 40 0 0 {name=p6 lab=PBIAS}
C {devices/opin.sym} 0 60 0 0 {name=p7 lab=VBI}
T {reference diode} 160 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 180 240 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 220 270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 240 0 1 {name=l4 lab=VSS}
T {L=4: unit of every 1.8 V NMOS mirror, 1.0 uA at W=2} 240 250 0 0 0.2 0.2 {}
T {NBIAS filter} 360 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 240 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 210 0 1 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 400 270 0 1 {name=l6 lab=NBIAS}
C {devices/lab_pin.sym} 380 240 0 0 {name=l7 lab=VSS}
T {about 50 kohm; with C1 keeps carrier pickup on the pin away from the tail gates} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 240 0 0 {name=C1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 560 210 0 1 {name=l8 lab=NBIAS}
C {devices/lab_pin.sym} 560 270 0 1 {name=l9 lab=VSS}
T {2 pF as two 22.3 um units (the generator stops at 30 um)} 580 250 0 0 0.2 0.2 {}
T {PBIAS} 160 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M2 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l11 lab=PBIAS}
C {devices/lab_pin.sym} 180 560 0 0 {name=l12 lab=NBIAS}
C {devices/lab_pin.sym} 220 590 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 220 560 0 1 {name=l14 lab=VSS}
T {W=2 L=8: half of IREF, 0.5 uA} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 180 460 0 0 {name=l16 lab=PBIAS}
C {devices/lab_pin.sym} 220 490 0 1 {name=l17 lab=PBIAS}
C {devices/lab_pin.sym} 220 460 0 1 {name=l18 lab=VDD}
T {L=4: unit of every PMOS source, 0.5 uA at W=2} 240 470 0 0 0.2 0.2 {}
T {NB5} 460 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 460 0 0 {name=M4 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 480 460 0 0 {name=l21 lab=PBIAS}
C {devices/lab_pin.sym} 520 490 0 1 {name=l22 lab=NB5}
C {devices/lab_pin.sym} 520 460 0 1 {name=l23 lab=VDD}
T {L=8 for 0.2 uA into the rectifier sink; a narrower device runs high} 540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 560 0 0 {name=M5 W=1 L=4 nf=1 mult=1 ad=0.5 pd=3 as=0.5 ps=3 nrd=0.5 nrs=0.5 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l24 lab=NB5}
C {devices/lab_pin.sym} 480 560 0 0 {name=l25 lab=NB5}
C {devices/lab_pin.sym} 520 590 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 520 560 0 1 {name=l27 lab=VSS}
T {same device as the sink, which sits on ENV above VDD} 540 570 0 0 0.2 0.2 {}
T {VBI} 760 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 460 0 0 {name=M6 W=2 L=4 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 460 0 0 {name=l30 lab=PBIAS}
C {devices/lab_pin.sym} 820 490 0 1 {name=l31 lab=VBI}
C {devices/lab_pin.sym} 820 460 0 1 {name=l32 lab=VDD}
T {0.5 uA} 840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=M7 W=10 L=1 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 1 {name=l33 lab=VBI}
C {devices/lab_pin.sym} 780 560 0 0 {name=l34 lab=VBI}
C {devices/lab_pin.sym} 820 590 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 560 0 1 {name=l36 lab=VSS}
T {weak inversion at W/L 10: VBI 0.44 to 0.56 V over corners} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 560 0 0 {name=C5 model=cap_mim_m3_1 W=28.8 L=28.8 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 960 530 0 1 {name=l37 lab=VBI}
C {devices/lab_pin.sym} 960 590 0 1 {name=l38 lab=VSS}
T {20 pF bypass as twelve 28.8 um units: kT/C of 14 uV rms, under the 20 uV budget} 980 570 0 0 0.2 0.2 {}
