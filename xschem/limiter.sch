v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limiter.sch  antenna shunt limiter with held gate} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=LA}
C {devices/iopin.sym} 0 -40 0 0 {name=p2 lab=LB}
C {devices/ipin.sym} 0 -20 0 0 {name=p3 lab=NB5}
C {devices/iopin.sym} 0 0 0 0 {name=p4 lab=VSS}
T {shunts} 160 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 240 0 0 {name=M1 W=1000 L=0.5 nf=10 mult=2 ad=250 pd=1005 as=300 ps=1206 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l1 lab=LA}
C {devices/lab_pin.sym} 180 240 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 240 0 1 {name=l4 lab=VSS}
T {2 x 1000/0.5: 20 mA at G near 0.95 V, under 10 uA at G of 0.3 V} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M2 W=1000 L=0.5 nf=10 mult=2 ad=250 pd=1005 as=300 ps=1206 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l5 lab=LB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 220 430 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l8 lab=VSS}
T {mult on a shunt is safe, no matching} 240 410 0 0 0.2 0.2 {}
T {peak detector} 560 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 240 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad=2 pd=9 as=2 ps=9 nrd=0.125 nrs=0.125 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l9 lab=LA}
C {devices/lab_pin.sym} 580 240 0 0 {name=l10 lab=LA}
C {devices/lab_pin.sym} 620 270 0 1 {name=l11 lab=PEAK}
C {devices/lab_pin.sym} 620 240 0 1 {name=l12 lab=VSS}
T {W=4: charges the hold cap within a half period} 640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad=2 pd=9 as=2 ps=9 nrd=0.125 nrs=0.125 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l13 lab=LB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l14 lab=LB}
C {devices/lab_pin.sym} 620 430 0 1 {name=l15 lab=PEAK}
C {devices/lab_pin.sym} 620 400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 560 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad=2 pd=9 as=2 ps=9 nrd=0.125 nrs=0.125 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 1 {name=l17 lab=PEAK}
C {devices/lab_pin.sym} 580 560 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 620 590 0 1 {name=l19 lab=G}
C {devices/lab_pin.sym} 620 560 0 1 {name=l20 lab=PEAK}
T {PMOS level shift, well on its source: no body effect, so the clamp moves less with the field} 640 570 0 0 0.2 0.2 {}
T {hold and bleed} 960 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 240 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l21 lab=G}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l22 lab=VSS}
T {10 pF} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M6 W=0.42 L=20 nf=1 mult=1 ad=0.21 pd=1.84 as=0.21 ps=1.84 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l23 lab=G}
C {devices/lab_pin.sym} 980 400 0 0 {name=l24 lab=NB5}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l25 lab=BLEED}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 560 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 ad=0.21 pd=1.84 as=0.21 ps=1.84 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l27 lab=BLEED}
C {devices/lab_pin.sym} 980 560 0 0 {name=l28 lab=NB5}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l30 lab=VSS}
T {two 0.42/20 in series (longest L of the kit) from the 1/4 NB5 diode: about 8 nA, so G droops 0.8 V/ms on 10 pF} 1040 570 0 0 0.2 0.2 {}
T {wire loads} 1360 140 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1400 240 0 0 {name=C2 gnd=VSS value=100f m=1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l31 lab=LA}
C {devices/parax_cap.sym} 1500 240 0 0 {name=C3 gnd=VSS value=100f m=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l32 lab=LB}
C {devices/parax_cap.sym} 1600 240 0 0 {name=C4 gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l33 lab=G}
C {devices/parax_cap.sym} 1700 240 0 0 {name=C5 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l34 lab=PEAK}
T {wide antenna straps} 1380 270 0 0 0.2 0.2 {}
