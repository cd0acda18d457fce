Schivo clamp bench: RF-stage bias at VCTRL 1.2 V, high range, after a supply ramp
* ---------------------------------------------------------------------
* clamp.sp  clamped RF bias from a settled transient
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

* =========================== supplies ================================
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

.save v(vp) i(l.x1.xl.l1)
* The current is read once settled, so the step may grow to 100 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear
.tran 10n 12u 0 100n

.control
run
meas tran irf avg i(l.x1.xl.l1) from=11u to=12u
meas tran vp avg v(vp) from=11u to=12u
let imax = 1e3*irf
echo "imax_ma = $&imax"
echo "vp_v = $&vp"
.endc

.end
