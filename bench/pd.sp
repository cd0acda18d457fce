Schivo power-down bench: current into every driven pin with PD high, settled
* ---------------------------------------------------------------------
* pd.sp  power-down current
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

* =========================== supplies ================================
* IREF has its own source, so it stays out of the sum.
vdd   vdd  0 pwl(0 0 1u {vdd})
viref vref 0 pwl(0 0 1u {vdd})
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl ctrls 0 1.2
rctrl ctrls vctrl 1k
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 pwl(0 0 1u {vdd})
rpd   pds   pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save i(vdd) i(vctrl) i(erng) i(vpd) v(vp)
* The current is read once settled, so the step may grow to 100 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear
.tran 10n 12u 0 100n

.control
run
meas tran vp avg v(vp) from=11u to=12u
echo "vp_pd_v = $&vp"

* each driven pin's share, counted by its size; bench IREF excluded
meas tran ivdd avg i(vdd) from=11u to=12u
meas tran ictrl avg i(vctrl) from=11u to=12u
meas tran irng avg i(erng) from=11u to=12u
meas tran ipdn avg i(vpd) from=11u to=12u
let ipd_vdd = 1e6*abs(ivdd)
let ipd_vctrl = 1e6*abs(ictrl)
let ipd_range = 1e6*abs(irng)
let ipd_pd = 1e6*abs(ipdn)
let ipd = ipd_vdd + ipd_vctrl + ipd_range + ipd_pd
echo "ipd_vdd_ua = $&ipd_vdd"
echo "ipd_vctrl_ua = $&ipd_vctrl"
echo "ipd_range_ua = $&ipd_range"
echo "ipd_pd_ua = $&ipd_pd"
echo "ipd_ua = $&ipd"
.endc

.end
