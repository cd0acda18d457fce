Schivo power-down bench: VDD current with PD high from a settled transient
* ---------------------------------------------------------------------
* pd.sp  power-down current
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
vpd   pds   0 pwl(0 0 1u {vdd})
rpd   pds   pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd schivo

.save i(vdd) i(vctrl) v(x1.vp)
* The current is read once settled, so the step may grow to 100 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear
.tran 10n 12u 0 100n

.control
run
meas tran isup avg i(vdd) from=11u to=12u
meas tran vp avg v(x1.vp) from=11u to=12u
let ipd = -1e6*isup
echo "ipd_ua = $&ipd"
echo "vp_pd_v = $&vp"

* The VCTRL pin's share, printed beside the VDD figure that pd_current
* still reads
meas tran ictrl avg i(vctrl) from=11u to=12u
let ipd_vctrl = -1e6*ictrl
echo "ipd_vctrl_ua = $&ipd_vctrl"
.endc

.end
