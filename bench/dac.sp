Schivo gain DAC on the driver: RF bias near the clamp and gain over code
* ---------------------------------------------------------------------
* dac.sp  the driver at each code's settled VCTRL
* ---------------------------------------------------------------------

* bench/dac.py writes the control section, which sets VCTRL to each
* code's settled value from dac_codes.sp, and adds a .nodeset of every
* net from one solved point, so each operating point converges directly
* as in the gain bench.

.include ../ip/schivo.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl vctrl 0 0.6
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== RF ports ================================
vrf rfsrc 0 dc 0 ac 1
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.end
