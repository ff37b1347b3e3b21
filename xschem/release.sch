v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {release.sch  deep-pause fall and return detectors with the FMI latch} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=LA}
C {devices/iopin.sym} 0 -40 0 0 {name=p2 lab=LB}
C {devices/ipin.sym} 0 -20 0 0 {name=p3 lab=CMP}
C {devices/opin.sym} 0 0 0 0 {name=p4 lab=FMI}
C {devices/ipin.sym} 0 20 0 0 {name=p5 lab=NB5}
C {devices/ipin.sym} 0 40 0 0 {name=p6 lab=PBIAS}
C {devices/iopin.sym} 0 60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 80 0 0 {name=p8 lab=VSS}
T {fast envelope ENVF} 160 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad=1.0 pd=5 as=1.0 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=LA}
C {devices/lab_pin.sym} 220 230 0 1 {name=l2 lab=ENVF}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=LA}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {diode from LA, a fifth of the rectifier's: refills ENVF's 0.4 pF within one carrier peak} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 200 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 ad=1.0 pd=5 as=1.0 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=LB}
C {devices/lab_pin.sym} 480 230 0 1 {name=l6 lab=ENVF}
C {devices/lab_pin.sym} 440 200 0 0 {name=l7 lab=LB}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
T {same as M1, from LB} 500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 200 0 0 {name=M3 W=1.5 L=4 nf=1 mult=1 ad=0.75 pd=4.0 as=0.75 ps=4.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=ENVF}
C {devices/lab_pin.sym} 740 230 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 lab=NB5}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
T {sink from the coil, 1.5 NB5 units (0.3 uA): ENVF droops 0.8 to 0.9 V/us, 11 mV ripple on D} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l13 lab=ENVF}
C {devices/lab_pin.sym} 980 230 0 0 {name=l14 lab=VSS}
T {hold, 0.25 pF; with C2 in series with C3 ENVF carries about 0.4 pF} 1020 250 0 0 0.2 0.2 {}
T {coupling onto D} 1220 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 200 0 0 {name=C2 model=cap_mim_m3_1 W=3.98 L=3.98 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l16 lab=ENVF}
T {0.5 pF, bottom plate on the driven ENVF; 16 units of 3.98 um, the unit of C3, C7 and C8, so that the ratios hold in silicon} 1300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 200 0 0 {name=C3 model=cap_mim_m3_1 W=3.98 L=3.98 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l18 lab=VSS}
T {0.3 pF in 9 units of 3.98 um: D takes 0.54 of each ENVF step, enough for a 200 mV dip to clear V_RET at ss while a 100 mV dip stays under it at ff} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1780 200 0 0 {name=R1 W=0.35 L=405 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l19 lab=D}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l20 lab=VMD}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l21 lab=VSS}
T {3 Mohm: the lagging copy follows with 2.2 to 3.7 us over corners} 1820 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 200 0 0 {name=M4 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l22 lab=D}
C {devices/lab_pin.sym} 2060 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l25 lab=VSS}
T {junction clamp on D below VSS} 2080 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l26 lab=D}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l29 lab=VDD}
T {junction clamp on D above VDD} 2340 250 0 0 0.2 0.2 {}
T {rest level VMD of D, thresholds VH and VL about it} 160 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M6 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l32 lab=VMD}
C {devices/lab_pin.sym} 220 470 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 500 0 0 {name=l34 lab=PBIAS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l35 lab=VDD}
T {0.27 uA keeps VMD stiff (about 120 kohm) against the current through R1} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=M7 W=2 L=4 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 1 {name=l36 lab=VMD}
C {devices/lab_pin.sym} 480 530 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 440 500 0 0 {name=l38 lab=VMD}
C {devices/lab_pin.sym} 480 500 0 1 {name=l39 lab=VSS}
T {VMD 0.54 to 0.64 V over corners, inside both pairs' input range} 500 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 500 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l40 lab=VMD}
C {devices/lab_pin.sym} 720 530 0 0 {name=l41 lab=VSS}
T {0.8 pF bypass on VMD} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 500 0 0 {name=M8 W=2 L=16 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l42 lab=VH}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 960 500 0 0 {name=l44 lab=PBIAS}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l45 lab=VDD}
T {0.135 uA down the threshold string} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 500 0 0 {name=R2 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 530 0 0 {name=l46 lab=VMD}
C {devices/lab_pin.sym} 1240 470 0 0 {name=l47 lab=VH}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l48 lab=VSS}
T {V_RET: 57 mV on D at tt, about 105 mV of ENVF rise} 1280 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=R3 W=0.35 L=740 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l49 lab=VL}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l50 lab=VMD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l51 lab=VSS}
T {V_DEEP: 97 mV on D at tt, about 180 mV of ENVF fall; high_po keeps its temperature coefficient} 1540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 500 0 0 {name=M9 W=1 L=8 nf=1 mult=1 ad=0.5 pd=3 as=0.5 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 470 0 1 {name=l52 lab=VL}
C {devices/lab_pin.sym} 1780 530 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l54 lab=NB5}
C {devices/lab_pin.sym} 1780 500 0 1 {name=l55 lab=VSS}
T {takes the string current back out below VMD, 0.13 uA} 1800 550 0 0 0.2 0.2 {}
T {DEEP: D below VL} 160 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M10 W=8 L=2 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l56 lab=DD}
C {devices/lab_pin.sym} 220 770 0 1 {name=l57 lab=SD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l58 lab=D}
C {devices/lab_pin.sym} 220 800 0 1 {name=l59 lab=SD}
T {lvt pair in its own well: VMD plus Vgs leaves tail headroom at ss 1.62 V; 16 um2 a device keeps the offset spread a few mV, for 0.14 pF more on D} 240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=M11 W=8 L=2 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 830 0 1 {name=l60 lab=OD}
C {devices/lab_pin.sym} 480 770 0 1 {name=l61 lab=SD}
C {devices/lab_pin.sym} 440 800 0 0 {name=l62 lab=VL}
C {devices/lab_pin.sym} 480 800 0 1 {name=l63 lab=SD}
T {output on the VL side, because SD follows D down once D is below VL} 500 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M12 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l64 lab=DD}
C {devices/lab_pin.sym} 740 830 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 700 800 0 0 {name=l66 lab=DD}
C {devices/lab_pin.sym} 740 800 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=M13 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l68 lab=OD}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 960 800 0 0 {name=l70 lab=DD}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l71 lab=VSS}
T {mirror load, 16 um2 a device: at 2 um2 its mismatch set most of the threshold spread} 1020 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=M14 W=2 L=16 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l72 lab=SD}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l74 lab=PBIAS}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l75 lab=VDD}
T {tail, 0.135 uA} 1280 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l76 lab=DEEP}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l78 lab=OD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l79 lab=VSS}
T {on at rest, off while D is below VL} 1540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=M16 W=2 L=16 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l80 lab=DEEP}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l82 lab=PBIAS}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l83 lab=VDD}
T {load, 0.135 uA, the only current of the second stages at rest} 1800 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l84 lab=DEEPB}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l86 lab=DEEP}
C {devices/lab_pin.sym} 2040 800 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 800 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l88 lab=DEEPB}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l90 lab=DEEP}
C {devices/lab_pin.sym} 2300 800 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 800 0 0 {name=C7 model=cap_mim_m3_1 W=3.98 L=3.98 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 770 0 0 {name=l92 lab=D}
C {devices/lab_pin.sym} 2540 830 0 0 {name=l93 lab=DEEPB}
T {32 fF, one 3.98 um unit: DEEPB falling kicks D down by 43 to 50 mV, hysteresis well above the ripple} 2580 850 0 0 0.2 0.2 {}
T {RET: D above VH} 160 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M19 W=8 L=2 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l94 lab=RD}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l95 lab=SR}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l96 lab=D}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l97 lab=SR}
T {same pair as M10 and M11} 240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1100 0 0 {name=M20 W=8 L=2 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l98 lab=OR}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l99 lab=SR}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l100 lab=VH}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l101 lab=SR}
T {output on the VH side, off at rest} 500 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M21 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l102 lab=RD}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l104 lab=RD}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=M22 W=2 L=8 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l106 lab=OR}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l108 lab=RD}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l109 lab=VSS}
T {mirror load, as M12 and M13} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1100 0 0 {name=M23 W=2 L=16 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l110 lab=SR}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l112 lab=PBIAS}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l113 lab=VDD}
T {tail, 0.135 uA} 1280 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l114 lab=RETB}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l116 lab=OR}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l117 lab=VSS}
T {off at rest} 1540 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1100 0 0 {name=M25 W=2 L=16 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1130 0 1 {name=l118 lab=RETB}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l120 lab=PBIAS}
C {devices/lab_pin.sym} 1780 1100 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1100 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1070 0 1 {name=l122 lab=RET}
C {devices/lab_pin.sym} 2040 1130 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2000 1100 0 0 {name=l124 lab=RETB}
C {devices/lab_pin.sym} 2040 1100 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1100 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1130 0 1 {name=l126 lab=RET}
C {devices/lab_pin.sym} 2300 1070 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2260 1100 0 0 {name=l128 lab=RETB}
C {devices/lab_pin.sym} 2300 1100 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1100 0 0 {name=C8 model=cap_mim_m3_1 W=3.98 L=3.98 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1070 0 0 {name=l130 lab=D}
C {devices/lab_pin.sym} 2540 1130 0 0 {name=l131 lab=RET}
T {32 fF, one 3.98 um unit: RET rising kicks D up by 53 to 59 mV} 2580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l132 lab=RETX}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l134 lab=RET}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l135 lab=VSS}
T {the latch sees RET only after the inverter that drives C8} 2840 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 1100 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 1130 0 1 {name=l136 lab=RETX}
C {devices/lab_pin.sym} 3080 1070 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3040 1100 0 0 {name=l138 lab=RET}
C {devices/lab_pin.sym} 3080 1100 0 1 {name=l139 lab=VDD}
T {latch: FMI low while CMP is low or DEEP is set; RET while FMI is low holds it high until CMP returns} 160 1320 0 0 0.3 0.3 {}
T {PAUSE = !(CMP & DEEPB)   SET = !(RETX | FMI)   H = !(CMP | HX)   HX = !(SET | H)   FMI = !(PAUSE & HX)} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1450 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1480 0 1 {name=l140 lab=PAUSE}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l142 lab=CMP}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l143 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1450 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1480 0 1 {name=l144 lab=PAUSE}
C {devices/lab_pin.sym} 480 1420 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l146 lab=DEEPB}
C {devices/lab_pin.sym} 480 1450 0 1 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1450 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1420 0 1 {name=l148 lab=PAUSE}
C {devices/lab_pin.sym} 740 1480 0 1 {name=l149 lab=NP}
C {devices/lab_pin.sym} 700 1450 0 0 {name=l150 lab=CMP}
C {devices/lab_pin.sym} 740 1450 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1450 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1420 0 1 {name=l152 lab=NP}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 960 1450 0 0 {name=l154 lab=DEEPB}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1450 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1480 0 1 {name=l156 lab=NS}
C {devices/lab_pin.sym} 1260 1420 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l158 lab=RETX}
C {devices/lab_pin.sym} 1260 1450 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1450 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1480 0 1 {name=l160 lab=SET}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l161 lab=NS}
C {devices/lab_pin.sym} 1480 1450 0 0 {name=l162 lab=FMI}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1450 0 0 {name=M36 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1420 0 1 {name=l164 lab=SET}
C {devices/lab_pin.sym} 1780 1480 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1740 1450 0 0 {name=l166 lab=RETX}
C {devices/lab_pin.sym} 1780 1450 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1450 0 0 {name=M37 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1420 0 1 {name=l168 lab=SET}
C {devices/lab_pin.sym} 2040 1480 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 2000 1450 0 0 {name=l170 lab=FMI}
C {devices/lab_pin.sym} 2040 1450 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1650 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l172 lab=NH}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l174 lab=CMP}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l175 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1650 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1680 0 1 {name=l176 lab=H}
C {devices/lab_pin.sym} 480 1620 0 1 {name=l177 lab=NH}
C {devices/lab_pin.sym} 440 1650 0 0 {name=l178 lab=HX}
C {devices/lab_pin.sym} 480 1650 0 1 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1650 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1620 0 1 {name=l180 lab=H}
C {devices/lab_pin.sym} 740 1680 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 700 1650 0 0 {name=l182 lab=CMP}
C {devices/lab_pin.sym} 740 1650 0 1 {name=l183 lab=VSS}
T {CMP high resets H and wins over SET} 760 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1650 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1620 0 1 {name=l184 lab=H}
C {devices/lab_pin.sym} 1000 1680 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 960 1650 0 0 {name=l186 lab=HX}
C {devices/lab_pin.sym} 1000 1650 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1650 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1680 0 1 {name=l188 lab=NX}
C {devices/lab_pin.sym} 1260 1620 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l190 lab=SET}
C {devices/lab_pin.sym} 1260 1650 0 1 {name=l191 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1650 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=l192 lab=HX}
C {devices/lab_pin.sym} 1520 1620 0 1 {name=l193 lab=NX}
C {devices/lab_pin.sym} 1480 1650 0 0 {name=l194 lab=H}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1650 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1620 0 1 {name=l196 lab=HX}
C {devices/lab_pin.sym} 1780 1680 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1740 1650 0 0 {name=l198 lab=SET}
C {devices/lab_pin.sym} 1780 1650 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1650 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1620 0 1 {name=l200 lab=HX}
C {devices/lab_pin.sym} 2040 1680 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 2000 1650 0 0 {name=l202 lab=H}
C {devices/lab_pin.sym} 2040 1650 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1850 0 0 {name=M46 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1880 0 1 {name=l204 lab=FMI}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 180 1850 0 0 {name=l206 lab=PAUSE}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l207 lab=VDD}
T {FMI driver, as strong as the comparator's own output stage: 5 pF pad in test mode} 240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1850 0 0 {name=M47 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1880 0 1 {name=l208 lab=FMI}
C {devices/lab_pin.sym} 480 1820 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l210 lab=HX}
C {devices/lab_pin.sym} 480 1850 0 1 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1850 0 0 {name=M48 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1820 0 1 {name=l212 lab=FMI}
C {devices/lab_pin.sym} 740 1880 0 1 {name=l213 lab=NF}
C {devices/lab_pin.sym} 700 1850 0 0 {name=l214 lab=PAUSE}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1850 0 0 {name=M49 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1820 0 1 {name=l216 lab=NF}
C {devices/lab_pin.sym} 1000 1880 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 960 1850 0 0 {name=l218 lab=HX}
C {devices/lab_pin.sym} 1000 1850 0 1 {name=l219 lab=VSS}
