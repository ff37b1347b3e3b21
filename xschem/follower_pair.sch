v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 20 0 0 {name=p2 lab=VB}
C {devices/opin.sym} 0 40 0 0 {name=p3 lab=INP}
C {devices/opin.sym} 0 60 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=PBIAS}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M1 W=16 L=4 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=INP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M2 W=16 L=4 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 480 170 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l13 lab=INN}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=PBIAS}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=VDD}
C {devices/parax_cap.sym} 1240 200 0 0 {name=C1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l17 lab=INP}
C {devices/parax_cap.sym} 1500 200 0 0 {name=C2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l18 lab=INN}
