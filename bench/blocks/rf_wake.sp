rf_mirror and rf_stage bias settling after PD release
* ---------------------------------------------------------------------
* rf_wake.sp  VBN, VCAS and RF current settling after PD falls
* ---------------------------------------------------------------------
.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* supply and logic; PD falls at 100 ns with a 1 ns edge
vdd    vdd   0     {vdd}
vrf    vdd   vddrf 0
vpd    pd    0     pwl(0 {vdd} 100n {vdd} 101n 0)
vrange range 0     0

* ideal current source in place of the bias core output, present throughout
ibias  vdd   vbn   20u

XRF vdd   0  pd range vbn rfin rfout lx rf_stage
XL  vddrf lx coil l=2n
rs   rfin  0 50
rl   rfout 0 50

.control
set noaskquit
let r = 0
while r < 2
  if r = 0
    set prefix = lo_20ua
  else
    alter vrange dc = {vdd}
    alter ibias = 1.2m
    set prefix = hi_1200ua
  end
  tran 1n 5u 0 1n
  meas tran vbn_fin avg v(vbn) from=4.5u to=5u
  meas tran vcas_fin avg v(xrf.vcas) from=4.5u to=5u
  meas tran vg_fin avg v(xrf.g) from=4.5u to=5u
  meas tran irf_fin avg i(vrf) from=4.5u to=5u
  let evbn = abs(v(vbn) - vbn_fin) - 0.01*vbn_fin
  let evcas = abs(v(xrf.vcas) - vcas_fin) - 0.01*vcas_fin
  let evg = abs(v(xrf.g) - vg_fin) - 0.01*vg_fin
  let eirf = abs(i(vrf) - irf_fin) - 0.01*irf_fin
  meas tran tvbn when evbn=0 cross=last
  meas tran tvcas when evcas=0 cross=last
  meas tran tvg when evg=0 cross=last
  meas tran tirf when eirf=0 cross=last
  let s1 = (tvbn - 100n)*1e9
  let s2 = (tvcas - 100n)*1e9
  let s3 = (tvg - 100n)*1e9
  let s4 = (tirf - 100n)*1e9
  echo "settle_vbn_ns_$prefix = $&s1"
  echo "settle_vcas_ns_$prefix = $&s2"
  echo "settle_rf_gate_ns_$prefix = $&s3"
  echo "settle_rf_current_ns_$prefix = $&s4"
  let r = r + 1
end
.endc
.end
