Schivo clamp chain: current ratio of every mirror from IREF to the RF stage
* ---------------------------------------------------------------------
* clamp_chain.sp  mirror ratios of the clamped bias path
* ---------------------------------------------------------------------

* Each ratio is printed against its drawn value, so a corner run shows
* which mirror's drain voltages move the clamped current. The currents
* come from a settled transient after a supply ramp, as in the clamp
* bench.

.include ../../ip/schivo.spice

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

.save v(vp)
.save @m.x1.xcore.xbank.xmr1.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xcore.xbank.xmc1.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xcore.xbank.xmd1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.x1.xcore.xbank.xmmb1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.x1.xcore.xclmp.xcore.xmo1.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xcore.xclmp.xcore.xmg1.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xcore.xclmp.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.x1.xcore.xclmp.xcore.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.x1.xcore.xclmp.xcore.xmb.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xrf.xm1.msky130_fd_pr__nfet_01v8[id]
.tran 10n 8u

.control
run

* unit currents, settled
meas tran ref    find @m.x1.xcore.xbank.xmr1.msky130_fd_pr__nfet_01v8[id] at=7.9u
meas tran feed   find @m.x1.xcore.xbank.xmc1.msky130_fd_pr__nfet_01v8[id] at=7.9u
meas tran bank   find @m.x1.xcore.xbank.xmd1.msky130_fd_pr__pfet_01v8_lvt[id] at=7.9u
meas tran imax   find @m.x1.xcore.xbank.xmmb1.msky130_fd_pr__pfet_01v8_lvt[id] at=7.9u
meas tran diode  find @m.x1.xcore.xclmp.xcore.xmo1.msky130_fd_pr__nfet_01v8[id] at=7.9u
meas tran out    find @m.x1.xcore.xclmp.xcore.xmg1.msky130_fd_pr__nfet_01v8[id] at=7.9u
meas tran pdiode find @m.x1.xcore.xclmp.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] at=7.9u
meas tran pout   find @m.x1.xcore.xclmp.xcore.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] at=7.9u
meas tran bypass find @m.x1.xcore.xclmp.xcore.xmb.msky130_fd_pr__nfet_01v8[id] at=7.9u
meas tran irf    find @m.x1.xrf.xm1.msky130_fd_pr__nfet_01v8[id] at=7.9u
meas tran vp     find v(vp) at=7.9u

* ratios against their drawn values
let feed_ratio = feed / ref
let imax_ratio = imax / bank
let out_ratio  = out / diode
let pmos_ratio = pout / (4 * pdiode) / 14.82
let rf_ratio   = irf / pout / 8.333
let bypass_ua  = 1e6 * bypass
let irf_ma     = 1e3 * irf
echo "feed_ratio = $&feed_ratio"
echo "imax_ratio = $&imax_ratio"
echo "out_ratio = $&out_ratio"
echo "pmos_ratio = $&pmos_ratio"
echo "rf_ratio = $&rf_ratio"
echo "bypass_ua = $&bypass_ua"
echo "irf_ma = $&irf_ma"
echo "vp_v = $&vp"
.endc

.end
