Schivo digital mode loop-gain bench: Tian probes with the DAC driving VCTRL
* ---------------------------------------------------------------------
* loops_tx.sp  schivo_tx for the loop gain at one DAC code
* ---------------------------------------------------------------------

* loops_tx.py opens each loop in a copy of the cells' netlist and writes
* lines.inc (the code lines at one code) and the control section. Every
* code is its own run, seeded at that code.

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
