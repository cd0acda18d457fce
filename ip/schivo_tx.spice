* ---------------------------------------------------------------------
* schivo_tx.spice  top level of the digital gain mode
* ---------------------------------------------------------------------

.include schivo.spice
.include dac.spice

* The sequencer drives PD, RANGE and the code lines T (thermometer, the
* code's upper three bits) and B (its lower four bits).
.subckt schivo_tx VDD VSS RFIN RFOUT IREF PD RANGE T0 T1 T2 T3 T4 T5 T6 B0 B1 B2 B3

XDRV VDD VSS RFIN RFOUT VCTRL IREF RANGE PD VP VOFF schivo
XDAC VDD VSS PD VP VCTRL T0 T1 T2 T3 T4 T5 T6 B0 B1 B2 B3 dac

* wire estimates between the DAC and the driver
CW_VCTRL VCTRL VSS 30f
CW_VP    VP    VSS 30f

.ends schivo_tx
