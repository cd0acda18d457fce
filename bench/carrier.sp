Schivo carrier bench: -20 dBm 2.44 GHz carrier through the whole chain
* ---------------------------------------------------------------------
* carrier.sp  transient carrier gain, high range, VCTRL 1.2 V
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

.param fc = 2.44g
* -20 dBm available from 50 ohm: EMF amplitude sqrt(8 * 50 * 10 uW)
.param vemf = 63.25m

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl ctrls 0 1.2
rctrl ctrls vctrl 1k
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== RF ports ================================
* The run starts from the operating point, so V_P is printed to show
* that the reference is alive in it.
vrf rfsrc 0 sin(0 {vemf} {fc})
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo


.save v(rfsrc) v(rfout) v(vp)
.tran 2p 17n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
meas tran vp avg v(vp) from=0 to=17n
echo "vp_v = $&vp"
linearize v(rfsrc) v(rfout)
wrdata carrier.txt v(rfsrc) v(rfout)
.endc

.end
