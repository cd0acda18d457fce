Schivo compression bench: output power against input power at peak gain
* ---------------------------------------------------------------------
* compression.sp  carrier power sweep, high range, VCTRL 1.2 V
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

.param fc = 2.44g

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
* EMF amplitude in 8 ns steps of 2 dB, -30 to -6 dBm available
venv env 0 pwl(0.0n 0.02000 8.0n 0.02000 8.1n 0.02518 16.0n 0.02518 16.1n 0.03170 24.0n 0.03170 24.1n 0.03991 32.0n 0.03991 32.1n 0.05024 40.0n 0.05024 40.1n 0.06325 48.0n 0.06325 48.1n 0.07962 56.0n 0.07962 56.1n 0.10024 64.0n 0.10024 64.1n 0.12619 72.0n 0.12619 72.1n 0.15887 80.0n 0.15887 80.1n 0.20000 88.0n 0.20000 88.1n 0.25179 96.0n 0.25179 96.1n 0.31698 104.0n 0.31698)
brf  rfsrc 0 v = v(env) * sin(2 * pi * fc * time)
rs   rfsrc rfin 50
rl   rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save v(rfsrc) v(rfout) v(vp)
.tran 2p 104n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
meas tran vp avg v(vp) from=0 to=104n
echo "vp_v = $&vp"
linearize v(rfsrc) v(rfout)
wrdata sweep.txt v(rfsrc) v(rfout)
.endc

.end
