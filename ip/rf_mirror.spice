* ---------------------------------------------------------------------
* rf_mirror.spice  switched cascode reference and VCAS divider
* ---------------------------------------------------------------------

.subckt rf_mirror VDD VSS PD RANGE VBN VCAS

* ---- reference units ------------------------------------------------
* Eight units, each 1/12.5 of the RF device (6 x 10.3 um at L = 0.18 um),
* with cascodes of 1/12.5 of the RF cascode (2 x 10.3 um at L = 0.15 um).
* The 10.3 um finger, against 10 um in rf_stage, trims out the +3% that
* the cascode drain voltages give at 0.8 mA in the high range at tt.
* Unit 1 is always on; units 2 to 8 are switched by their cascode gate.
XMR1  N1   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC1  VBN  VCAS N1   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR2  N2   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC2  VBN  CGS  N2   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR3  N3   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC3  VBN  CGS  N3   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR4  N4   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC4  VBN  CGS  N4   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR5  N5   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC5  VBN  CGS  N5   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR6  N6   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC6  VBN  CGS  N6   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR7  N7   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC7  VBN  CGS  N7   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64
XMR8  N8   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=61.8 L=0.18 nf=6 ad=8.961 as=10.45 pd=65.28 ps=76.16
XMC8  VBN  CGS  N8   VSS sky130_fd_pr__nfet_01v8 W=20.6 L=0.15 nf=2 ad=2.987 as=4.4805 pd=21.76 ps=32.64

* ---- range select ---------------------------------------------------
* RANGE = 1 ties CGS to VSS (one unit, 1:12.5); RANGE = 0 passes VCAS
XMIP   RANGEB RANGE  VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN   RANGEB RANGE  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN   VCAS   RANGEB CGS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP   VCAS   RANGE  CGS  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF  CGS    RANGE  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- cascode bias divider -------------------------------------------
* VCAS = 0.785 VDD (1.27 V at 1.62 V, 1.56 V at 1.98 V), about 26 uA at 1.98 V.
* The pfet switch is 0.35 um long to keep its power-down leakage low.
XMPD   TOP    PD     VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT    TOP    VCAS   VSS  sky130_fd_pr__res_high_po w=0.35 l=13.3
XRB    VCAS   VSS    VSS  sky130_fd_pr__res_high_po w=0.35 l=57.8

* ---- power-down clamps ----------------------------------------------
XMDB   VBN    PD     VSS  VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDC   VCAS   PD     VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rf_mirror
