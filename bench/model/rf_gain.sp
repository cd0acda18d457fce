Schivo model, RF stage: small-signal gain against bias current
* ---------------------------------------------------------------------
* rf_gain.sp  RF stage gain over its gate bias, ideal bias ports
* ---------------------------------------------------------------------

.include ../../ip/rf_stage.spice

* The model bench sets vcas to the cascode gate voltage of its bias law.
.param vcas = 1.45

* =========================== bias ports ==============================
vdd  vdd  0 {vdd}
vbn  vbn  0 0.25
vcas vcas 0 {vcas}

* =========================== RF ports ================================
vrf rfsrc 0 dc 0 ac 1
rs  rfsrc rfin 50
rl  rfout 0 50

x1 vdd 0 rfin rfout vbn vcas rf_stage

.control
set num_threads=1
* gate bias 0.25 to 1.05 V in 4 mV steps, wider than VBN at any corner
let k = 0
while k <= 200
  let vg = 0.25 + k*0.004
  alter vbn dc = $&vg
  op
  let irf = 1e3*@m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
  set irfkeep = "$&irf"
  ac lin 1 2.44g 2.44g
  let gre = real(v(rfout))
  let gim = imag(v(rfout))
  echo "rf $&vg $irfkeep $&gre $&gim" >> rf.txt
  destroy all
  let k = k + 1
end
.endc

.end
