v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rectifier.sch  peak detector from the coil onto 5 pF} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=LA}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=LB}
C {devices/opin.sym} 0 40 0 0 {name=p3 lab=ENV}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=NB5}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=5 L=0.5 nf=1 mult=1 ad=2.5 pd=11 as=2.5 ps=11 nrd=0.1 nrs=0.1 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=LA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=LA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=ENV}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {diode from LA: recharges 5 pF within a carrier peak, gain 0.77 from body effect} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M2 W=5 L=0.5 nf=1 mult=1 ad=2.5 pd=11 as=2.5 ps=11 nrd=0.1 nrs=0.1 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=LB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=LB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=ENV}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {diode from LB, same as M1} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M3 W=1 L=4 nf=1 mult=1 ad=0.5 pd=3 as=0.5 ps=3 nrd=0.5 nrs=0.5 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 lab=ENV}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=NB5}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 lab=VSS}
T {sink: copy of the NB5 diode, 0.2 uA, so 40 mV/us droop on 5 pF} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 lab=ENV}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 lab=VSS}
T {hold: 5 pF as four 25 um units (the generator stops at 30 um), ripple 1.5 mV peak to peak} 660 -20 0 0 0.2 0.2 {}
