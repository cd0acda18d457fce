Schivo gain DAC bias: V_P, V_OFF and the unit gate with the reference in place
* ---------------------------------------------------------------------
* dac_bias.sp  the DAC, the reference and VCTRL's load at DC
* ---------------------------------------------------------------------

* The reference, the DAC and the part of the simulated bias core that
* carries DC current from VCTRL and VP (both V-I dividers and their foot
* switches, load.spice, written by bench/dac.py) solve V_P, V_OFF and the
* DAC's unit gate G at one code, and the DAC's power-down current.
* bench/dac.py writes the control section. The DAC is dac_g, a copy with
* G brought out. Its two operating points fall back to gmin stepping.

.include ../ip/dac.spice
.include load.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
vdac  vdd  vddac 0
vpd   pds  0 0
rpd   pds  pd 100

* =========================== code lines ==============================
* a standard cell's output resistance, as in dac.sp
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

xref  vdd 0 pd vp voff ref
xload vctrl vp pd vdd voff 0 bias_core_load
xdac  vddac 0 pd vp vctrl t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 g dac_g


.end
