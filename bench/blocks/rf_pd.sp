rf_stage and rf_mirror power-down current
* ---------------------------------------------------------------------
* rf_pd.sp  power-down supply current of rf_stage and rf_mirror
* ---------------------------------------------------------------------
.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* supply and logic
vdd    vdd   0     {vdd}
vpd    pd    0     {vdd}
vrange range 0     {vdd}

* the bias core output is off in power-down, so its ideal stand-in is zero
ibias  vdd   vbn   0

XRF vdd 0  pd range vbn rfin rfout lx rf_stage
XL  vdd lx coil l=2n
rs   rfin  0 50
rl   rfout 0 50

.control
set noaskquit
let r = 0
while r < 2
  if r = 0
    alter vrange dc = 0
    set prefix = lo
  else
    alter vrange dc = {vdd}
    set prefix = hi
  end
  tran 10n 5u
  meas tran ivdd avg i(vdd) from=4u to=5u
  meas tran vbn_pd max v(vbn) from=4u to=5u
  meas tran vcas_pd max v(xrf.vcas) from=4u to=5u
  let ipd = -ivdd*1e6
  let vbn_mv = vbn_pd*1000
  let vcas_mv = vcas_pd*1000
  echo "ipd_ua_range_$prefix = $&ipd"
  echo "vbn_pd_mv_range_$prefix = $&vbn_mv"
  echo "vcas_pd_mv_range_$prefix = $&vcas_mv"
  let r = r + 1
end
.endc
.end
