* RF block for the mirror cut tests
.subckt mirror VDD VSS VBN VCAS
XMR1 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.18
XMC1 VBN VCAS N1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XRT VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=13
XRB VCAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57
.ends mirror

.subckt rfblock VDD VSS IBIAS RFIN RFOUT LX
XRFM VDD VSS IBIAS VCAS mirror
XCIN RFIN GA sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XRG GA G sky130_fd_pr__res_generic_po w=4 l=1.66
XRB IBIAS G VSS sky130_fd_pr__res_high_po w=0.35 l=9
XM1 X G VSS VSS sky130_fd_pr__nfet_01v8 W=75 L=0.18
XM2 LX VCAS X VSS sky130_fd_pr__nfet_01v8 W=25 L=0.15
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCM LX RFOUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18
CW1 VCAS X 1f
CW2 IBIAS VSS 2f
.ends rfblock
