* cell, extracted
.subckt cell VDD VSS IN OUT
X0 xa_n0 OUT xa_tail VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X1 xa_tail IN GATE VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X2 xa_n0 xa_n0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=1
X3 GATE xa_n0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=1
X4 xa_tail VSS VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=1 l=4
X5 VDD GATE OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=1
X6 OUT GATE VDD VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=1
X7 VDD GATE OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=1
X8 VDD GATE OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=1
X9 OUT VSS VSS sky130_fd_pr__res_high_po w=1 l=50
X10 GATE PD VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=0.5 l=0.5
Cw0 GATE VSS 3.1e-15
Cw1 GATE OUT 1.2e-15
.ends cell
