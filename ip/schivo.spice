* ---------------------------------------------------------------------
* schivo.spice  top level, 2.44 GHz dB-linear transmit driver
* ---------------------------------------------------------------------

.include ref.spice
.include bias_core.spice
.include rf_stage.spice
.include coil.spice

.subckt schivo VDD VSS RFIN RFOUT VCTRL IREF RANGE PD VP VOFF

XREF  VDD VSS PD VP VOFF ref
XCORE VDD VSS PD VCTRL IREF VP VOFF IBIAS bias_core
XRF   VDD VSS PD RANGE IBIAS RFIN RFOUT LX rf_stage

* 2 nH at Q = 8 gives R_P = 245 ohm
XL    VDD LX coil l=2n

* wire estimates between blocks
CW_VP    VP    VSS 30f
CW_VOFF  VOFF  VSS 30f
CW_IBIAS IBIAS VSS 50f

.ends schivo
