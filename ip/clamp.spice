* ---------------------------------------------------------------------
* clamp.spice  IMAX limiter, bypass and output gain
* ---------------------------------------------------------------------

* ============================ clamp_amp ==============================
* Q is the sense node, where IMAX meets the mirrored output current.
* When the output exceeds IMAX, Q falls and the load pulls the bypass
* gate VB up.

.subckt clamp_amp VDD VSS VBP PD Q VB

* Gain stage. An nmos input holds the sense node near the output
* diode's voltage, so the sense copy and the diode see the same drain
* voltage when the clamp is engaged.
XMA VB Q VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load, one bank unit (2.5 uA); it also sets how fast VB rises
XML VB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation with nulling resistor. The pole at the output
* diode N sits near 100 MHz, so the crossing is held well below it.
* 0.8 pF is a compromise: 0.4 pF leaves 33 degrees at ff_cold, and
* 1.6 pF slows the clamp's engagement after PD release past 2 us,
* because the sense node must then slew on the excess current alone.
XRM VB MZ VSS sky130_fd_pr__res_high_po w=1 l=60
XCM MZ Q  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-down state
XMQ1 VB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends clamp_amp

* ============================ clamp_core =============================

.subckt clamp_core VDD VSS PD IEXP IMAX VB VBN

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

* output diode, downstream of the bypass
XMO1 N N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 N N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense copy 1:1, meets IMAX at the sense node
XMS1 IMAX N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 IMAX N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output copy 1:4
XMG1 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG6 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG7 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG8 P N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output mirror 1:19.5 into VBN, 4 um fingers on both sides. The
* half unit centres IMAX plus IMIN on 10.0 mA in the RF stage at tt.
XMP1 P   P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 P   P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4   L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO VBN P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=156 L=1 nf=39 ad=23.2 as=23.8 pd=172 ps=180

* power-down: output mirror off
XMQP P PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends clamp_core

* ============================ clamp ==================================
* The limiter loop closes here, between the core and the amplifier.

.subckt clamp VDD VSS PD VBP IEXP IMAX VBN
XCORE VDD VSS PD IEXP IMAX VB VBN clamp_core
XAMP  VDD VSS VBP PD IMAX VB clamp_amp
.ends clamp
