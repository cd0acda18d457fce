Schivo model, RF stage: single-tone power sweep at one bias current
* ---------------------------------------------------------------------
* rf_power.sp  AM-AM and AM-PM of the RF stage, ideal cascode gate
* ---------------------------------------------------------------------

.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* The model bench sets ibias for each bias current of its tables, and
* vcas to the cascode gate voltage of its bias law.
.param ibias = 100u
.param vcas  = 1.45
.param fc    = 2.44g

* =========================== bias ====================================
vdd   vdd   0 {vdd}
vcas  vcas  0 {vcas}
ibias vdd   ibias {ibias}
erng  range 0 vdd 0 1
vpd   pd    0 0

* =========================== RF ports ================================
* EMF amplitude in 8 ns steps of 2 dB, -40 to +2 dBm available
venv env 0 pwl(0.0n 0.00632 8.0n 0.00632 8.1n 0.00796 16.0n 0.00796 16.1n
+ 0.01002 24.0n 0.01002 24.1n 0.01262 32.0n 0.01262 32.1n 0.01589 40.0n
+ 0.01589 40.1n 0.02000 48.0n 0.02000 48.1n 0.02518 56.0n 0.02518 56.1n
+ 0.03170 64.0n 0.03170 64.1n 0.03991 72.0n 0.03991 72.1n 0.05024 80.0n
+ 0.05024 80.1n 0.06325 88.0n 0.06325 88.1n 0.07962 96.0n 0.07962 96.1n
+ 0.10024 104.0n 0.10024 104.1n 0.12619 112.0n 0.12619 112.1n 0.15887 120.0n
+ 0.15887 120.1n 0.20000 128.0n 0.20000 128.1n 0.25179 136.0n 0.25179 136.1n
+ 0.31698 144.0n 0.31698 144.1n 0.39905 152.0n 0.39905 152.1n 0.50238 160.0n
+ 0.50238 160.1n 0.63246 168.0n 0.63246 168.1n 0.79621 176.0n 0.79621)
brf rfsrc 0 v = v(env) * sin(2 * pi * fc * time)
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 pd range ibias rfin rfout lx vcas rf_stage_vcas
xl vdd lx coil l=2n

.save v(rfsrc) v(rfout)
.tran 2p 176n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(rfsrc) v(rfout)
wrdata power.txt v(rfsrc) v(rfout)
.endc

.end
