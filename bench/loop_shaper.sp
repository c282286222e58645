shaper loop margins: transconductor follower and baseline holder
* ============================================================================
* loop_shaper.sp : gm_resistor follower and baseline holder margins
* ============================================================================

.param ileak=1e-10

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
ibcsa   vdda    ibcsa   10u
ibsh    vdda    ibsh    10u
ishape  vdda    ishape  10u
ishape2 vdda    ishape2 10u
vladder ladder  0       dc 0.7 ac 1
rladder ladder  vbl     70k
cladder vbl     0       10p
vpeak   peak    0       0
vpeakb  peakb   0       {vdd}
ibh     vdda    ib_h    10u
ibd     vdda    ib_d    10u
vbl4    bl4     0       {vdd}
vbl0    bl0     0       0

* ----------------------------------------------------------------------------
* follower: one low-pass stage as placed in the shaper
* ----------------------------------------------------------------------------
* The tail bias diode stands in for the shaper's own ISHAPE diode.
xdiode  ishape2 ishape2 0 0 sg13_hv_nmos w=8u l=4u ng=2 m=1
vin     fin     0       1.9
xfol    fin  finn  fout  ishape2  vdda  0  gm_resistor
xcz     fout    0       cap_cmim w=10.6u l=10.6u
xnext   fout  fnext  fnext  ishape2  vdda  0  gm_resistor
xcw     fnext   0       cap_cmim w=10.6u l=10.6u
vprobe  finn    fout    dc 0 ac 1
iprobe  0       finn    dc 0 ac 0

* ----------------------------------------------------------------------------
* holder: whole chain in track mode, closed loop from VBL to the output
* ----------------------------------------------------------------------------
cdet    in      0       10p
ileak   0       in      {ileak}
vinj    inj     0       0
xcsa    in out inj out vgf vdda 0 csa_sn csa_nb csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp csa
xcsab   ibcsa vdda 0 csa_nb csa_sn csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp vgf csa_bias
xsh     out sout bladj peak peakb vbl vgf vdda 0 ibsh ishape shaper

* the channel's loads: wires, baseline DAC at BL = 16, peak hold in track
xw_in   in      0       cparasitic C=20f
xw_csa  out     0       cparasitic C=10f
xw_sh   sout    0       cparasitic C=10f
xdac    bladj bladj bl0 bl0 bl0 bl0 bl4 vdda 0 ib_d baseline_dac
xhold   sout held peak peakb vdda 0 ib_h peak_hold
xw_held held    0       cparasitic C=10f

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* The holder compares the output with VBL through a unity path, so the loop
* gain follows from the closed-loop response H as T = H/(1 - H).
.control
set noaskquit
ac dec 40 1 1g
let vx1 = v(finn)
let ix1 = i(vprobe)
let hold = v(sout)/v(vbl)
alter vprobe ac = 0
alter iprobe ac = 1
alter vladder ac = 0
ac dec 40 1 1g

* follower
let tian_vx1 = ac1.vx1
let tian_ix1 = ac1.ix1
let tian_vx2 = v(finn)
let tian_ix2 = i(vprobe)
source $ROOT/bench/measure/tian.ngs
set margin_fu = fuf
set margin_phase = phuf
source $ROOT/bench/measure/margin.ngs
let pm_follower_deg = margin_deg
let ugf_follower_khz = margin_hz/1e3

* holder
let loop_gain = ac1.hold/(1 - ac1.hold)
set margin_fu = fuh
set margin_phase = phuh
source $ROOT/bench/measure/margin.ngs
let pm_holder_deg = margin_deg
let ugf_holder_khz = margin_hz/1e3

* the lesser of the two
let worst_of = vector(2)
let worst_of[0] = pm_follower_deg
let worst_of[1] = pm_holder_deg
source $ROOT/bench/measure/worst.ngs
let pm_deg = worst_least
echo "pm_follower_deg = $&pm_follower_deg"
echo "ugf_follower_khz = $&ugf_follower_khz"
echo "pm_holder_deg = $&pm_holder_deg"
echo "ugf_holder_khz = $&ugf_holder_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
