Schivo loop-gain bench: Tian probes between subcircuits, real loads
* ---------------------------------------------------------------------
* loops.sp  loop gain of every feedback loop
* ---------------------------------------------------------------------

* The blocks are wired here as in ref, vi_stage, exp_gen, clamp,
* bias_core and schivo, with a probe in each loop. Every probe is a 0 V
* source in series and a 0 A source into its x side, so it is
* transparent until its AC magnitude is set.

.include ../ip/schivo.spice

* =========================== supplies ================================
vdd   vdd  0 {vdd}
viref vref 0 {vdd}
iref  vref irefs 10u
riref irefs iref 50

* =========================== controls ================================
vctrl ctrls 0 0
rctrl ctrls vctrl 1k
erng  rngs  0 vdd 0 1
rrng  rngs  range 100
vpd   pds   0 0
rpd   pds   pd 100

* =========================== RF ports ================================
vrf rfsrc 0 0
rs  rfsrc rfin 50
rl  rfout 0 50

* =========================== ref =====================================
XRAMP  vdd 0 rnb rna rpgx rnbias ref_amp
vpr_ref rpgx rpg dc 0 ac 0
ipr_ref 0 rpgx dc 0 ac 0
XRCORE vdd 0 pd vp rpg rna rnb rnbias ref_core
XRFOL  vdd 0 pd rpg voff fngx fng ref_follower
vpr_fol fngx fng dc 0 ac 0
ipr_fol 0 fngx dc 0 ac 0

* =========================== bias_core ===============================
XBANK vdd 0 pd iref vbp ip imax ibias bias_mirrors

* V-I main cell
XCM vdd 0 vctrl voff tapm gatem xm imain vi_cell
XAM vdd 0 vbp pd tapm xm gatemx vi_amp
vpr_vim gatemx gatem dc 0 ac 0
ipr_vim 0 gatemx dc 0 ac 0

* V-I replica cell
XCR vdd 0 vp voff tapr gater xr irep vi_cell
XAR vdd 0 vbp pd tapr xr gaterx vi_amp
vpr_vir gaterx gater dc 0 ac 0
ipr_vir 0 gaterx dc 0 ac 0

* exponential pair, tail to common source
XR2   0 imain irep exp_r2
XPAIR 0 irep imain s ip iexp exp_pair
XTAIL 0 pd ip sx exp_tail
vpr_exp sx s dc 0 ac 0
ipr_exp 0 sx dc 0 ac 0

* clamp, amplifier to bypass gate
XCC vdd 0 pd vbp iexp imax vb ibias clamp_core
XCA vdd 0 pd imax vbx clamp_amp
vpr_clp vbx vb dc 0 ac 0
ipr_clp 0 vbx dc 0 ac 0

XRF  vdd 0 pd range ibias rfin rfout lx rf_stage
XL   vdd lx coil l=2n

* parents' wire estimates
cw_imain imain 0 20f
cw_irep  irep  0 20f
cw_ip    ip    0 10f
cw_iexp  iexp  0 20f
cw_vp    vp    0 30f
cw_voff  voff  0 30f
cw_ibias ibias 0 50f

.control
set wr_singlescale
set wr_vecnames
op
let vpv = v(vp)
echo "vp_v = $&vpv"
destroy all
alter vctrl dc = 0.0
alter vpr_ref acmag = 1
ac dec 20 1k 10g
wrdata ref_0p0_v.txt v(rpgx) v(rpg) i(vpr_ref)
alter vpr_ref acmag = 0
alter ipr_ref acmag = 1
ac dec 20 1k 10g
wrdata ref_0p0_i.txt v(rpgx) v(rpg) i(vpr_ref)
alter ipr_ref acmag = 0
destroy all
alter vpr_fol acmag = 1
ac dec 20 1k 10g
wrdata fol_0p0_v.txt v(fngx) v(fng) i(vpr_fol)
alter vpr_fol acmag = 0
alter ipr_fol acmag = 1
ac dec 20 1k 10g
wrdata fol_0p0_i.txt v(fngx) v(fng) i(vpr_fol)
alter ipr_fol acmag = 0
destroy all
alter vpr_vim acmag = 1
ac dec 20 1k 10g
wrdata vim_0p0_v.txt v(gatemx) v(gatem) i(vpr_vim)
alter vpr_vim acmag = 0
alter ipr_vim acmag = 1
ac dec 20 1k 10g
wrdata vim_0p0_i.txt v(gatemx) v(gatem) i(vpr_vim)
alter ipr_vim acmag = 0
destroy all
alter vpr_vir acmag = 1
ac dec 20 1k 10g
wrdata vir_0p0_v.txt v(gaterx) v(gater) i(vpr_vir)
alter vpr_vir acmag = 0
alter ipr_vir acmag = 1
ac dec 20 1k 10g
wrdata vir_0p0_i.txt v(gaterx) v(gater) i(vpr_vir)
alter ipr_vir acmag = 0
destroy all
alter vpr_exp acmag = 1
ac dec 20 1k 10g
wrdata exp_0p0_v.txt v(sx) v(s) i(vpr_exp)
alter vpr_exp acmag = 0
alter ipr_exp acmag = 1
ac dec 20 1k 10g
wrdata exp_0p0_i.txt v(sx) v(s) i(vpr_exp)
alter ipr_exp acmag = 0
destroy all
alter vctrl dc = 1.2
alter vpr_fol acmag = 1
ac dec 20 1k 10g
wrdata fol_1p2_v.txt v(fngx) v(fng) i(vpr_fol)
alter vpr_fol acmag = 0
alter ipr_fol acmag = 1
ac dec 20 1k 10g
wrdata fol_1p2_i.txt v(fngx) v(fng) i(vpr_fol)
alter ipr_fol acmag = 0
destroy all
alter vpr_vim acmag = 1
ac dec 20 1k 10g
wrdata vim_1p2_v.txt v(gatemx) v(gatem) i(vpr_vim)
alter vpr_vim acmag = 0
alter ipr_vim acmag = 1
ac dec 20 1k 10g
wrdata vim_1p2_i.txt v(gatemx) v(gatem) i(vpr_vim)
alter ipr_vim acmag = 0
destroy all
alter vpr_vir acmag = 1
ac dec 20 1k 10g
wrdata vir_1p2_v.txt v(gaterx) v(gater) i(vpr_vir)
alter vpr_vir acmag = 0
alter ipr_vir acmag = 1
ac dec 20 1k 10g
wrdata vir_1p2_i.txt v(gaterx) v(gater) i(vpr_vir)
alter ipr_vir acmag = 0
destroy all
alter vpr_exp acmag = 1
ac dec 20 1k 10g
wrdata exp_1p2_v.txt v(sx) v(s) i(vpr_exp)
alter vpr_exp acmag = 0
alter ipr_exp acmag = 1
ac dec 20 1k 10g
wrdata exp_1p2_i.txt v(sx) v(s) i(vpr_exp)
alter ipr_exp acmag = 0
destroy all
alter vpr_clp acmag = 1
ac dec 20 1k 10g
wrdata clp_1p2_v.txt v(vbx) v(vb) i(vpr_clp)
alter vpr_clp acmag = 0
alter ipr_clp acmag = 1
ac dec 20 1k 10g
wrdata clp_1p2_i.txt v(vbx) v(vb) i(vpr_clp)
alter ipr_clp acmag = 0
destroy all
.endc

.end
