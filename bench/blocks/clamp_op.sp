Schivo clamp operating point: clamped RF bias at VCTRL 1.2 V, high range
* ---------------------------------------------------------------------
* clamp_op.sp  clamped RF bias from a bare operating point
* ---------------------------------------------------------------------

* A bare operating point, so it serves for mismatch sweeps only. V_P is
* printed to show that the reference is alive in every sample.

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
let imax = 1e3 * l.x1.xl.l1#branch
let vp   = v(vp)
echo "imax_ma = $&imax"
echo "vp_v = $&vp"

* headroom of the clamp's nmos units, drain against saturation voltage
let head_mo = v(x1.xcore.xclmp.xcore.xo) - @m.x1.xcore.xclmp.xcore.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
let head_ms = v(x1.xcore.xclmp.xcore.xs) - @m.x1.xcore.xclmp.xcore.xms1.msky130_fd_pr__nfet_01v8[vdsat]
let head_mg = v(x1.xcore.xclmp.xcore.xg) - @m.x1.xcore.xclmp.xcore.xmg1.msky130_fd_pr__nfet_01v8[vdsat]
let drain_low = min(min(v(x1.xcore.xclmp.xcore.xo), v(x1.xcore.xclmp.xcore.xs)), v(x1.xcore.xclmp.xcore.xg))
let drain_high = max(max(v(x1.xcore.xclmp.xcore.xo), v(x1.xcore.xclmp.xcore.xs)), v(x1.xcore.xclmp.xcore.xg))
let head_least = min(min(head_mo, head_ms), head_mg)
echo "drain_low_v = $&drain_low"
echo "drain_high_v = $&drain_high"
echo "headroom_v = $&head_least"
.endc

.end
