Schivo model, whole chain: carrier gain at VCTRL points the fit never saw
* ---------------------------------------------------------------------
* chain.sp  whole-chain carrier gain between the bias law's points
* ---------------------------------------------------------------------

.include ../../ip/schivo.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl ctrls  0 0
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
set num_threads=1
* 80 mV apart, with 1.18 V added at the top, and 20 mV off the bias
* law's grid. Each ac solves its own operating point, so no op is run
* before it.
foreach rng 1 0
  alter @erng[gain] = $rng
  foreach vc 0.02 0.10 0.18 0.26 0.34 0.42 0.50 0.58 0.66 0.74 0.82 0.90 0.98 1.06 1.14 1.18
    alter vctrl dc = $vc
    ac lin 1 2.44g 2.44g
    let gre = real(v(rfout))
    let gim = imag(v(rfout))
    echo "chain $rng $vc $&gre $&gim" >> chain.txt
    destroy all
  end
end
.endc

.end
