Schivo step bench: small steps that excite each loop of the bias core
* ---------------------------------------------------------------------
* steps.sp  VCTRL and IREF steps, clamp free and engaged
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

* =========================== supplies ================================
* IREF steps up 2% at 10 us with a 10 ns edge.
vdd   vdd  0 pwl(0 0 1u {vdd})
viref vref 0 pwl(0 0 1u {vdd})
iref  vref irefs pwl(0 10u 10u 10u 10.01u 10.2u)
riref irefs iref 50

* =========================== controls ================================
* VCTRL steps up 20 mV at 6 us with a 10 ns edge; vstep adds it.
vctrl ctrls  0 0.6
vstep ctrlst ctrls pwl(0 0 6u 0 6.01u 20m)
rctrl ctrlst vctrl 1k
erng  rngs   0 vdd 0 1
rrng  rngs   range 100
vpd   pds    0 0
rpd   pds    pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

* Time grid. Each pulse train puts a breakpoint every 20 ns in the
* first microsecond after a step, and ngspice cuts its step to a tenth of
* the grid after each one, so the response is sampled every 5 ns on
* average. Elsewhere the step may grow to 50 ns, and gear integration
* keeps it from ringing.
vgrid1 grid1 0 pulse(0 1 6u 20n 20n 20n 80n 13)
vgrid2 grid2 0 pulse(0 1 10u 20n 20n 20n 80n 13)
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
.option method=gear

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save v(vp) i(l.x1.xl.l1)

.control
set wr_singlescale
set wr_vecnames

* 1: VCTRL 0.6 V, clamp free; 2: VCTRL 1.2 V, clamp engaged
foreach setting 1 2
  if $setting = 2
    alter vctrl dc = 1.2
  end
  tran 5n 14u 0 50n
  let irf = i(l.x1.xl.l1)
  wrdata steps_{$setting}.txt irf v(vp)
  destroy all
end
.endc

.end
