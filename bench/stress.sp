Schivo stress bench: peak device voltages of the RF stack above 0 dBm output
* ---------------------------------------------------------------------
* stress.sp  RF stack voltages at 0 dBm output, peak gain
* ---------------------------------------------------------------------

* The source is scaled in three short runs until the fundamental at
* RFOUT is 0.316 V, which is 0 dBm in 50 ohm. The scaling runs stop at
* 20 ns and the last run at 30 ns, each measured over its last 24
* periods.

.include ../ip/schivo.spice

.param fc = 2.44g
.param vemf = 0.05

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
vrf rfsrc 0 sin(0 {vemf} {fc})
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd schivo

.save v(rfout) v(x1.xrf.g) v(x1.xrf.x) v(x1.lx) v(x1.xrf.vcas) v(x1.vp)

.control
let drive = 0.05
let target = 0.3162
let pass = 0
let stop = 20n
while pass < 4
  if pass = 3
    let stop = 30n
  end
  let first = stop - 9.918n
  let last = stop - 0.082n
  alterparam vemf = $&drive
  reset
  tran 2p $&stop 0 10p
  let phase = 2 * pi * 2.44e9 * time
  let vsin = v(rfout) * sin(phase)
  let vcos = v(rfout) * cos(phase)
  meas tran qs integ vsin from=$&first to=$&last
  meas tran qc integ vcos from=$&first to=$&last
  let amplitude = 2 * sqrt(qs^2 + qc^2) / (last - first)
  let drive = drive * target / amplitude
  let pass = pass + 1
end
let vds_cs  = abs(v(x1.xrf.x))
let vgs_cs  = abs(v(x1.xrf.g))
let vgd_cs  = abs(v(x1.xrf.g) - v(x1.xrf.x))
let vds_cas = abs(v(x1.lx) - v(x1.xrf.x))
let vgs_cas = abs(v(x1.xrf.vcas) - v(x1.xrf.x))
let vgd_cas = abs(v(x1.xrf.vcas) - v(x1.lx))
meas tran vds_cs_v  max vds_cs  from=20n to=30n
meas tran vgs_cs_v  max vgs_cs  from=20n to=30n
meas tran vgd_cs_v  max vgd_cs  from=20n to=30n
meas tran vds_cas_v max vds_cas from=20n to=30n
meas tran vgs_cas_v max vgs_cas from=20n to=30n
meas tran vgd_cas_v max vgd_cas from=20n to=30n
meas tran vp avg v(x1.vp) from=0 to=30n
let peak = max(max(max(vds_cs_v, vgs_cs_v), max(vgd_cs_v, vds_cas_v)), max(vgs_cas_v, vgd_cas_v))
let pout = 10 * log10(amplitude^2 / (2 * 50) / 1m)
echo "vstress_v = $&peak"
echo "pout_dbm = $&pout"
echo "vp_v = $&vp"
.endc

.end
