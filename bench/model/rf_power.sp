Schivo model, RF stage: single-tone power staircase at one bias current
* ---------------------------------------------------------------------
* rf_power.sp  AM-AM and AM-PM of the RF stage, ideal cascode gate
* ---------------------------------------------------------------------

.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* The model bench sets ibias for each bias current of its tables, vcas
* to the cascode gate voltage of its bias law, and step for the current.
.param ibias = 100u
.param vcas  = 1.45
.param fc    = 2.44g
.param hold  = 5n
.param step  = 4n

* =========================== bias ====================================
vdd   vdd   0 {vdd}
vcas  vcas  0 {vcas}
ibias vdd   ibias {ibias}
erng  range 0 vdd 0 1
vpd   pd    0 0

* =========================== RF ports ================================
* EMF amplitude for -40 dBm available during hold, then a step each
* step to -30, -24 and -20 dBm and in 2 dB up to +2 dBm. Below -20 dBm
* the stage is linear, so the staircase passes it in three steps.
venv env 0 pwl(0 0.00632 {hold} 0.00632 {hold+0.1n} 0.02000
+ {hold+1*step} 0.02000 {hold+1*step+0.1n} 0.03991
+ {hold+2*step} 0.03991 {hold+2*step+0.1n} 0.06325
+ {hold+3*step} 0.06325 {hold+3*step+0.1n} 0.07962
+ {hold+4*step} 0.07962 {hold+4*step+0.1n} 0.10024
+ {hold+5*step} 0.10024 {hold+5*step+0.1n} 0.12619
+ {hold+6*step} 0.12619 {hold+6*step+0.1n} 0.15887
+ {hold+7*step} 0.15887 {hold+7*step+0.1n} 0.20000
+ {hold+8*step} 0.20000 {hold+8*step+0.1n} 0.25179
+ {hold+9*step} 0.25179 {hold+9*step+0.1n} 0.31698
+ {hold+10*step} 0.31698 {hold+10*step+0.1n} 0.39905
+ {hold+11*step} 0.39905 {hold+11*step+0.1n} 0.50238
+ {hold+12*step} 0.50238 {hold+12*step+0.1n} 0.63246
+ {hold+13*step} 0.63246 {hold+13*step+0.1n} 0.79621
+ {hold+14*step} 0.79621)
brf rfsrc 0 v = v(env) * sin(2 * pi * fc * time)
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 pd range ibias rfin rfout lx vcas rf_stage_vcas
xl vdd lx coil l=2n

.save v(rfsrc) v(rfout)

* model.py adds the control section: one staircase a table current, each
* set by alterparam and reset in the same run, so the kit's models load
* once.

.end
