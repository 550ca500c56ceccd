* bias, extracted by Magic
.subckt bias VDD VSS TOP BOT
X0 TOP n1 VSS sky130_fd_pr__res_high_po_0p35 l=10
X1 n2 n1 VSS sky130_fd_pr__res_high_po_0p35 l=20
X2 n2 BOT VSS sky130_fd_pr__res_high_po_0p35 l=10
X3 BOT n3 VSS sky130_fd_pr__res_high_po_0p35 l=5
X4 n3 VDD VSS sky130_fd_pr__res_high_po_0p69 l=5
X5 VDD n4 VSS sky130_fd_pr__res_high_po_0p35 l=5
X6 n4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=5
X7 TOP n4 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
Cw0 n1 VSS 4e-15
Cw1 n2 VSS 8e-15
Cw2 n1 VDD 1e-15
Cw3 TOP VSS 2e-15
Cw4 n1 n2 1e-15
Cw5 n3 VSS 3e-15
.ends bias
