RF stage gain law: gain at 2.44 GHz against an ideal bias current
* ---------------------------------------------------------------------
* rf_alpha.sp  RF gain and its slope against bias current
* ---------------------------------------------------------------------
.include ../../ip/rf_stage.spice
.include ../../ip/coil.spice

* =========================== supply and logic ========================
vdd    vdd   0     {vdd}
vrf    vdd   vddrf 0
vpd    pd    0     0
erange range 0     vdd 0 1

* ideal current source in place of the bias core output
ibias  vdd   vbn   0.1m

XRF vdd   0  pd range vbn rfin rfout lx rf_stage
XL  vddrf lx coil l=2n

* =========================== RF ports ================================
vsrc emf  0 dc 0 ac 1
rs   emf  rfin 50
rl   rfout 0 50

* Reference current 20 uA to 1 mA in 1 dB steps, in both ranges, so the
* RF current runs 0.02 to 1.0 mA (low) and 0.17 to 8.3 mA (high). The
* post script takes the slope from neighbouring points.
.control
set noaskquit
foreach rng 1 0
  alter @erange[gain] = $rng
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
    let ib = 20u * 10^($k/20)
    alter ibias = $&ib
    op
    let irf = i(vrf)*1000
    let vx = v(xrf.x)
    set ibkeep = "$&ib"
    set irfkeep = "$&irf"
    let gm1 = 1000*@m.xrf.xm1.msky130_fd_pr__nfet_01v8[gm]
    let gm2 = 1000*@m.xrf.xm2.msky130_fd_pr__nfet_01v8[gm]
    set vxkeep = "$&vx"
    set gmkeep = "$&gm1 $&gm2"
    ac lin 1 2.44g 2.44g
    let gre = real(v(rfout))
    let gim = imag(v(rfout))
    echo "alpha_point $rng $ibkeep $irfkeep $&gre $&gim $vxkeep $gmkeep" >> alpha_points.txt
    destroy all
  end
end

* tank tuning at the top of the high range
alter @erange[gain] = 1
alter ibias = 1.2m
op
ac lin 201 1.5g 3.5g
let gain = db(2*v(rfout))
meas ac gain_top_db max gain
meas ac lower_hz when gain=gain_top_db-1 rise=1
meas ac upper_hz when gain=gain_top_db-1 fall=1
let tune = (lower_hz + upper_hz)/2
echo "tune_hz = $&tune"
.endc
.end
