Schivo gain DAC codes: every code settled into the V-I stage's divider
* ---------------------------------------------------------------------
* dac_codes.sp  every code of the DAC into VCTRL's load at DC
* ---------------------------------------------------------------------

* VCTRL's DC value depends on the DAC, V_P, V_OFF and the V-I stage's
* dividers alone. bench/dac.py takes V_P and V_OFF from the driver's
* seed point (dac.sp at VCTRL 0.6 V), and this deck holds them there.
* Across every code the V_OFF follower moved VOFF by 0.23 mV and V_P by
* 0.06 mV (tt, the reference in place), 0.02 LSB. bench/dac.py also
* holds the DAC's unit gate G once its loop has solved it. Newton's
* method failed at nearly every code with those loops free. With them
* held, it solves most codes directly from the simulator's own start,
* with the direct solve allowed again and reltol tightened as in the
* seeded benches (a nodeset from one code made more codes fall back to
* gmin stepping, with the same results).
.option noopiter=0 reltol=1e-5

.param vp_v   = 1.14
.param voff_v = 0.128

.include ../ip/dac.spice
.include load.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
vdac  vdd  vddac 0
vpd   pds  0 0
rpd   pds  pd 100

* =========================== code lines ==============================
* a standard cell's output resistance (schivo.dac.LINE_OHMS)
vl_t0 lt0 0 0
vl_t1 lt1 0 0
vl_t2 lt2 0 0
vl_t3 lt3 0 0
vl_t4 lt4 0 0
vl_t5 lt5 0 0
vl_t6 lt6 0 0
vl_b0 lb0 0 0
vl_b1 lb1 0 0
vl_b2 lb2 0 0
vl_b3 lb3 0 0
rl_t0 lt0 t0 4.4k
rl_t1 lt1 t1 4.4k
rl_t2 lt2 t2 4.4k
rl_t3 lt3 t3 4.4k
rl_t4 lt4 t4 4.4k
rl_t5 lt5 t5 4.4k
rl_t6 lt6 t6 4.4k
rl_b0 lb0 b0 4.4k
rl_b1 lb1 b1 4.4k
rl_b2 lb2 b2 4.4k
rl_b3 lb3 b3 4.4k

vvp   vp   0 {vp_v}
vvoff voff 0 {voff_v}
xload vctrl vp pd vdd voff 0 bias_core_load
xdac  vddac 0 pd vp vctrl t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 g dac_g

* G's holding source, open until the DAC's loop has solved G
vhold ghold 0 0
rhold ghold g 1e15


.end
