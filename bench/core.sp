Schivo drawn core bench: RF-stage bias from the extracted bias core at VCTRL 1.2 V, high range
* ---------------------------------------------------------------------
* core.sp  clamped RF bias with the extracted bias core
* ---------------------------------------------------------------------

* The reference and the RF stage are not cells of this configuration,
* so the deck includes their schematics itself.
.include ../ip/ref.spice
.include ../ip/rf_stage.spice
.include ../ip/coil.spice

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

* =========================== driver ==================================
* The top level's wiring, with its wire estimates between blocks
xref  vdd 0 pd vp voff ref
xcore vdd 0 pd vctrl iref vp voff ibias bias_core
xrf   vdd 0 pd range ibias rfin rfout lx rf_stage
xl    vdd lx coil l=2n

cw_vp    vp    0 30f
cw_voff  voff  0 30f
cw_ibias ibias 0 50f

.save v(vp) i(l.xl.l1)
* The current is read once settled, so the step may grow to 100 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear
.tran 10n 12u 0 100n

.control
run
meas tran irf avg i(l.xl.l1) from=11u to=12u
meas tran vp avg v(vp) from=11u to=12u
let imax = 1e3*irf
echo "imax_ma = $&imax"
echo "vp_v = $&vp"
.endc

.end
