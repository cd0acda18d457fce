Schivo toggle bench: RF bias after RANGE steps and a PD pulse while powered
* ---------------------------------------------------------------------
* toggle.sp  RANGE both ways and a PD pulse, powered
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

* =========================== supplies ================================
vdd   vdd  0 pwl(0 0 1u {vdd})
viref vref 0 pwl(0 0 1u {vdd})
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
* RANGE falls at 10 us and rises at 20 us; PD is high from 30 to
* 30.5 us. Edges are 1 ns, through 100 ohm.
vctrl ctrls 0 1.2
rctrl ctrls vctrl 1k
vrng  rngs  0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 20u 0 20.001u {vdd})
rrng  rngs  range 100
vpd   pds   0 pwl(0 0 30u 0 30.001u {vdd} 30.5u {vdd} 30.501u 0)
rpd   pds   pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save v(vp) i(l.x1.xl.l1)

* Gear integration, so that 50 ns steps in the settled stretches do not
* ring.
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* 1: VCTRL 1.2 V, the largest step; 2: VCTRL 0 V, the least current
foreach setting 1 2
  if $setting = 2
    alter vctrl dc = 0
  end
  tran 10n 40u 0 50n
  let irf = i(l.x1.xl.l1)
  wrdata toggle_{$setting}.txt irf v(vp)
  destroy all
end
.endc

.end
