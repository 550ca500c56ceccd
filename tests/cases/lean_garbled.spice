* pair, extracted by Magic
.subckt pair VDD VSS IN OUT TAIL
X0 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X1 TAIL IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.6 as=0.2 ps=1.6 w=2 l=0.5
Q2 OUT IN TAIL npn
Cw0 OUT VSS 1e-15
.ends pair
