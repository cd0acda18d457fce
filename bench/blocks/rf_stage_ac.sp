rf_stage transducer gain, output match and gain against RF current
* ---------------------------------------------------------------------
* rf_stage_ac.sp  transducer gain, S22 and gain against RF current
* ---------------------------------------------------------------------
.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* supply and logic
vdd    vdd   0     {vdd}
vrf    vdd   vddrf 0
vpd    pd    0     0
vrange range 0     {vdd}

* ideal current source in place of the bias core output
ibias  vdd   vbn   1.2m

XRF vdd   0  pd range vbn rfin rfout lx rf_stage
XL  vddrf lx coil l=2n

* 50 ohm source (EMF) and 50 ohm load, each with its own AC drive
vsrc emf  0 dc 0 ac 1
rs   emf  rfin 50
rl   rfout outp 50
vout outp 0 dc 0 ac 0

* stand-alone copy of the RF device for the ideal gm law
vdgm dgm 0 0.6
vggm ggm 0 0.6
XMGM dgm ggm 0 0 sky130_fd_pr__nfet_01v8 W=750 L=0.18 nf=75 ad=108.75 as=110.2 pd=793.5 ps=804.08

.control
set noaskquit
let targets = vector(13)
compose targets values 10m 7m 5m 3m 2m 1.25m 0.8m 0.5m 0.3m 0.2m 0.13m 0.08m 0.05m
let gains = targets*0
let currents = targets*0
let k = 0
let ib = 1.2m
while k < 13
  let target = targets[k]
  if target < 1.3m
    alter vrange dc = 0
  end
  * bias current search: the stage current scales almost linearly with IBIAS
  let n = 0
  while n < 6
    alter ibias = $&ib
    op
    let ib = ib * target / i(vrf)
    let n = n + 1
  end
  alter ibias = $&ib
  op
  let currents[k] = i(vrf)
  ac lin 1 2.44g 2.44g
  let gains[k] = db(2*v(rfout))
  let k = k + 1
end

* the gain at 10 mA and the output match
alter vrange dc = {vdd}
let ib = 1.2m
let n = 0
while n < 6
  alter ibias = $&ib
  op
  let ib = ib * 10m / i(vrf)
  let n = n + 1
end
alter ibias = $&ib
op
let irf_ma = i(vrf)*1000
let vcas_v = v(xrf.vcas)
let vx_v = v(xrf.x)
echo "irf_ma = $&irf_ma"
echo "vcas_v = $&vcas_v"
echo "vx_v = $&vx_v"
set vx_hold = $&vx_v
ac lin 201 1.5g 3.5g
let gain = db(2*v(rfout))
meas ac gt_db find gain at=2.44g
meas ac gt_peak_db max gain
alter vsrc ac = 0
alter vout ac = 1
ac lin 201 1.5g 3.5g
let s22 = db(2*v(rfout)-1)
meas ac s22_db find s22 at=2.44g

* gain against RF current, and the ideal gm-squared law from the copy device
* the copy device sits at the in-circuit drain voltage of the 10 mA point
alter vdgm dc = $vx_hold
dc vggm 0.1 1.2 0.002
let idc = -i(vdgm)
let gmc = deriv(idc)
meas dc gm_top find gmc when idc=10m

* inversion coefficient from the EKV gm/Id relation:
* gm*n*UT/Id = 2/(1 + sqrt(1 + 4*IC)), with n*UT from the peak of gm/Id in weak inversion
let gmid = gmc/(idc + 1e-15)
let gmid_weak = vecmax(gmid)
let x = (gm_top/10m)/gmid_weak
let ic = ((2/x - 1)^2 - 1)/4
let gm_ms = gm_top*1000
echo "gm_10ma_ms = $&gm_ms"
echo "gm_over_id_weak = $&gmid_weak"
echo "inversion_coefficient = $&ic"
let k = 0
while k < 13
  let target = targets[k]
  let iua = target*1e6
  let g = gains[k]
  meas dc gmk find gmc when idc=$&target
  let ideal = gains[0] + 20*log10(gmk/gm_top)
  let loss = ideal - g
  let ia = currents[k]*1e6
  echo "gain_db_ua_$&iua = $&g"
  echo "rf_current_ua_$&iua = $&ia"
  echo "law_loss_db_ua_$&iua = $&loss"
  let k = k + 1
end
let span_130 = gains[0] - gains[10]
let span_50 = gains[0] - gains[12]
echo "span_10ma_to_130ua_db = $&span_130"
echo "span_10ma_to_50ua_db = $&span_50"
.endc
.end
