* ---------------------------------------------------------------------
* loop_cells.spice  follower loop closed between two subcircuits
* ---------------------------------------------------------------------

.subckt amp VDD VSS INP INN OUT
XMP1 N0  INN TAIL VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XMP2 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XMN1 N0  N0  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMN2 OUT N0  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMT  TAIL VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
cw_n0 N0 VSS 2f
.ends amp

* The follower is two units, one of them given as m = 2.
.subckt cell VDD VSS IN OUT
XA  VDD VSS IN OUT GATE amp
XF1 VDD GATE OUT VSS sky130_fd_pr__nfet_01v8 W=10 L=1
XF2 VDD GATE OUT VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=2
XR  OUT VSS VSS sky130_fd_pr__res_high_po w=1 l=50
XQ  GATE PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
.ends cell

.subckt scaled A B r=1k
R1 A B {r}
.ends scaled

.subckt user VDD VSS
XS VDD VSS scaled r=2k
.ends user
