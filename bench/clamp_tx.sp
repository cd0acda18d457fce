Schivo digital mode clamp bench: RF bias at code 127, high range, after a supply ramp
* ---------------------------------------------------------------------
* clamp_tx.sp  clamped RF bias with the DAC at its top code
* ---------------------------------------------------------------------

* Code 127 puts VCTRL near 1.25 V, above the 1.2 V at which the analog
* mode's clamp bench runs.

.include ../ip/schivo_tx.spice

* =========================== supplies ================================
vdd   vdd  0 pwl(0 0 1u {vdd})
viref vref 0 pwl(0 0 1u {vdd})
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== code lines ==============================
* every line high, each behind a standard cell's output resistance
el_t0 lt0 0 vdd 0 1
el_t1 lt1 0 vdd 0 1
el_t2 lt2 0 vdd 0 1
el_t3 lt3 0 vdd 0 1
el_t4 lt4 0 vdd 0 1
el_t5 lt5 0 vdd 0 1
el_t6 lt6 0 vdd 0 1
el_b0 lb0 0 vdd 0 1
el_b1 lb1 0 vdd 0 1
el_b2 lb2 0 vdd 0 1
el_b3 lb3 0 vdd 0 1
rl_t0 lt0 t0 4.4k
rl_t1 lt1 t1 4.4k
rl_t2 lt2 t2 4.4k
rl_t3 lt3 t3 4.4k
rl_t4 lt4 t4 4.4k
rl_t5 lt5 t5 4.4k
rl_t6 lt6 t6 4.4k
rl_b0 lb0 b0 4.4k
rl_b1 lb1 b1 4.4k
rl_b2 lb2 b2 4.4k
rl_b3 lb3 b3 4.4k

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

xdut vdd 0 rfin rfout iref pd range t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 schivo_tx

.save v(xdut.vp) v(xdut.vctrl) i(l.xdut.xdrv.xl.l1)
* The current is read once settled, so the step may grow to 100 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear
.tran 10n 16u 0 100n

.control
run
meas tran irf avg i(l.xdut.xdrv.xl.l1) from=15u to=16u
meas tran vp avg v(xdut.vp) from=15u to=16u
meas tran vc avg v(xdut.vctrl) from=15u to=16u
let imax = 1e3*irf
echo "imax_ma = $&imax"
echo "vp_v = $&vp"
echo "vctrl_v = $&vc"
.endc

.end
