Schivo stress bench: RF stack voltages at 0 dBm output and the largest safe output
* ---------------------------------------------------------------------
* stress.sp  RF stack voltages at 0 dBm out and at the largest output
* ---------------------------------------------------------------------

* The source is scaled in three short runs until the fundamental at
* RFOUT is 0.316 V, which is 0 dBm in 50 ohm. Three more runs then move
* the drive by the secant rule until the largest device voltage reads
* 1.97 V, 10 mV under the 1.98 V that the devices stand. Short runs stop
* at 20 ns and the two that give figures at 30 ns, each measured over
* its last 24 periods.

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

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save v(rfout) v(x1.xrf.g) v(x1.xrf.x) v(x1.lx) v(x1.xrf.vcas) v(vp)

.control
let target = 0.3162
let limit = 1.97
let drive = 0.05
let pass = 0
let drive_last = 0
let peak_last = 0
let slope = 0
let peak = 0
let amplitude = 0
while pass < 7
  let stop = 20n
  if pass = 3
    let stop = 30n
  end
  if pass = 6
    let stop = 30n
  end
  let first = stop - 9.918n
  let last = stop - 0.082n
  alterparam vemf = $&drive
  reset
  tran 2p $&stop 0 10p

  * fundamental at RFOUT over the last 24 periods
  let phase = 2 * pi * 2.44e9 * time
  let vsin = v(rfout) * sin(phase)
  let vcos = v(rfout) * cos(phase)
  meas tran qs integ vsin from=$&first to=$&last
  meas tran qc integ vcos from=$&first to=$&last
  let amplitude = 2 * sqrt(qs^2 + qc^2) / (last - first)

  * largest device voltage over the same window
  let vds_cs  = abs(v(x1.xrf.x))
  let vgs_cs  = abs(v(x1.xrf.g))
  let vgd_cs  = abs(v(x1.xrf.g) - v(x1.xrf.x))
  let vds_cas = abs(v(x1.lx) - v(x1.xrf.x))
  let vgs_cas = abs(v(x1.xrf.vcas) - v(x1.xrf.x))
  let vgd_cas = abs(v(x1.xrf.vcas) - v(x1.lx))
  meas tran vds_cs_v  max vds_cs  from=$&first to=$&last
  meas tran vgs_cs_v  max vgs_cs  from=$&first to=$&last
  meas tran vgd_cs_v  max vgd_cs  from=$&first to=$&last
  meas tran vds_cas_v max vds_cas from=$&first to=$&last
  meas tran vgs_cas_v max vgs_cas from=$&first to=$&last
  meas tran vgd_cas_v max vgd_cas from=$&first to=$&last
  let peak = max(max(max(vds_cs_v, vgs_cs_v), max(vgd_cs_v, vds_cas_v)), max(vgs_cas_v, vgd_cas_v))
  let pout = 10 * log10(amplitude^2 / (2 * 50) / 1m)
  let pin = 10 * log10(drive^2 / (8 * 50) / 1m)

  if pass = 3
    meas tran vp avg v(vp) from=0 to=30n
    echo "vstress_v = $&peak"
    echo "pout_dbm = $&pout"
    echo "vp_v = $&vp"
  end
  if pass = 6
    echo "max_vstress_v = $&peak"
    echo "max_pout_dbm = $&pout"
    echo "max_pin_dbm = $&pin"
  end

  * next drive: scaled to 0 dBm, then 1 dB up, then by the secant rule
  if pass < 3
    let drive = drive * target / amplitude
  end
  if pass = 3
    let drive_last = drive
    let peak_last = peak
    let drive = drive * 1.122
  end
  if pass > 3
    let slope = (peak - peak_last) / (drive - drive_last)
    let drive_last = drive
    let peak_last = peak
    let drive = drive + (limit - peak) / slope
  end
  let pass = pass + 1
end
.endc

.end
