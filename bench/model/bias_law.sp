Schivo model, bias law: IBIAS into the RF mirror's diode against VCTRL
* ---------------------------------------------------------------------
* bias_law.sp  reference and bias core into the RF mirror
* ---------------------------------------------------------------------

* The bias core's cells come with the reference's. rf_stage_mirror is
* the RF block less its common source, cascode and RF passives, which
* the model bench cuts from the configuration's netlist. At DC it is
* the load that the bias core sees in the chain.
.include ../../ip/bias_core.spice
.include rf_stage_mirror.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
* VCTRL through the 1 kohm of the gain bench and the whole chain's run,
* so the law's VCTRL is the same source voltage as theirs
vctrl ctrls 0 0
rctrl ctrls vctrl 1k
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== blocks ==================================
xref  vdd 0 pd vp voff ref
xcore vdd 0 pd vctrl iref vp voff icore bias_core
vibias icore ibias 0
xrfm  vdd 0 pd range ibias vcas rf_stage_mirror

.control
set num_threads=1
foreach rng 1 0
  alter @erng[gain] = $rng
  foreach vc 0.00 0.04 0.08 0.12 0.16 0.20 0.24 0.28 0.32 0.36 0.40 0.44 0.48 0.52 0.56 0.60 0.64 0.68 0.72 0.76 0.80 0.84 0.88 0.92 0.96 1.00 1.04 1.08 1.12 1.16 1.20
    alter vctrl dc = $vc
    op
    let ib = 1e3*i(vibias)
    let vbn = v(ibias)
    let vcg = v(vcas)
    let vpv = v(vp)
    echo "law $rng $vc $&ib $&vbn $&vcg $&vpv" >> law.txt
    destroy all
  end
end
.endc

.end
