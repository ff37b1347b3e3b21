v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  offset comparator with resistive hysteresis} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 20 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 0 40 0 0 {name=p3 lab=FMI}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=NBIAS}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 W=20 L=3 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair} 160 120 0 0 0.3 0.3 {}
T {W=20 L=3, 60 um2 each: near weak inversion for speed; 0.8 mV sigma with the load} 240 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=OUT1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 W=20 L=3 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M1; its source leg carries the offset resistors} 500 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=MIRROR}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=LEG}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R1 W=1.41 L=14.265 model=res_high_po spiceprefix=X mult=1}
T {offset resistors} 680 120 0 0 0.3 0.3 {}
T {R1 + R2 with the body effect set the 10 mV falling trip} 740 250 0 0 0.2 0.2 {}
T {W=1.41, the generator's nearest width above the former W=1; lengths keep each value (3.57 and 3.63 kohm at tt)} 740 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 170 0 0 {name=l9 lab=LEG}
C {devices/lab_pin.sym} 720 230 0 0 {name=l10 lab=HYST}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R2 W=1.41 L=14.545 model=res_high_po spiceprefix=X mult=1}
T {shorted by M3 while FMI is low, 4 mV hysteresis} 1000 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 170 0 0 {name=l12 lab=HYST}
C {devices/lab_pin.sym} 980 230 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hysteresis switch} 1200 120 0 0 0.3 0.3 {}
T {on while FMI is low; small against R2} 1280 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l15 lab=HYST}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l16 lab=FMI_B}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M4 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail} 1460 120 0 0 0.3 0.3 {}
T {2 uA, twice the NBIAS unit} 1540 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l20 lab=NBIAS}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M5 W=8 L=11 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load} 160 320 0 0 0.3 0.3 {}
T {lvt, W=8 L=11: leaves M2 0.28 V of drain headroom at ss 1.62 V, -20 C} 240 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 430 0 1 {name=l23 lab=MIRROR}
C {devices/lab_pin.sym} 180 400 0 0 {name=l24 lab=MIRROR}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=M6 W=8 L=11 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 1 {name=l27 lab=OUT1}
C {devices/lab_pin.sym} 440 400 0 0 {name=l28 lab=MIRROR}
C {devices/lab_pin.sym} 480 370 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 400 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {second stage} 680 320 0 0 0.3 0.3 {}
T {lvt, so that OUT1 can still turn it on at ss 1.62 V, -20 C; small gate for speed} 740 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 430 0 1 {name=l31 lab=OUT2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l32 lab=OUT1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M8 W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA load} 1020 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l35 lab=OUT2}
C {devices/lab_pin.sym} 960 400 0 0 {name=l36 lab=NBIAS}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverters} 1200 320 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l39 lab=FMI_B}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l40 lab=OUT2}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l43 lab=FMI_B}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l44 lab=OUT2}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l47 lab=FMI}
C {devices/lab_pin.sym} 180 600 0 0 {name=l48 lab=FMI_B}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 600 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 1 {name=l51 lab=FMI}
C {devices/lab_pin.sym} 440 600 0 0 {name=l52 lab=FMI_B}
C {devices/lab_pin.sym} 480 630 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 480 600 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OUT1 clamp} 680 520 0 0 0.3 0.3 {}
T {regular Vt, W=0.42 L=1: at rest holds OUT1 about 0.5 V below the M7 trip, so M1 stays out of triode and OUT1 swings 0.5 V, not 1.3 V, at ff} 740 650 0 0 0.2 0.2 {}
T {off at the M7 trip, so the trip point and its spread stay put; L=0.5 starts to move the trip, L=0.15 breaks it} 740 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 630 0 1 {name=l55 lab=OUT1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l56 lab=OUT1}
C {devices/lab_pin.sym} 740 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l58 lab=VDD}
