Schivo RF block bench: transducer gain at 2.44 GHz, high range, VCTRL 1.2 V
* ---------------------------------------------------------------------
* rf.sp  peak gain of the driver around the extracted RF block
* ---------------------------------------------------------------------

* rf_stage is the configuration's one cell, so its extraction takes the
* place of the schematic. The reference and the bias core come from the
* top level's includes.
.include ../ip/schivo.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl ctrls  0 1.2
rctrl ctrls  vctrl 1k
erng  rngs   0 vdd 0 1
rrng  rngs   range 100
vpd   pds    0 0
rpd   pds    pd 100

* =========================== RF ports ================================
vrf rfsrc 0 dc 0 ac 1
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.control
op
let vp = v(vp)
let irf = 1e3*i(l.x1.xl.l1)
echo "vp_v = $&vp"
echo "irf_ma = $&irf"
ac lin 1 2.44g 2.44g
* source EMF 1 V: G_T = |2 v(rfout)|^2 at 50 ohm both sides
let peak = db(2*v(rfout))
echo "peak_db = $&peak"
* tank tuning: frequency of the largest gain, 5 MHz steps
ac lin 181 2.0g 2.9g
let gain = db(2*v(rfout))
let k = 1
let best = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  let k = k + 1
end
let tune = real(frequency[best])/1e9
echo "tune_ghz = $&tune"
.endc

.end
