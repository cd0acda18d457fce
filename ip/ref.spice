* ---------------------------------------------------------------------
* ref.spice  current-mode bandgap with start-up
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Bandgap amplifier
* ---------------------------------------------------------------------
* NMOS pair, because the inputs sit at V_BE (0.6 V hot, 0.85 V cold),
* too low for a PMOS pair with this kit's 1 V PMOS threshold.
* OUT rises with INP - INN.
.subckt ref_amp VDD VSS INP INN OUT NBIAS

* Input pair in weak inversion for low Vgs. The amplifier offset reaches
* V_P about seven times, so the pair carries twice the first area.
XMN1 OUT  INN  tail VSS sky130_fd_pr__nfet_01v8 W=28 L=2.8 ad=8.12 as=8.12 pd=56.6 ps=56.6
XMN2 mir  INP  tail VSS sky130_fd_pr__nfet_01v8 W=28 L=2.8 ad=8.12 as=8.12 pd=56.6 ps=56.6

* Load at the current density of the first cut's core mirror, so that
* its diode sits near the level OUT needs. A load at twice that density
* let a 100 us supply ramp park the loop with PG near 0.1 V at ss_cold.
* L = 2.8 keeps the mirror pole above the loop's crossing.
XMP1 mir  mir  VDD  VDD sky130_fd_pr__pfet_01v8 W=11.2 L=2.8 ad=3.248 as=3.248 pd=23 ps=23
XMP2 OUT  mir  VDD  VDD sky130_fd_pr__pfet_01v8 W=11.2 L=2.8 ad=3.248 as=3.248 pd=23 ps=23

* Tail, two units (3.7 uA), wide for a low saturation voltage at 85 C.
* Two units let PG slew back after the start-up pull, so V_P is within
* 10 mV of final 1.2 us after PD release at every corner.
XMT1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

.ends ref_amp

* ---------------------------------------------------------------------
* Ten resistor segments
* ---------------------------------------------------------------------
* Every resistor of the reference is a series string of one res_high_po
* segment, drawn in one array. Each segment has its own contact head, so
* the schematic lists the segments to carry the drawn value. At
* l = 9.45 um every string lies within 0.7% of the single body it was
* trimmed as, and with the same share of head in every string the ratios
* hold over temperature.
.subckt ref_r10 A B VSS
XS1  A  s1 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS2  s1 s2 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS3  s2 s3 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS4  s3 s4 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS5  s4 s5 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS6  s5 s6 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS7  s6 s7 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS8  s7 s8 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS9  s8 s9 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XS10 s9 B  VSS sky130_fd_pr__res_high_po w=1 l=9.45
.ends ref_r10

* ---------------------------------------------------------------------
* Core, output stages, start-up and power-down
* ---------------------------------------------------------------------
* The amplifier output PG closes the loop through this cell.
.subckt ref_core VDD VSS PD VP PG NA NB NBIAS

* --- power-down decode ---
XMPD1 pdb PD  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 pdb PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- mirror, 3.7 uA a unit ---
* Low-threshold units at W/L = 1 run in strong inversion, where a
* threshold error gives the least current error for the gate area on PG.
* Output-to-core current mismatch reaches V_P one to one. PG sits 0.6 V
* or more above VSS at every corner.
XMC1 NA   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMC2 NB   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* --- bipolar core ---
* VA = VB puts Vt ln 24 across R0, and each R1 carries V_BE/R1. The
* ratio of 24 rather than 8 lowers the gain from amplifier offset to V_P.
* R1/R0 near 10 cancels the V_BE slope of -1.83 mV/K.
XQ1  VSS VSS NA  sky130_fd_pr__pnp_05v5_W3p40L3p40
* R0, 15 segments
XR0_1 NB   r0_1 VSS ref_r10
XR0_2 r0_1 r0_2 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR0_3 r0_2 r0_3 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR0_4 r0_3 r0_4 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR0_5 r0_4 r0_5 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR0_6 r0_5 ne2  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XQ2_1 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSS VSS ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1A is made 4% longer than R1B on purpose (103 and 99 segments). Below
* PNP turn-on the core has a continuum of states with VA = VB = I R1, where
* a supply ramp of 100 us parked it at VP = 0.15 V. The skew makes VA > VB
* there, so the amplifier pushes the current up, and R0 and R_O were
* trimmed with it in place.
XR1A_1  NA     r1a_1  VSS ref_r10
XR1A_2  r1a_1  r1a_2  VSS ref_r10
XR1A_3  r1a_2  r1a_3  VSS ref_r10
XR1A_4  r1a_3  r1a_4  VSS ref_r10
XR1A_5  r1a_4  r1a_5  VSS ref_r10
XR1A_6  r1a_5  r1a_6  VSS ref_r10
XR1A_7  r1a_6  r1a_7  VSS ref_r10
XR1A_8  r1a_7  r1a_8  VSS ref_r10
XR1A_9  r1a_8  r1a_9  VSS ref_r10
XR1A_10 r1a_9  r1a_10 VSS ref_r10
XR1A_11 r1a_10 r1a_11 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1A_12 r1a_11 r1a_12 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1A_13 r1a_12 VSS    VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_1  NB     r1b_1  VSS ref_r10
XR1B_2  r1b_1  r1b_2  VSS ref_r10
XR1B_3  r1b_2  r1b_3  VSS ref_r10
XR1B_4  r1b_3  r1b_4  VSS ref_r10
XR1B_5  r1b_4  r1b_5  VSS ref_r10
XR1B_6  r1b_5  r1b_6  VSS ref_r10
XR1B_7  r1b_6  r1b_7  VSS ref_r10
XR1B_8  r1b_7  r1b_8  VSS ref_r10
XR1B_9  r1b_8  r1b_9  VSS ref_r10
XR1B_10 r1b_9  r1b_10 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_11 r1b_10 r1b_11 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_12 r1b_11 r1b_12 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_13 r1b_12 r1b_13 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_14 r1b_13 r1b_14 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_15 r1b_14 r1b_15 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_16 r1b_15 r1b_16 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_17 r1b_16 r1b_17 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XR1B_18 r1b_17 VSS    VSS sky130_fd_pr__res_high_po w=1 l=9.45

