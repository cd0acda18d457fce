* ---------------------------------------------------------------------
* clamp.spice  IMAX limiter, bypass and output gain
* ---------------------------------------------------------------------

* ============================ clamp_amp ==============================
* Q is the sense node, where IMAX meets the mirrored output current.
* When the output exceeds IMAX, Q falls and the input device drives the
* diode VB, which the bypass mirrors 1:1.

.subckt clamp_amp VDD VSS PD Q VB

* Input stage. The pmos input holds Q one bank VSG below VDD when the
* clamp is engaged, so the IMAX units see the drain voltage of their
* diode. The resistor caps the loop's transconductance at large bypass
* currents.
XRS VDD SA VSS sky130_fd_pr__res_high_po w=1 l=125
XMA VB Q SA VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output diode. VB is a low-impedance node, so the loop has its one
* dominant pole at Q.
XMD VB VB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dominant pole. Q swings only one VSG below VDD before the clamp
* engages, so this cap costs little engagement time. 0.13 pF keeps 80
* degrees at every corner; 0.5 pF left the RF bias 5% above final until
* 1.37 us after PD release at ss_hot.
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* power-down state
XMQ1 VB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends clamp_amp

* ============================ clamp_core =============================

.subckt clamp_core VDD VSS PD VBP IEXP IMAX VB IBIAS

* power-down decode
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* I_EXP copy 1:1, long channel against the drain difference between
* IEXP and N
XME1 IEXP IEXP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XME2 IEXP IEXP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC1 N    IEXP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC2 N    IEXP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* bypass, takes everything above IMAX
XMB N VB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode gate bias, one bank unit into a long diode. It holds the
* drains of the output diode, sense copy and output copy equal and
* clear of triode at every corner. The diode is 0.75 um wide, which
* lifts those drains to 0.31 to 0.48 V, above the 1/4 um units' saturation
* voltage; at 1 um wide they sat 0.07 V below it at every corner.
XMLN VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=12 ad=0.22 as=0.22 pd=2.08 ps=2.08

* Output diode, downstream of the bypass, cascoded. The N-node units are
* 1/4 um, the same gate area as the first cut's 2/2 um, so N carries no
* more capacitance. They run deeper in strong inversion (gm/I 4.3 /V
* against 9.4 /V at 5 uA and tt), which takes the copies' share of the clamped
* current's sigma from 1.2% to 0.5% (clamp_op block bench, 100 samples).
XMO1 XO N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 XO N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOC N VCN XO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense copy 1:1
XMS1 XS N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 XS N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC IMAX VCN XS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output copy 1:8. Twice the first cut's current into the pmos diode
* halves the variance of the pmos mirror's error, which falls only with
* more current or a longer channel at a given density.
XMG1 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG5 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG6 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG7 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG8 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG9 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG10 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG11 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG12 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG13 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG14 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG15 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG16 XG N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGC P VCN XG VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Output mirror into IBIAS, four 4 um fingers on the diode side at 20 uA
* each. The output fingers are 4.02 um (1:14.82), which centres IMAX plus
* IMIN on 10.0 mA in the RF stage at tt with the extracted core. They
* stay within 1% of the diode's width, because the kit's models are
* binned by width; 6.21 um fingers read low at the bottom of the gain
* law and bent it (design notes, section 11.2). A longer channel would
* cut this mirror's error too, but the output gate sets the capacitance
* at P and slows the low-range wake-up.
XMP1 P   P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 P   P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 P   P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 P   P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO IBIAS P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=237.18 L=1 nf=59 ad=34.9 as=35.5 pd=259.5 ps=268.0

* Half a bank unit joins the bank's IMIN, which was sized for the first
* cut's 0.8 mA of IBIAS. Together they stay IMAX/313 at tt after the output
* gain, so the bottom of the gain law and the low-range wake-up keep
* their floor current.
XMIM IBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down: output mirror and clamp amplifier off. The cascode cuts
* N from its diode, so a switch across it keeps N diode-connected. A
* pull-down to VSS would slow the low-range wake-up, because N then
* charges from zero on the smallest I_EXP.
XMQP P    PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQS IMAX PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN N    PD  XO  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends clamp_core

* ============================ clamp ==================================
* The limiter loop closes here, between the core and the amplifier.

.subckt clamp VDD VSS PD VBP IEXP IMAX IBIAS
XCORE VDD VSS PD VBP IEXP IMAX VB IBIAS clamp_core
XAMP  VDD VSS PD IMAX VB clamp_amp
.ends clamp
