Schivo model, RF stage: mirror ratio and small-signal gain over bias current
* ---------------------------------------------------------------------
* rf_gain.sp  RF stage current and gain over IBIAS, ideal cascode gate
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

* RF current against IBIAS in both ranges, 20 points a decade from 2 uA
foreach rng 1 0
  alter @erng[gain] = $rng
  let k = 0
  while k <= 60
    let ib = 2e-6 * 10^(k/20)
    alter ibias dc = $&ib
    op
    let irf = 1e3*i(l.xl.l1)
    echo "mirror $rng $&ib $&irf" >> mirror.txt
    destroy all
    let k = k + 1
  end
end

* carrier gain, high range, 25 points a decade from 2 uA. Each ac
* solves its own operating point.
alter @erng[gain] = 1
let k = 0
while k <= 75
  let ib = 2e-6 * 10^(k/25)
  alter ibias dc = $&ib
  ac lin 1 2.44g 2.44g
  let gre = real(v(rfout))
  let gim = imag(v(rfout))
  echo "rf $&ib $&gre $&gim" >> rf.txt
  destroy all
  let k = k + 1
end
.endc

.end
