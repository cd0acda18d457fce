* ---------------------------------------------------------------------
* dac_divider.spice  divider with a foot switch and a tap amplifier
* ---------------------------------------------------------------------

.subckt divider VDD VSS VCTRL PD OUT

* divider and foot switch
R1   VCTRL TAP  10k
XR2  TAP   FOOT VSS sky130_fd_pr__res_high_po w=1 l=20
XMS  FOOT  PDB  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5

* inverter from PD
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

* amplifier on the tap
XMA  OUT TAP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
RL   VDD OUT 20k

* filter and wire
C1   TAP  VSS 1p
XC   FOOT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CW   PD   VSS 5f

.ends divider
