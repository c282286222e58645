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
ibl     vdda    bladj   0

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
xcsa    in  out  inj  vgf  vdda  0  ibcsa  out  csa
xsh     out sout bladj peak peakb vbl vgf vdda 0 ibsh ishape shaper
cload   sout    0       100f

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
let vx2 = v(finn)
let ix2 = i(vprobe)
let d = 2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2
let tf = -1/(1 - 1/d)
let magf = abs(tf)
let phf = 180/pi*cph(tf)
meas ac fuf when magf=1 fall=1
meas ac phuf find phf at=fuf
let th = ac1.hold/(1 - ac1.hold)
let magh = abs(th)
let phh = 180/pi*cph(th)
meas ac fuh when magh=1 fall=1
meas ac phuh find phh at=fuh
let pm_follower_deg = 180 + phuf
let pm_holder_deg = 180 + phuh
let ugf_follower_khz = fuf/1e3
let ugf_holder_khz = fuh/1e3
let pm_deg = pm_follower_deg
if pm_holder_deg < pm_deg
  let pm_deg = pm_holder_deg
end
echo "pm_follower_deg = $&pm_follower_deg"
echo "ugf_follower_khz = $&ugf_follower_khz"
echo "pm_holder_deg = $&pm_holder_deg"
echo "ugf_holder_khz = $&ugf_holder_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
