v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower_pair.sch  matched PMOS source followers} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 20 0 0 {name=p2 lab=VB}
C {devices/opin.sym} 0 40 0 0 {name=p3 lab=INP}
C {devices/opin.sym} 0 60 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=PBIAS}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1 W=64 L=4 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {64/4 lvt in 4 fingers, 256 um2: the followers set most of the trip spread} 240 250 0 0 0.2 0.2 {}
T {n-well on its own source: no body effect, gain 0.95} 240 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=INP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M2 W=64 L=4 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M1, a separate instance for its own mismatch draw} 500 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 480 170 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 W=24 L=16 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {24/16, 1.5 times the PBIAS diode W/L: speed into the comparator gates; large area, since current mismatch moves the trip} 760 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M4 W=24 L=16 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as M3} 1020 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l13 lab=INN}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=PBIAS}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=VDD}
