Schivo start-up bench: supply ramps with no initial conditions against a forced run
* ---------------------------------------------------------------------
* startup.sp  RF bias after 1 us and 100 us supply ramps
* ---------------------------------------------------------------------

* Two copies of the driver share the controls. xgood has its own steady
* supply and starts from .ic with the reference's PMOS gate line pulled
* on, so it is forced into the intended state. xramp starts from zero
* on a ramped supply with no initial condition. At VCTRL 0 V a dead
* reference gives far more current than the live one, so the clamp
* cannot hide it.

.include ../ip/schivo.spice

* =========================== supplies ================================
vgood vddg 0 {vdd}
vramp vddr 0 pwl(0 0 1u {vdd})
viref vref 0 {vdd}
irefg vref irefgs 10u
rrefg irefgs irefg 50
irefr vref irefrs 10u
rrefr irefrs irefr 50

* =========================== controls ================================
vctrl ctrls 0 0
rctrl ctrls vctrl 1k
vrng  rngs  0 {vdd}
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== RF ports ================================
rsg rfing 0 50
rlg rfoutg 0 50
rsr rfinr 0 50
rlr rfoutr 0 50

xgood vddg 0 rfing rfoutg vctrl irefg range pd vpg voffg schivo
xramp vddr 0 rfinr rfoutr vctrl irefr range pd vpr voffr schivo

.ic v(xgood.xref.pg) = 0.3

.save v(vpr) v(vpg) i(l.xramp.xl.l1) i(l.xgood.xl.l1)

* The currents are compared once settled, so the step may grow to 100
* and 500 ns. Gear integration keeps such steps from ringing.
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* settings: 1 high 0 V, 2 low 0 V, 3 high 1.08 V
foreach setting 1 2 3
  if $setting = 1
    alter vrng dc = $&@vgood[dc]
    alter vctrl dc = 0
  end
  if $setting = 2
    alter vrng dc = 0
    alter vctrl dc = 0
  end
  if $setting = 3
    alter vrng dc = $&@vgood[dc]
    alter vctrl dc = 1.08
  end

  alter @vramp[pwl] = [ 0 0 1u $&@vgood[dc] ]
  tran 10n 20u 0 100n
  let iramp = i(l.xramp.xl.l1)
  let igood = i(l.xgood.xl.l1)
  wrdata fast_{$setting}.txt iramp igood v(vpr) v(vpg)
  destroy all

  alter @vramp[pwl] = [ 0 0 100u $&@vgood[dc] ]
  tran 10n 120u 0 500n
  let iramp = i(l.xramp.xl.l1)
  let igood = i(l.xgood.xl.l1)
  wrdata slow_{$setting}.txt iramp igood v(vpr) v(vpg)
  destroy all
end
.endc

.end
