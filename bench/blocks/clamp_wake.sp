Schivo clamp wake-up: RF bias settling after PD release, no carrier
* ---------------------------------------------------------------------
* clamp_wake.sp  carrier-free wake runs of the wake bench, shortened
* ---------------------------------------------------------------------

* The four carrier-free settings of the wake bench, ended 4 us after
* release. The final value is taken from the last 0.5 us, so a run that
* is still moving at 4 us reads short.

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
epd   pds   0 vdd 0 1
vrel  rel   0 pwl(0 1 0.5u 1 0.501u 0)
bpd   pdsw  0 v = v(pds) * v(rel)
rpd   pdsw  pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save v(vp) i(l.x1.xl.l1)

.control
set wr_singlescale
set wr_vecnames
* 1 high 1.2 V, 2 low 0 V, 3 high 0.6 V, 4 high 1.08 V
foreach setting 1 2 3 4
  if $setting = 1
    alter @erng[gain] = 1
    alter vctrl dc = 1.2
  end
  if $setting = 2
    alter @erng[gain] = 0
    alter vctrl dc = 0
  end
  if $setting = 3
    alter @erng[gain] = 1
    alter vctrl dc = 0.6
  end
  if $setting = 4
    alter @erng[gain] = 1
    alter vctrl dc = 1.08
  end
  tran 5p 4.5u 0 50n
  let irf = i(l.x1.xl.l1)
  wrdata bias_{$setting}.txt irf v(vp)
  destroy all
end
.endc

.end
