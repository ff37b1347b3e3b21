v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limiter.sch  antenna shunt limiter, held and fast paths} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=LA}
C {devices/iopin.sym} 0 -60 0 0 {name=p2 lab=LB}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=NB5}
C {devices/ipin.sym} 0 -20 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=VSS}
T {held shunts} 160 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M1 W=1000 L=0.5 nf=10 mult=2 ad=250 pd=1005 as=300 ps=1206 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=LA}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {2 x 1000/0.5: 20 mA at G near 0.95 V; mult is safe, no matching} 240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=M2 W=1000 L=0.5 nf=10 mult=2 ad=250 pd=1005 as=300 ps=1206 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l5 lab=LB}
C {devices/lab_pin.sym} 180 340 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 220 370 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 340 0 1 {name=l8 lab=VSS}
T {held threshold} 560 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M3 W=20 L=1 nf=1 mult=1 ad=10.0 pd=41.0 as=10.0 ps=41.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l9 lab=LA}
C {devices/lab_pin.sym} 580 200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 620 230 0 1 {name=l11 lab=HA}
C {devices/lab_pin.sym} 620 200 0 1 {name=l12 lab=NW}
T {20/1, gate on VDD: passes IH at VDD + |Vtp|, 2.3 to 2.8 V over corners} 640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 340 0 0 {name=M4 W=20 L=1 nf=1 mult=1 ad=10.0 pd=41.0 as=10.0 ps=41.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 310 0 1 {name=l13 lab=LB}
C {devices/lab_pin.sym} 580 340 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 620 370 0 1 {name=l15 lab=HB}
C {devices/lab_pin.sym} 620 340 0 1 {name=l16 lab=NW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 480 0 0 {name=M5 W=5 L=4 nf=1 mult=1 ad=2.5 pd=11.0 as=2.5 ps=11.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l17 lab=HA}
C {devices/lab_pin.sym} 580 480 0 0 {name=l18 lab=NB5}
C {devices/lab_pin.sym} 620 510 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 480 0 1 {name=l20 lab=VSS}
T {IH: 5 x the NB5 diode, about 1.5 uA} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 620 0 0 {name=M6 W=5 L=4 nf=1 mult=1 ad=2.5 pd=11.0 as=2.5 ps=11.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 590 0 1 {name=l21 lab=HB}
C {devices/lab_pin.sym} 580 620 0 0 {name=l22 lab=NB5}
C {devices/lab_pin.sym} 620 650 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 620 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 760 0 0 {name=M7 W=4 L=1 nf=1 mult=1 ad=2.0 pd=9.0 as=2.0 ps=9.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l25 lab=HA}
C {devices/lab_pin.sym} 580 760 0 0 {name=l26 lab=HA}
C {devices/lab_pin.sym} 620 790 0 1 {name=l27 lab=G}
C {devices/lab_pin.sym} 620 760 0 1 {name=l28 lab=VSS}
T {only the excess over IH reaches G; blocks G when the coil swings low} 640 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=M8 W=4 L=1 nf=1 mult=1 ad=2.0 pd=9.0 as=2.0 ps=9.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l29 lab=HB}
C {devices/lab_pin.sym} 580 900 0 0 {name=l30 lab=HB}
C {devices/lab_pin.sym} 620 930 0 1 {name=l31 lab=G}
C {devices/lab_pin.sym} 620 900 0 1 {name=l32 lab=VSS}
T {hold and bleed} 960 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C1 model=cap_mim_m3_1 W=28.8 L=28.8 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l33 lab=G}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l34 lab=VSS}
T {20 pF: with 8 nA of bleed G droops 4 mV in 12 us, a few % of the shunt current where it is in weak inversion} 1020 210 0 0 0.2 0.2 {}
T {twelve 28.8 um units (20.2 pF), as the generator stops at 30 um a side; drawn as a 4 x 3 array} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 340 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 ad=0.21 pd=1.84 as=0.21 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l35 lab=G}
C {devices/lab_pin.sym} 980 340 0 0 {name=l36 lab=NB5}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l37 lab=BLEED}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l38 lab=VSS}
T {two 0.42/20 in series: about 8 nA, so G droops under 10 mV in 12 us} 1040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 480 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 ad=0.21 pd=1.84 as=0.21 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l39 lab=BLEED}
C {devices/lab_pin.sym} 980 480 0 0 {name=l40 lab=NB5}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l42 lab=VSS}
T {fast path} 1360 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=M11 W=200 L=1 nf=4 mult=1 ad=50 pd=100 as=50 ps=100 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l43 lab=LA}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l45 lab=FA}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l46 lab=NW}
T {10 x M3 into 5 kohm: turns on about 0.15 V above the held threshold, charges FA within a quarter cycle} 1440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 340 0 0 {name=M12 W=200 L=1 nf=4 mult=1 ad=50 pd=100 as=50 ps=100 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l47 lab=LB}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l49 lab=FB}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l50 lab=NW}
C {sky130_fd_pr/res_high_po.sym} 1400 480 0 0 {name=R1 W=1.41 L=20.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l51 lab=FA}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l53 lab=VSS}
T {5 kohm, no hold: FA falls within 30 ns} 1420 490 0 0 0.2 0.2 {}
T {W=1.41, a width the generator draws; L=20.46 keeps the 4.99 kohm of W=2, L=29.5 at tt} 1420 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 620 0 0 {name=R2 W=1.41 L=20.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 590 0 0 {name=l54 lab=FB}
C {devices/lab_pin.sym} 1400 650 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 760 0 0 {name=M13 W=1000 L=0.5 nf=10 mult=1 ad=250 pd=1005 as=300 ps=1206 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l57 lab=LA}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l58 lab=FA}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l60 lab=VSS}
T {fast shunts, one 1000/0.5 a side} 1440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 900 0 0 {name=M14 W=1000 L=0.5 nf=10 mult=1 ad=250 pd=1005 as=300 ps=1206 nrd=0.0005 nrs=0.0005 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l61 lab=LB}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l62 lab=FB}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l64 lab=VSS}
T {sense well} 1760 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 ad=0.21 pd=1.84 as=0.21 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l65 lab=NW}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 lab=NB5}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l68 lab=VSS}
T {bleeds the shared n-well, so NW settles a junction drop under the peak within microseconds} 1840 210 0 0 0.2 0.2 {}
T {The sense well NW is charged through the sources of M3, M4, M11 and M12. Tied to LA or LB it would couple the carrier into HA and FA.} 1760 300 0 0 0.2 0.2 {}
