* ---------------------------------------------------------------------
* bias_mirrors.spice  IREF bank for pair, clamp and tails
* ---------------------------------------------------------------------

* Unit current is 2.5 uA. IP and IMAX are four units each, drawn
* interleaved ABBA in one bank so that they track.

.subckt bias_mirrors VDD VSS PD IREF VBP IP IMAX IMIN

* power-down decode
XMIP PDB PD  VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* IREF diode, four units; IREF keeps flowing here in power-down
XMR1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy into the pmos diode, cut in power-down
XMC1 FEED IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 FEED IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 FEED IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 FEED IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS  VBP  PDB  FEED VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos diode, four units
XMD1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pull VBP up in power-down. Long channel keeps the off leakage low.
XMPU VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IP and IMAX bank, ABBA
XMPA1 IP   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMB1 IMAX VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMB2 IMAX VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA2 IP   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA3 IP   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMB3 IMAX VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMB4 IMAX VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA4 IP   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IMIN, one unit; joins IBIAS with the clamp's XMIM, IMAX/313 together
XMMIN IMIN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias_mirrors
