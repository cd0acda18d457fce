* ---------------------------------------------------------------------
* dac.spice  7-bit current-steering gain DAC into VCTRL
* ---------------------------------------------------------------------

* ============================ unit groups ============================
* One unit source is 34 nA, V_P / (112 * 300 kohm). At W/L 0.42/16 it
* sits in strong inversion (gm/I 8.9 /V), so its 2.3 mV threshold sigma
* gives 2.0% of current (tt, 100 instances), and the 16-for-15 step at
* a segment edge stays within 0.5 LSB beyond 4 sigma. It is saturated
* from a drain 0.2 V below VDD, which leaves 0.43 V at VDD 1.62 V and
* VCTRL 1.19 V. Every unit is its own instance for its own mismatch
* draw.

.subckt dac_u1 VDD G D
XM1 D G VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_u1

.subckt dac_u2 VDD G D
X1 VDD G D dac_u1
X2 VDD G D dac_u1
.ends dac_u2

.subckt dac_u4 VDD G D
X1 VDD G D dac_u2
X2 VDD G D dac_u2
.ends dac_u4

.subckt dac_u8 VDD G D
X1 VDD G D dac_u4
X2 VDD G D dac_u4
.ends dac_u8

.subckt dac_u16 VDD G D
X1 VDD G D dac_u8
X2 VDD G D dac_u8
.ends dac_u16

* ============================ steering ===============================
* Each segment's current goes to VCTRL while its line is high and to
* VSS while it is low, so the units never turn off and no charge moves
* on G. The line's own inverter drives the output switch. L = 0.5 keeps
* the off leakage of switch and inverter low at 85 C.

.subckt dac_steer VDD VSS LINE S OUT
XMIP LINEB LINE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN LINEB LINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO  OUT LINEB S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD  VSS LINE  S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_steer

* ============================ dac_sink ===============================
* One sink unit, 68 nA in weak inversion, within 3% of its saturated
* current from VCTRL 0.2 V. At L = 20 it gains about 5% of current from
* VCTRL 0.2 to 1.2 V, which costs under 1% of the DAC's scale through
* the 300 kohm; at L = 8 it gained 10%. A cascode from an lvt device on
* the same gate held it to 0.5%, but its middle node defeated Newton's
* method at every code.

.subckt dac_sink D G VSS
XM D G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_sink

* ============================ dac_amp ================================
* Symmetrical OTA with an lvt nmos pair. Its output is G, the gate of
* every unit, whose 7 pF sets the one dominant pole of the reference
* loop. The pair's common source sits near V_P - 0.9 V, so no simple OTA
* could reach G, which lies 0.42 V above VSS at ss_cold and VDD 1.62 V.
* OUT rises with INP - INN.

.subckt dac_amp VDD VSS PD PDB INP INN OUT

* The loop gains gm_A R_REF = (gm/I) V_P, about 10, after the OTA, so a
* pair in weak inversion put the crossing at 17 MHz, past the pole at X.
* At W/L 0.42/8 the loop kept 57 degrees but only 9.0 dB of gain margin
* at ff_cold (loops bench of the digital mode). At 0.42/16 the crossing
* falls to 0.3 to 0.8 MHz (design notes, section 15).
XMN1 DA INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 DB INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Resistor tail, 1.0 to 1.5 uA over the corners, cut in power-down. A
* current tail would need a bias that only this loop could make, and so
* a start-up.
XRT TAIL TS VSS sky130_fd_pr__res_high_po w=0.5 l=250
XMT TS PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Loads and mirrors at L = 8. A pair this far into strong inversion
* refers their current mismatch to its input at I / gm, and at L = 2 the
* amplifier's offset reached 24 mV (one sigma, twelve samples of the DAC
* alone at tt), 2% of full scale; at L = 8 it is 6 mV.
XMPA  DA DA  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB  DB DB  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA1 DN DA  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 OUT DB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMND DN DN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO OUT DN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
XMQA DA PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQB DB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQN DN PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dac_amp

* ============================ dac_ref ================================
* The amplifier forces V_P on X across two divider lengths of
* res_high_po, each with a copy of the V-I stage's foot switch, so the
* reference carries V_P / 600 kohm into 56 units and one unit carries
* V_P / (112 * 300 kohm), whatever the resistor corner and the switch's
* 1.4 to 3.5 kohm. Both switch copies sit at the bottom, where their
* gate drive is within 0.13 V of the foot switch's own.

.subckt dac_ref VDD VSS PD PDB VPS G X

* 56 units, 1.9 uA
X1 VDD G X dac_u16
X2 VDD G X dac_u16
X3 VDD G X dac_u16
X4 VDD G X dac_u8

