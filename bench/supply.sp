Schivo supply bench: VDD current at peak gain from a settled transient
* ---------------------------------------------------------------------
* supply.sp  supply current at peak gain
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

* =========================== supplies ================================
* IREF has its own source, so VDD carries the IP's own current only.
vdd   vdd  0 pwl(0 0 1u {vdd})
viref vref 0 pwl(0 0 1u {vdd})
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
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save i(vdd) v(vp)
* The current is read once settled, so the step may grow to 100 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear
.tran 10n 12u 0 100n

.control
run
meas tran isup avg i(vdd) from=11u to=12u
meas tran vp avg v(vp) from=11u to=12u
let idd = -1e3*isup
echo "idd_ma = $&idd"
echo "vp_v = $&vp"
.endc

.end
