Schivo pivot check: pair and mirror ratios with VCTRL at V_P
* ---------------------------------------------------------------------
* core_pivot.sp  pair and mirror ratios at VCTRL = V_P
* ---------------------------------------------------------------------

* A bare operating point, so it serves only as a design check: V_P is
* printed to show that the reference is alive in it.

.include ../../ip/schivo.spice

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
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.control
op
let vp = v(vp)
echo "vp_v = $&vp"
alter vctrl dc = $&vp
op
let side1  = @m.x1.xcore.xexp.xpair.xma1.msky130_fd_pr__nfet_01v8[id]
let side2  = @m.x1.xcore.xexp.xpair.xmb1.msky130_fd_pr__nfet_01v8[id]
let main   = @m.x1.xcore.xvi.xcm.xmf.msky130_fd_pr__nfet_01v8[id]
let rep    = @m.x1.xcore.xvi.xcr.xmf.msky130_fd_pr__nfet_01v8[id]
let copy   = @m.x1.xcore.xclmp.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
let diode  = @m.x1.xcore.xclmp.xcore.xme1.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_ratio = side2 / side1
let vi_ratio   = main / rep
let copy_ratio = copy / diode
echo "pair_ratio = $&pair_ratio"
echo "vi_ratio = $&vi_ratio"
echo "copy_ratio = $&copy_ratio"
.endc

.end
