* ---------------------------------------------------------------------
* rf_mirror.spice  switched cascode reference and VCAS divider
* ---------------------------------------------------------------------

.subckt rf_mirror VDD VSS PD RANGE VBN VCAS

* ---- reference units ------------------------------------------------
* Four units, each 1/8.33 of the RF device (9 x 10.3 um at L = 0.18 um),
* with cascodes of 1/8.33 of the RF cascode (3 x 10.3 um at L = 0.15 um).
* The 10.3 um finger, against 10 um in rf_stage, trims out the +3% that
* the cascode drain voltages give in the high range at tt.
* Unit 1 is the largest mismatch term of the clamped current, and it falls
* only with area at the common source's current density. Units of 1.5
* times the first cut's take 1.2 mA of IBIAS, 0.4 mA more supply current,
* and bring its share from 1.7% to 1.4%.
* Unit 1 is always on; units 2 to 4 are switched by their cascode gate.
* Four units make the range step 4. With eight the low range's top fell
* below the high range's bottom by up to 4 dB at 85 C (ss_hot, gain bench).
XMR1  N1   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=92.7 L=0.18 nf=9 ad=14.19 as=14.19 pd=103.4 ps=103.4
XMC1  VBN  VCAS N1   VSS sky130_fd_pr__nfet_01v8 W=30.9 L=0.15 nf=3 ad=5.227 as=5.227 pd=38.08 ps=38.08
XMR2  N2   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=92.7 L=0.18 nf=9 ad=14.19 as=14.19 pd=103.4 ps=103.4
XMC2  VBN  CGS  N2   VSS sky130_fd_pr__nfet_01v8 W=30.9 L=0.15 nf=3 ad=5.227 as=5.227 pd=38.08 ps=38.08
XMR3  N3   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=92.7 L=0.18 nf=9 ad=14.19 as=14.19 pd=103.4 ps=103.4
XMC3  VBN  CGS  N3   VSS sky130_fd_pr__nfet_01v8 W=30.9 L=0.15 nf=3 ad=5.227 as=5.227 pd=38.08 ps=38.08
XMR4  N4   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=92.7 L=0.18 nf=9 ad=14.19 as=14.19 pd=103.4 ps=103.4
XMC4  VBN  CGS  N4   VSS sky130_fd_pr__nfet_01v8 W=30.9 L=0.15 nf=3 ad=5.227 as=5.227 pd=38.08 ps=38.08

* ---- range select ---------------------------------------------------
* RANGE = 1 ties CGS to VSS (one unit, 1:8.33); RANGE = 0 passes VCAS
* (four units, 1:2.08)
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
