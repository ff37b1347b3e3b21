* shunt, extracted by Magic
.subckt shunt LA G VSS
X0 LA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=29 pd=200.58 as=14.5 ps=100.29 w=100 l=0.5
X1 VSS G LA VSS sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.29 as=29 ps=200.58 w=100 l=0.5
X2 LA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=29 pd=200.58 as=14.5 ps=100.29 w=100 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.29 as=14.5 ps=100.29 w=100 l=0.5
X4 G VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X5 LA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=4 l=1
C0 LA VSS 1.2e-13
.ends shunt
