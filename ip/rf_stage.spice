* ---------------------------------------------------------------------
* rf_stage.spice  cascoded common-source RF stage with output match
* ---------------------------------------------------------------------

.include rf_mirror.spice

* The coil connects between LX and VDD outside the block. IBIAS is the
* bias core's output current, which the rf_mirror diode sinks.
.subckt rf_stage VDD VSS PD RANGE IBIAS RFIN RFOUT LX

* ---- mirror reference -----------------------------------------------
* Beside the common source, so the 1:8.33 ratio shares its ground and
* its gradients, and only a current crosses from the bias core.
XRFM  VDD VSS PD RANGE IBIAS VCAS rf_mirror

* ---- input DC block and gate bias -----------------------------------
* 4.0 pF against about 0.4 pF of gate keeps the divider loss near 0.8 dB
XCIN  RFIN GA  sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* 20 ohm in series with the gate gives the input real loss. Without it
* the nearly lossless gate and the feedback through Cgd made the driver
* only conditionally stable (mu down to -0.86 near 1.8 GHz at ff_cold).
* It costs about 1.3 dB of peak gain.
XRG   GA   G   sky130_fd_pr__res_generic_po w=4 l=1.66
* 9.9 kohm: far above the gate and source impedance, 40 ns with CIN on wake
XRB   IBIAS G   VSS sky130_fd_pr__res_high_po w=0.35 l=9

* ---- common source and cascode --------------------------------------
* 750 um (75 x 10 um) at L = 0.18 um keeps the common source in moderate
* inversion up to 10 mA, so the gain's slope per dB of current falls only
* from 0.91 to 0.54 across the high window at ff_cold, where 250 um at
* L = 0.15 um fell to 0.33 (rf_alpha block bench, schematic). A longer
* channel costs peak gain through the gate load on the 50 ohm source.
* The rf_mirror unit is 1/8.33 of this device, with its fingers 3% wider.
XM1   X    G    VSS VSS sky130_fd_pr__nfet_01v8 W=750 L=0.18 nf=75 ad=108.75 as=110.2 pd=793.5 ps=804.08
* The cascode stays 250 um: a smaller one starves V(X) at 10 mA at the
* slow corners, a larger one lowers the X-node pole at the least current.
XM2   LX   VCAS X   VSS sky130_fd_pr__nfet_01v8 W=250 L=0.15 nf=25 ad=36.25 as=37.7 pd=264.5 ps=275.08
* 8.4 pF (7.8 ohm at 2.44 GHz) holds the cascode gate to AC ground. A
* single 2.1 pF cost 0.47 dB of gain at IMAX and up to 0.48 dB at low
* current, against an ideal gate bias.
XCC   VCAS VSS  sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=4

* ---- tank -----------------------------------------------------------
* 1.19 pF tunes the 2 nH coil (R_P = 245 ohm at Q = 8). The drawn block
* puts about 0.14 pF more on LX than the schematic's wire estimate did,
* so the tank capacitor came down from 1.33 pF to keep the peak at
* 2.49 GHz at tt (rf bench, extracted block).
XCT   LX   VSS  sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2

* ---- output match ---------------------------------------------------
* Series 0.7 pF with the tank coil as the shunt arm is an L-section from
* R_P down to 50 ohm, and also blocks the drain DC from RFOUT.
XCM   LX   RFOUT sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

.ends rf_stage
