Schivo gain DAC settling: one ramp at one code a 16 MHz cycle
* ---------------------------------------------------------------------
* dac_settle.sp  schivo_tx, the fastest ramp into GAIN 85
* ---------------------------------------------------------------------

* bench/dac.py writes lines.inc (each code line as a PWL source behind a
* standard cell's output resistance) and the control section, and adds
* a .nodeset of every net from the ramp's first code.

.include ../ip/schivo_tx.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== code lines ==============================
.include lines.inc

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

xdut vdd 0 rfin rfout iref pd range t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 schivo_tx

.end
