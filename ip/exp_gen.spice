* ---------------------------------------------------------------------
* exp_gen.spice  R2 and subthreshold pair, I_P loop
* ---------------------------------------------------------------------

* ============================ exp_pair ===============================
* Eight units a side, interleaved ABBA. W/L of 240 a side keeps the
* inversion coefficient near 0.09 at 1.2 I_P. Both drains are cascoded
* from the loop node D1, with side 1's cascode diode-connected, so the
* two drains sit at the same voltage at the pivot and DIBL adds no
* pivot offset at any supply.

.subckt exp_pair VSS G1 G2 S D1 D2
XMA1 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB1 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB2 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA2 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA3 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB3 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB4 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA4 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA5 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB5 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB6 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA6 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA7 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB7 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMB8 DB G2 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7
XMA8 DA G1 S VSS sky130_fd_pr__nfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=31.2 ps=46.7

* drain-equalising cascodes, low threshold to leave the pair 0.2 V
XMC1 D1 D1 DA VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2
XMC2 D2 D1 DB VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=2 ad=4.35 as=8.7 pd=30.6 ps=61.2
.ends exp_pair

* ============================ exp_tail ===============================
* Tail device of the I_P loop. It pulls the common source down until
* side 1 takes all of I_P. The 2 pF at D1 sets the dominant pole, and
* the small tail keeps the crossing below the pole at S, which the
* pair's large Cgs slows down.

.subckt exp_tail VSS PD D1 S
XMT S D1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD D1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* power-down clamp on the loop node
XMQ D1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends exp_tail

* ============================ exp_r2 =================================
* IMAIN and IREP enter the two ends of R2, whose centre tap returns to a
* diode. The voltage across R2 is R2 (I_MAIN - I_REP).

.subckt exp_r2 VSS IMAIN IREP

* R2, 11.8 kohm each side of the tap, n-diffusion for its +0.14 %/K. Its
* length sets K at 1.87 /V. At 1.70 /V the high range
* was too narrow at 85 C to meet the low range (ss_hot, gain bench).
* Each side is two equal segments in series, drawn A B B A about the
* tap. The model has no head resistance, so the split keeps the value.
XR2A1 IMAIN RA VSS sky130_fd_pr__res_generic_nd w=1 l=48.84
XR2A2 RA    CT VSS sky130_fd_pr__res_generic_nd w=1 l=48.84
XR2B1 IREP  RB VSS sky130_fd_pr__res_generic_nd w=1 l=48.84
XR2B2 RB    CT VSS sky130_fd_pr__res_generic_nd w=1 l=48.84

* centre tap diode, carries I_MAIN + I_REP (11 to 19 uA)
XMCT CT CT VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends exp_r2

* ============================ exp_gen ================================
* I_EXP = I_P exp(K (VCTRL - V_P)) with K = (R2/R1)/(3 n U_T).

.subckt exp_gen VDD VSS PD IMAIN IREP IP IEXP

XR2   VSS IMAIN IREP exp_r2
XPAIR VSS IREP IMAIN S IP IEXP exp_pair
XTAIL VSS PD IP S exp_tail

.ends exp_gen
