Schivo gain sweep: transducer gain at 2.44 GHz over VCTRL in both ranges
* ---------------------------------------------------------------------
* gain.sp  transducer gain over VCTRL and RANGE
* ---------------------------------------------------------------------

* bench/gain.py adds a .nodeset of every net from one solved point
* (schivo.deck.seed) before it runs this deck.

.include ../ip/schivo.spice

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
* One operating point a point. keepopinfo keeps the operating point that
* each ac analysis solves as a plot of its own, where V_P and the RF
* current are read, so no point runs op before ac.
option keepopinfo
foreach rng 1 0
  alter @erng[gain] = $rng
  foreach vc 0.00 0.04 0.08 0.12 0.16 0.20 0.24 0.28 0.32 0.36 0.40 0.44 0.48 0.52 0.56 0.60 0.64 0.68 0.72 0.76 0.80 0.84 0.88 0.92 0.96 1.00 1.04 1.08 1.12 1.16 1.20
    alter vctrl dc = $vc
    ac lin 1 2.44g 2.44g
    let gre = real(v(rfout))
    let gim = imag(v(rfout))
    set gain = "$&gre $&gim"
    setplot previous
    let vp = v(vp)
    let irf = 1e3*i(l.x1.xl.l1)
    echo "vp_v = $&vp"
    echo "irf_ma = $&irf"
    echo "point $rng $vc $gain $&irf $&vp" >> points.txt
    destroy all
  end
end
.endc

.end
