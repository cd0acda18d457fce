Schivo two-port stability: S-parameters of the whole driver, both ports driven in turn
* ---------------------------------------------------------------------
* stability.sp  two-port S-parameters over VCTRL and RANGE
* ---------------------------------------------------------------------

* Each port has its own 50 ohm source. The first .ac drives RFIN, the
* second RFOUT, and the post script forms the S-parameters and mu.
* bench/stability.py adds a .nodeset of every net from one solved
* point (schivo.deck.seed) before it runs this deck.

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
vp1 src1 0 dc 0 ac 0
rs1 src1 rfin 50
vp2 src2 0 dc 0 ac 0
rs2 src2 rfout 50

x1 vdd 0 rfin rfout vctrl iref range pd vp voff schivo

.control
set wr_singlescale
set wr_vecnames
* V_P from the first ac analysis's own operating point, kept as a plot
option keepopinfo
foreach rng 1 0
  alter @erng[gain] = $rng
  foreach vc 0.0 0.6 1.2
    alter vctrl dc = $vc
    alter vp1 acmag = 1
    ac dec 40 100meg 30g
    wrdata s_{$rng}_{$vc}_1.txt v(rfin) v(rfout)
    setplot previous
    let vp = v(vp)
    echo "vp_v = $&vp"
    destroy all
    alter vp1 acmag = 0
    alter vp2 acmag = 1
    ac dec 40 100meg 30g
    wrdata s_{$rng}_{$vc}_2.txt v(rfin) v(rfout)
    destroy all
    alter vp2 acmag = 0
  end
end
.endc

.end
