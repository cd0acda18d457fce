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

cw_tail tail VSS 2f
cw_mir  mir  VSS 2f
.ends ref_amp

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
XR0  NB  ne2 VSS sky130_fd_pr__res_high_po w=1 l=157.4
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
* R1A is made 4% longer than R1B on purpose. Below PNP turn-on the core has
* a continuum of states with VA = VB = I R1, where a supply ramp of 100 us
* parked it at VP = 0.15 V. The skew makes VA > VB there, so the amplifier
* pushes the current up, and R0 and R_O were trimmed with it in place.
XR1A NA  VSS VSS sky130_fd_pr__res_high_po w=1 l=1098
XR1B NB  VSS VSS sky130_fd_pr__res_high_po w=1 l=1056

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
XRO  VP   VSS VSS sky130_fd_pr__res_high_po w=1 l=306.5

* --- start-up ---
* MS3 senses NA rather than a bias current, because a bias current is
* already present in the low state. While NA is below about one NMOS
* threshold, st is high and MS4 pulls PG down. In operation MS3 holds st
* low against the weak pull-up.
XMS1 nsu  PD    VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 nsu2 VSS   nsu VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS5 st   VSS  nsu2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 st   NA    VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMS4 PG   st    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- power-down clamps ---
XMPU1 PG    pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN1 NBIAS PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN2 st    PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN3 VP    PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- wire loads ---
cw_pg   PG    VSS 10f
cw_na   NA    VSS 2f
cw_nb   NB    VSS 2f
cw_ne2  ne2   VSS 5f
cw_nbias NBIAS VSS 2f
cw_vp   VP    VSS 10f
cw_st   st    VSS 2f
cw_nsu  nsu   VSS 2f
cw_nsu2 nsu2  VSS 2f
cw_pdb  pdb   VSS 2f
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
XRB  nrb  VSS VSS sky130_fd_pr__res_high_po w=1 l=211.6
XMF5 NG   PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMF1 NG   vin VOFF VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMF2 VOFF GATE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* dominant pole of the follower loop
XCF  NG   VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* --- power-down clamps ---
XMPN4 VOFF  PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN5 NG    PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN6 vin   PD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- wire loads ---
cw_voff VOFF  VSS 10f
cw_vin  vin   VSS 2f
cw_nrb  nrb   VSS 2f
cw_ng   NG    VSS 2f
.ends ref_follower

* ---------------------------------------------------------------------
* Top
* ---------------------------------------------------------------------
.subckt ref VDD VSS PD VP VOFF
Xamp  VDD VSS nb na pg nbias ref_amp
Xcore VDD VSS PD VP pg na nb nbias ref_core
Xfol  VDD VSS PD pg VOFF ng ng ref_follower
.ends ref