* two divider lengths
XR1 X   R12 VSS sky130_fd_pr__res_high_po w=0.5 l=150
XR2 R12 R23 VSS sky130_fd_pr__res_high_po w=0.5 l=150
XR3 R23 R34 VSS sky130_fd_pr__res_high_po w=0.5 l=150
XR4 R34 R45 VSS sky130_fd_pr__res_high_po w=0.5 l=150
XR5 R45 R56 VSS sky130_fd_pr__res_high_po w=0.5 l=150
XR6 R56 S1  VSS sky130_fd_pr__res_high_po w=0.5 l=150
XMS1 S1 PDB S2  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 S2 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* G falls when X is below V_P
XA VDD VSS PD PDB X VPS G dac_amp

.ends dac_ref

* ============================ dac ====================================
* VCTRL = V_OFF + 300 kohm (code I_U - I_OFF) through the V-I stage's
* divider, so one code is V_P / 112 and code 112 sits at the pivot.

.subckt dac VDD VSS PD VP VCTRL T0 T1 T2 T3 T4 T5 T6 B0 B1 B2 B3

* power-down decode
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* V_P sensed into a gate through its own resistor, so the DAC's wiring
* stays off VP
XRS VP VPS VSS sky130_fd_pr__res_high_po w=0.5 l=30

XREF VDD VSS PD PDB VPS G X dac_ref

* thermometer segments, 16 units each
XT0 VDD G ST0 dac_u16
XT1 VDD G ST1 dac_u16
XT2 VDD G ST2 dac_u16
XT3 VDD G ST3 dac_u16
XT4 VDD G ST4 dac_u16
XT5 VDD G ST5 dac_u16
XT6 VDD G ST6 dac_u16
XWT0 VDD VSS T0 ST0 VCTRL dac_steer
XWT1 VDD VSS T1 ST1 VCTRL dac_steer
XWT2 VDD VSS T2 ST2 VCTRL dac_steer
XWT3 VDD VSS T3 ST3 VCTRL dac_steer
XWT4 VDD VSS T4 ST4 VCTRL dac_steer
XWT5 VDD VSS T5 ST5 VCTRL dac_steer
XWT6 VDD VSS T6 ST6 VCTRL dac_steer

* binary segments, 8, 4, 2 and 1 units
XB3 VDD G SB3 dac_u8
XB2 VDD G SB2 dac_u4
XB1 VDD G SB1 dac_u2
XB0 VDD G SB0 dac_u1
XWB3 VDD VSS B3 SB3 VCTRL dac_steer
XWB2 VDD VSS B2 SB2 VCTRL dac_steer
XWB1 VDD VSS B1 SB1 VCTRL dac_steer
XWB0 VDD VSS B0 SB0 VCTRL dac_steer

* Offset sink, 16 units' worth. 300 kohm times I_OFF is V_P / 7, 35 mV
* above V_OFF (0.128 V), so at code 0 the sink leaves saturation and
* holds VCTRL near VSS. The diode is as large as the sink and carries as
* much, because its gate area charges from that current after power-down:
* fed by two units into one sink unit it took 20 us.
XK   VDD G KD dac_u16
XMKD1 KD KD VSS dac_sink
XMKD2 KD KD VSS dac_sink
XMKD3 KD KD VSS dac_sink
XMKD4 KD KD VSS dac_sink
XMKD5 KD KD VSS dac_sink
XMKD6 KD KD VSS dac_sink
XMKD7 KD KD VSS dac_sink
XMKD8 KD KD VSS dac_sink
XMK1 VCTRL KD VSS dac_sink
XMK2 VCTRL KD VSS dac_sink
XMK3 VCTRL KD VSS dac_sink
XMK4 VCTRL KD VSS dac_sink
XMK5 VCTRL KD VSS dac_sink
XMK6 VCTRL KD VSS dac_sink
XMK7 VCTRL KD VSS dac_sink
XMK8 VCTRL KD VSS dac_sink

* Power-down: G to VDD turns every unit off, and VCTRL is pulled to VSS,
* because the divider's foot is open then and nothing else holds it.
XMPG G  PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPK KD PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPV VCTRL PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* G's capacitor to VDD, which G follows. Beside the units' 7 pF it keeps
* the loop's gain margin at 11.7 dB or more with the slower mirrors
* above (loops bench of the digital mode, ff_cold).
XCG G VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates: G runs under every unit, VCTRL to the V-I stage
CW_G     G     VSS 100f
CW_VCTRL VCTRL VSS 50f

.ends dac
