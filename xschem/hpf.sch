v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hpf.sch  high-pass filter from ENV to A} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ENV}
C {devices/opin.sym} 0 20 0 0 {name=p2 lab=A}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {5.0 pF as four 25 um units, since the generator stops at 30 um a side: kT/C of 29 uV rms, and with R1 an RC of 31.8 us at tt} 240 250 0 0 0.2 0.2 {}
T {top plate on A, so the bottom plate's substrate capacitance loads ENV} 240 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=ENV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {same unit} 240 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 370 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} 200 430 0 0 {name=l16 lab=ENV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {same unit} 500 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 370 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 460 430 0 0 {name=l18 lab=ENV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {same unit} 760 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 370 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 720 430 0 0 {name=l20 lab=ENV}
C {sky130_fd_pr/res_xhigh_po.sym} 460 200 0 0 {name=R1 W=0.35 L=857 model=res_xhigh_po spiceprefix=X mult=1}
T {6.3 Mohm at tt: xhigh_po at its narrowest for the least area} 500 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 170 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 460 230 0 0 {name=l4 lab=VB}
C {devices/lab_pin.sym} 440 200 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off PMOS, drain diode to the n-well clamps A above VDD at field on} 760 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 230 0 1 {name=l6 lab=A}
C {devices/lab_pin.sym} 700 200 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 740 170 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M2 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off NMOS, drain diode clamps A below VSS at field off; small for leakage} 1020 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l10 lab=A}
C {devices/lab_pin.sym} 960 200 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l13 lab=VSS}
