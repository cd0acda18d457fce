Schivo loop-gain bench: Tian probes in the driver's own netlist
* ---------------------------------------------------------------------
* loops.sp  whole driver for the loop gain of every loop
* ---------------------------------------------------------------------

* loops.py opens each loop in a copy of the cells' netlist, where every
* probe is a 0 V source in series and a 0 A source into the driven side,
* and places the .control section that drives them one at a time.

.include ../ip/schivo.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl ctrls 0 0
rctrl ctrls vctrl 1k
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

xdut vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.end