* --- amplifier tail bias, 1.85 uA ---
XMB1 NBIAS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMB2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* --- VP output, four units into R_O ---
* VP also feeds the 300 kohm divider to VOFF outside, about 3.4 uA,
* which R_O is trimmed for.
XMO1 VP   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMO2 VP   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMO3 VP   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMO4 VP   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
* R_O, 29 segments
XRO_1  VP    ro_1  VSS ref_r10
XRO_2  ro_1  ro_2  VSS ref_r10
XRO_3  ro_2  ro_3  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_4  ro_3  ro_4  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_5  ro_4  ro_5  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_6  ro_5  ro_6  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_7  ro_6  ro_7  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_8  ro_7  ro_8  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_9  ro_8  ro_9  VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_10 ro_9  ro_10 VSS sky130_fd_pr__res_high_po w=1 l=9.45
XRO_11 ro_10 VSS   VSS sky130_fd_pr__res_high_po w=1 l=9.45

* --- start-up ---
* MS3 senses NA rather than a bias current, because a bias current is
* already present in the low state. While NA is below about one NMOS
* threshold, st is high and MS4 pulls PG down. In operation MS3 holds st
* low against the weak pull-up.
* In power-down MPU2 holds st high and MS6 opens MS4's source, so MS4
* pulls at once on release instead of waiting for the weak pull-up to
* charge st. L = 3 slows the pull so that PG undershoots less while NA,
* behind the resistor strings' capacitance, catches up.
XMS1 nsu  PD    VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 nsu2 VSS   nsu VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS5 st   VSS  nsu2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 st   NA    VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMS4 PG   st    su  VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 su   pdb   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU2 st  pdb   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- power-down clamps ---
XMPU1 PG    pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN1 NBIAS PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN3 VP    PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ref_core

* ---------------------------------------------------------------------
* V_OFF follower
* ---------------------------------------------------------------------
* The loop closes in the parent, from NG to GATE, so that the loops
* bench can open it.
.subckt ref_follower VDD VSS PD PG VOFF NG GATE

* MF1 copies Vgs of MF3 at equal current and source voltage, so VOFF
* follows IB R_B. MF2 absorbs the 3 to 8 uA of the dividers.
XMF4 vin  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMF3 vin  vin nrb VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
* R_B, 20 segments
XRB_1 nrb  rb_1 VSS ref_r10
XRB_2 rb_1 VSS  VSS ref_r10
XMF5 NG   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMF1 NG   vin VOFF VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMF2 VOFF GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* dominant pole of the follower loop
XCF  NG   VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* --- power-down clamps ---
XMPN4 VOFF  PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN5 NG    PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN6 vin   PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ref_follower

* ---------------------------------------------------------------------
* Top
* ---------------------------------------------------------------------
.subckt ref VDD VSS PD VP VOFF
Xamp  VDD VSS nb na pg nbias ref_amp
Xcore VDD VSS PD VP pg na nb nbias ref_core
Xfol  VDD VSS PD pg VOFF ng ng ref_follower
.ends ref
