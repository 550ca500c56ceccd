* pair, extracted by Magic
.subckt pair VDD VSS IN OUT TAIL
X0 OUT IN TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X1 TAIL IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=3.6 as=0.2 ps=1.6 w=2 l=0.5
X2 OUT IN TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=0.6 as=0.7
+ ps=5.2 w=2 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 VSS VSS TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 OUT IN TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=1
X7 OUT VSS TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X8 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X9 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X10 OUT VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X11 VSS VDD OUT VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X12 OUT VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X13 OUT IN TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=1 l=0.5
Cw0 OUT VSS 1e-15
Cw1 VSS OUT 2e-15
Cw2 IN TAIL 5e-16
.ends pair
