* ---------------------------------------------------------------------
* vi_stage.spice  unipolar V-I converter, main and replica
* ---------------------------------------------------------------------

* ============================ vi_amp =================================
* Two-stage Miller amplifier with a pmos input pair. The pair's n-well
* stays at VDD, so body effect lifts its sources and leaves the pair
* saturated with inputs down to 0.08 V.

.subckt vi_amp VDD VSS VBP PD INP INN OUT

* tail, two bank units (5 uA)
XMT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, area for the offset budget
XMP1 N0 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMP2 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* mirror load, low-threshold for headroom
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage at twice the load density, so no systematic offset
XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XML1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation with nulling resistor. The drawn core puts about
* 0.1 pF of wiring on OUT and on the follower's source, which left the
* loop 35 degrees and 8 dB of gain margin at ff_hot with a 12 um cap and
* 8 kohm (loops bench, extracted core). Twice the cap halves the
* crossing, and 20 kohm sets the zero just above it, against the poles at
* OUT and the follower's source: at least 68 degrees and 15 dB at every
* corner (same bench).
XRZ OUT ZC VSS sky130_fd_pr__res_high_po w=1 l=60
XCC ZC  N1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* power-down clamps
XMQ1 N1  PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQ2 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends vi_amp

* ============================ vi_cell ================================
* Divider, follower, R1 and output mirror of one cell. The divider is
* three equal units, so TAP = VOFF + (VIN - VOFF)/3, and the follower
* forces TAP across R1.

.subckt vi_cell VDD VSS PDB VIN VOFF TAP GATE X IOUT

* divider, three 100 kohm units (300 kohm at the VCTRL pin)
XRD1 VIN  RD12 VSS sky130_fd_pr__res_high_po w=0.5 l=150
XRD2 RD12 TAP  VSS sky130_fd_pr__res_high_po w=0.5 l=150
XRD3 TAP  FOOT VSS sky130_fd_pr__res_high_po w=0.5 l=150

* Foot switch. In power-down the reference pulls VOFF to VSS, and a
* VCTRL held high would drain 4 uA through the divider. It is the same
* in both cells, so its 1.4 to 3.5 kohm scales K by 1 to 2% and moves no
* pivot. With W = 4 um the drawn core's VOFF follower lost 9 degrees of
* margin at ff_cold, and 1 um wins back 3 (loops bench).
XMS  FOOT PDB  VOFF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R1, 50 kohm; the two cells' R1 are one common-centroid pair
XR1 X VSS VSS sky130_fd_pr__res_high_po w=1 l=150

* follower
XMF D GATE X VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output mirror 1:1, four units a side, long channel against the drain
* voltage difference between D and IOUT
XMD1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1 IOUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 IOUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 IOUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 IOUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vi_cell

* ============================ vi_stage ===============================
* The main cell carries (VOFF + (VCTRL - VOFF)/3)/R1 and the replica
* (VOFF + (VP - VOFF)/3)/R1. Both are positive at every VCTRL, and only
* their difference reaches the pair through R2.

.subckt vi_stage VDD VSS PD VBP VCTRL VP VOFF IMAIN IREP

* power-down decode for the foot switches
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* main cell
XCM VDD VSS PDB VCTRL VOFF TAPM GATEM XM IMAIN vi_cell
XAM VDD VSS VBP PD TAPM XM GATEM vi_amp

* replica cell
XCR VDD VSS PDB VP VOFF TAPR GATER XR IREP vi_cell
XAR VDD VSS VBP PD TAPR XR GATER vi_amp

.ends vi_stage
