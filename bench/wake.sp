Schivo wake bench: RF bias and carrier gain after PD release
* ---------------------------------------------------------------------
* wake.sp  PD release, carrier-free bias runs and -40 dBm bursts
* ---------------------------------------------------------------------

.include ../ip/schivo.spice

.param fc = 2.44g
* -40 dBm available from 50 ohm: EMF amplitude sqrt(8 * 50 * 0.1 uW)
.param vemf = 6.325m

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
* PD falls at 0.5 us with a 1 ns edge; the run starts powered down.
vctrl ctrls 0 1.2
rctrl ctrls vctrl 1k
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
epd   pds   0 vdd 0 1
vrel  rel   0 pwl(0 1 0.5u 1 0.501u 0)
bpd   pdsw  0 v = v(pds) * v(rel)
rpd   pdsw  pd 100

* =========================== RF ports ================================
* Bursts of 12 ns end 2 us and 10 us after release. vburst switches
* them on. The gain is taken over the last 16 periods, which read within
* 0.002 dB of those of a 20 ns burst.
vburst burst 0 0
venv   env   0 pwl(0 0 2.488u 0 2.489u 1 2.5u 1 2.501u 0 10.488u 0 10.489u 1 10.5u 1 10.501u 0)
brf    rfsrc 0 v = {vemf} * v(burst) * v(env) * sin(2 * pi * fc * time)
rs     rfsrc rfin 50
rl     rfout 0 50

* Time grid. The edges of these pulse trains put a breakpoint every
* 40 ps inside each burst, and ngspice cuts its step to a tenth of the
* grid after each one, so about 40 points fall in a carrier period. Both
* bursts read about 0.03 dB below a 20 ps grid, and their difference,
* the figure, within 0.008 dB of it at two thirds of the run time.
vgrid1 grid1 0 pulse(0 1 2.488u 40p 40p 40p 160p 75)
vgrid2 grid2 0 pulse(0 1 10.488u 40p 40p 40p 160p 75)
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.save v(vp) v(rfsrc) v(rfout) i(l.x1.xl.l1)

.control
set wr_singlescale
set wr_vecnames

* carrier-free runs: 1 high 1.2 V, 2 low 0 V, 3 high 0.6 V, 4 high 1.08 V
* The time grid is moved past the end of these runs, which need no
* carrier. They take gear integration, because the trapezoidal rule left
* the bias alternating by 2% from one 50 ns step to the next in the low
* range at ss_cold.
alter @vgrid1[pulse] = [ 0 1 20u 40p 40p 40p 160p 75 ]
alter @vgrid2[pulse] = [ 0 1 20u 40p 40p 40p 160p 75 ]
option method=gear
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
  tran 5p 10.51u 0 50n
  let irf = i(l.x1.xl.l1)
  wrdata bias_{$setting}.txt irf v(vp)
  destroy all
end

* burst runs at the two settings of the specification
* Gear damped the tank at the grid's step and read 0.1 dB less gain, so
* these runs keep the trapezoidal rule. A largest step of 50 ns between
* bursts then rang and left the low range 0.04 dB short at 2 us at
* ss_cold, so it stays 20 ns.
option method=trap
alter vburst dc = 1
alter @vgrid1[pulse] = [ 0 1 2.488u 40p 40p 40p 160p 75 ]
alter @vgrid2[pulse] = [ 0 1 10.488u 40p 40p 40p 160p 75 ]
foreach setting 1 2
  if $setting = 1
    alter @erng[gain] = 1
    alter vctrl dc = 1.2
  end
  if $setting = 2
    alter @erng[gain] = 0
    alter vctrl dc = 0
  end
  tran 5p 10.51u 0 20n
  wrdata burst_{$setting}.txt v(rfsrc) v(rfout)
  destroy all
end
.endc

.end
