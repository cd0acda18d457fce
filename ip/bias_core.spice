* ---------------------------------------------------------------------
* bias_core.spice  exponential bias core with clamp
* ---------------------------------------------------------------------

.include bias_mirrors.spice
.include vi_stage.spice
.include exp_gen.spice
.include clamp.spice

* IBIAS is the clamp output and IMIN joined. It is a current only, sunk
* by the rf_mirror diode inside the RF block.
.subckt bias_core VDD VSS PD VCTRL IREF VP VOFF IBIAS

XBANK VDD VSS PD IREF VBP IP IMAX IBIAS bias_mirrors
XVI   VDD VSS PD VBP VCTRL VP VOFF IMAIN IREP vi_stage
XEXP  VDD VSS PD IMAIN IREP IP IEXP exp_gen
XCLMP VDD VSS PD VBP IEXP IMAX IBIAS clamp

.ends bias_core
