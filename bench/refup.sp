Schivo reference start-up bench: supply ramps with no initial conditions against a forced run
* ---------------------------------------------------------------------
* refup.sp  V_P after 1 us and 100 us supply ramps
* ---------------------------------------------------------------------

* Three copies of the reference, each loaded as in the driver by the V-I
* stage's two 300 kohm dividers to VOFF, one from VP and one from VCTRL
* at 0 V. xfast and xslow start from zero on ramped supplies in a run
* with no initial conditions. xgood has a steady supply and is forced in
* a run of its own, whose operating point holds its inner nodes at the
* settled values of tt. Released, it relaxes to its own corner's state
* with the start-up circuit idle, so a reference that cannot start still
* finds its target there.

.include ../ip/ref.spice

* =========================== supplies ================================
vgood vddg 0 {vdd}
vfast vddf 0 pwl(0 0 1u {vdd})
vslow vdds 0 pwl(0 0 100u {vdd})
vctl  vctrl 0 0

* =========================== references ==============================
xgood vddg 0 0 vpg voffg ref
xfast vddf 0 0 vpf vofff ref
xslow vdds 0 0 vps voffs ref

* =========================== loads ===================================
xg1 vpg   g1    0 sky130_fd_pr__res_high_po w=1 l=314
xg2 g1    g2    0 sky130_fd_pr__res_high_po w=1 l=314
xg3 g2    voffg 0 sky130_fd_pr__res_high_po w=1 l=314
xg4 vctrl g4    0 sky130_fd_pr__res_high_po w=1 l=314
xg5 g4    g5    0 sky130_fd_pr__res_high_po w=1 l=314
xg6 g5    voffg 0 sky130_fd_pr__res_high_po w=1 l=314
cg  vpg   0 20f

xf1 vpf   f1    0 sky130_fd_pr__res_high_po w=1 l=314
xf2 f1    f2    0 sky130_fd_pr__res_high_po w=1 l=314
xf3 f2    vofff 0 sky130_fd_pr__res_high_po w=1 l=314
xf4 vctrl f4    0 sky130_fd_pr__res_high_po w=1 l=314
xf5 f4    f5    0 sky130_fd_pr__res_high_po w=1 l=314
xf6 f5    vofff 0 sky130_fd_pr__res_high_po w=1 l=314
cf  vpf   0 20f

xs1 vps   s1    0 sky130_fd_pr__res_high_po w=1 l=314
xs2 s1    s2    0 sky130_fd_pr__res_high_po w=1 l=314
xs3 s2    voffs 0 sky130_fd_pr__res_high_po w=1 l=314
xs4 vctrl s4    0 sky130_fd_pr__res_high_po w=1 l=314
xs5 s4    s5    0 sky130_fd_pr__res_high_po w=1 l=314
xs6 s5    voffs 0 sky130_fd_pr__res_high_po w=1 l=314
cs  vps   0 20f

* =========================== forced state ============================
* Settled values at tt (bench/blocks/ref_corner.sp). The names are those
* of the reference's own level, which the extraction keeps.
.ic v(xgood.pg) = 0.929 v(xgood.na) = 0.694 v(xgood.nb) = 0.696
.ic v(xgood.nbias) = 0.589 v(xgood.ng) = 0.675
.ic v(vpg) = 1.142 v(voffg) = 0.128

* V_P is read once settled, so the step may grow to 200 and 500 ns
* there. Gear integration keeps such steps from ringing.
.option method=gear

.control
save v(vpg) v(vpf) v(vps)

* forced run first; its plot stays as tran1
tran 20n 30u 0 200n
meas tran vp_good avg v(vpg) from=20u to=30u

* supply ramps with no initial conditions
tran 20n 140u 0 500n uic
meas tran vp_fast avg v(vpf) from=130u to=140u
meas tran vp_slow avg v(vps) from=130u to=140u
let good = tran1.vp_good
let dev_fast = 100 * abs(vp_fast - good) / good
let dev_slow = 100 * abs(vp_slow - good) / good
let dev = dev_fast
if dev_slow > dev_fast
  let dev = dev_slow
end
echo "vp_dev_pct = $&dev"
echo "vp_v = $&good"
echo "vp_fast_v = $&vp_fast"
echo "vp_slow_v = $&vp_slow"
.endc

.end
