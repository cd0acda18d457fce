Schivo model, RF stage: small-signal gain against bias current
* ---------------------------------------------------------------------
* rf_gain.sp  RF stage gain over its bias current, ideal cascode gate
* ---------------------------------------------------------------------

* rf_stage_vcas is the RF block with its cascode gate net brought out,
* which the model bench writes from the configuration's netlist. The
* ideal gate source makes this the gain law that the model assumes.
.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* The model bench sets vcas to the cascode gate voltage of its bias law.
.param vcas = 1.45

* =========================== bias ====================================
vdd   vdd   0 {vdd}
vcas  vcas  0 {vcas}
ibias vdd   ibias 1u
erng  range 0 vdd 0 1
vpd   pd    0 0

* =========================== RF ports ================================
vrf rfsrc 0 dc 0 ac 1
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 pd range ibias rfin rfout lx vcas rf_stage_vcas
xl vdd lx coil l=2n

.control
set num_threads=1
* IBIAS 1 uA to 1.26 mA, 50 points a decade, high range
let k = 0
while k <= 155
  let ib = 1e-6 * 10^(k/50)
  alter ibias dc = $&ib
  op
  let irf = 1e3*i(l.xl.l1)
  set irfkeep = "$&irf"
  ac lin 1 2.44g 2.44g
  let gre = real(v(rfout))
  let gim = imag(v(rfout))
  echo "rf $&ib $irfkeep $&gre $&gim" >> rf.txt
  destroy all
  let k = k + 1
end
.endc

.end
