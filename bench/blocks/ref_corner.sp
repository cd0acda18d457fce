ref: VP, VOFF and supply current after a supply ramp
* ---------------------------------------------------------------------
* ref_corner.sp  VP, VOFF and supply current after a ramp
* ---------------------------------------------------------------------
.include ../../ip/ref.spice

* ---------------------------------------------------------------------
* Supply, control and load
* ---------------------------------------------------------------------
vdd  vdd 0 pwl(0 0 1u {vdd})
vpd  pdin 0 pwl(0 0 60u 0 60.001u {vdd})
rpd  pdin pd 1k
* VCTRL from the bench: 0 V, then 0.6 V and 1.2 V
vctl vctrl 0 pwl(0 0 30u 0 30.1u 0.6 40u 0.6 40.1u 1.2 50u 1.2 50.1u 0)

xdut vdd 0 pd vp voff ref

* replica divider of the V-I stage and the divider from VCTRL, as in bias_core
xlp1 vp  lp1  0 sky130_fd_pr__res_high_po w=1 l=314
xlp2 lp1 lp2  0 sky130_fd_pr__res_high_po w=1 l=314
xlp3 lp2 voff 0 sky130_fd_pr__res_high_po w=1 l=314
xlc1 vctrl lc1 0 sky130_fd_pr__res_high_po w=1 l=314
xlc2 lc1   lc2 0 sky130_fd_pr__res_high_po w=1 l=314
xlc3 lc2  voff 0 sky130_fd_pr__res_high_po w=1 l=314
* V-I op-amp gate on VP, estimated
cgate vp 0 20f

.control
save v(vp) v(voff) i(vdd) v(xdut.pg) v(xdut.na) v(xdut.nb) v(xdut.nbias) v(xdut.xcore.st) v(xdut.xamp.tail) v(xdut.xamp.mir) v(xdut.ng)
tran 10n 80u uic
meas tran vp_v        avg v(vp)     from=25u to=30u
meas tran vp_ctl0_v   find v(vp) at=30u
meas tran vp_ctl1p2_v find v(vp) at=50u
meas tran voff_ctl0_v   find v(voff) at=30u
meas tran voff_ctl0p6_v find v(voff) at=40u
meas tran voff_ctl1p2_v find v(voff) at=50u
meas tran idd_ua_raw  avg i(vdd) from=25u to=30u
meas tran ipd_ua_raw  avg i(vdd) from=75u to=80u
meas tran vp_pd_v     find v(vp) at=80u
meas tran voff_pd_v   find v(voff) at=80u
meas tran pg_v    find v(xdut.pg) at=30u
meas tran na_v    find v(xdut.na) at=30u
meas tran nb_v    find v(xdut.nb) at=30u
meas tran nbias_v find v(xdut.nbias) at=30u
meas tran st_v    find v(xdut.xcore.st) at=30u
meas tran tail_v  find v(xdut.xamp.tail) at=30u
meas tran mir_v   find v(xdut.xamp.mir) at=30u
meas tran ng_v    find v(xdut.ng) at=30u
let idd_ua = -idd_ua_raw*1e6
let ipd_ua = -ipd_ua_raw*1e6
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
