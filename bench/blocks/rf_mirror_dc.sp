rf_mirror accuracy against IBIAS in both ranges
* ---------------------------------------------------------------------
* rf_mirror_dc.sp  RF current against IBIAS, settled transients
* ---------------------------------------------------------------------
.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* supply and logic
vdd    vdd   0     {vdd}
vrf    vdd   vddrf 0
vpd    pd    0     pulse(0 {vdd} 0 1n 1n 10n 1)
vrange range 0     {vdd}

* ideal current source in place of the bias core output
ibias  vdd   vbn   1.2m

XRF vdd   0  pd range vbn rfin rfout lx rf_stage
XL  vddrf lx coil l=2n
rs   rfin  0 50
rl   rfout 0 50

.control
set noaskquit
let currents = vector(5)
compose currents values 15u 50u 0.2m 0.5m 1.2m
let ratios = vector(2)
compose ratios values 1.0417 8.333
let r = 0
while r < 2
  if r = 0
    alter vrange dc = 0
    set prefix = mirror_err_pct_lo_ua_
  else
    alter vrange dc = {vdd}
    set prefix = mirror_err_pct_hi_ua_
  end
  let k = 0
  while k < 5
    let ib = currents[k]
    alter ibias = $&ib
    tran 1n 3u 0 uic
    meas tran irf avg i(vrf) from=2.5u to=3u
    meas tran vbn_end avg v(vbn) from=2.5u to=3u
    let err = 100*(irf/(ratios[r]*ib) - 1)
    let iua = ib*1e6
    echo "$prefix$&iua = $&err"
    let k = k + 1
  end
  let r = r + 1
end
.endc
.end
