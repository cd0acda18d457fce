* two-level netlist for the subcircuit copy tests
.subckt unit VDD VSS G D
XM1 D G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends unit

.subckt stage VDD VSS IN OUT
+ BIAS
XU1 VDD VSS IN mid unit
XR1 mid OUT VSS sky130_fd_pr__res_high_po
+ w=0.35 l=9
* gate bias node
XC1 Vcas VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2 BIAS Vcas VSS sky130_fd_pr__res_high_po w=0.35 l=9
.ends stage
