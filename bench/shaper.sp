csa and shaper: gain, peak time, linearity, baseline holder
* ============================================================================
* shaper.sp : CSA and shaper from the detector model, holder and trim
* ============================================================================

.param ileak=1e-10
.param tw=20n

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
ibcsa   vdda    ibcsa   10u
ibsh    vdda    ibsh    10u
ishape  vdda    ishape  10u

* VBL comes from a decoupled ladder tap near 70k
vladder ladder  0       0.7
rladder ladder  vbl     70k
cladder vbl     0       10p

* ----------------------------------------------------------------------------
* detector model: 10 pF strip, leakage, 20 ns charge pulses
* ----------------------------------------------------------------------------
cdet    in      0       10p
ileak   0       in      {ileak}
iq1     0  in  pwl(0 0 20u 0 {20u+tw/2} {1e-15/tw} {20u+tw} {1e-15/tw} {20u+1.5*tw} 0)
iq2     0  in  pwl(0 0 40u 0 {40u+tw/2} {0.25e-15/tw} {40u+tw} {0.25e-15/tw} {40u+1.5*tw} 0)
iq3     0  in  pwl(0 0 60u 0 {60u+tw/2} {1.5e-15/tw} {60u+tw} {1.5e-15/tw} {60u+1.5*tw} 0)
iq4     0  in  pwl(0 0 80u 0 {80u+tw/2} {3e-15/tw} {80u+tw} {3e-15/tw} {80u+1.5*tw} 0)
iq5     0  in  pwl(0 0 100u 0 {100u+tw/2} {4.5e-15/tw} {100u+tw} {4.5e-15/tw} {100u+1.5*tw} 0)
iq6     0  in  pwl(0 0 120u 0 {120u+tw/2} {6e-15/tw} {120u+tw} {6e-15/tw} {120u+1.5*tw} 0)
vinj    inj     0       0

* ----------------------------------------------------------------------------
* control: PEAK held high 10 us around each pulse, as the conversion does
* ----------------------------------------------------------------------------
vpeak   peaksrc 0  pwl(0 0 19.5u 0 19.51u {vdd} 29.5u {vdd} 29.51u 0
+                        39.5u 0 39.51u {vdd} 49.5u {vdd} 49.51u 0
+                        59.5u 0 59.51u {vdd} 69.5u {vdd} 69.51u 0
+                        79.5u 0 79.51u {vdd} 89.5u {vdd} 89.51u 0
+                        99.5u 0 99.51u {vdd} 109.5u {vdd} 109.51u 0
+                        119.5u 0 119.51u {vdd} 129.5u {vdd} 129.51u 0)
vpeakb  peakbsrc 0 pwl(0 {vdd} 19.5u {vdd} 19.51u 0 29.5u 0 29.51u {vdd}
+                        39.5u {vdd} 39.51u 0 49.5u 0 49.51u {vdd}
+                        59.5u {vdd} 59.51u 0 69.5u 0 69.51u {vdd}
+                        79.5u {vdd} 79.51u 0 89.5u 0 89.51u {vdd}
+                        99.5u {vdd} 99.51u 0 109.5u 0 109.51u {vdd}
+                        119.5u {vdd} 119.51u 0 129.5u 0 129.51u {vdd})
rpeak   peaksrc  peak   1k
rpeakb  peakbsrc peakb  1k

* baseline DAC output, BL 16 to 24 at 140 us
* A current step stands in for the baseline DAC cell here.
ibl     vdda    bladj   pwl(0 0 140u 0 140.1u 400n)

* ----------------------------------------------------------------------------
* device under test, loaded by the peak detector input
* ----------------------------------------------------------------------------
xcsa    in out inj out vgf vdda 0 csa_sn csa_nb csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp csa
xcsab   ibcsa vdda 0 csa_nb csa_sn csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp vgf csa_bias
xsh     out sout bladj peak peakb vbl vgf vdda 0 ibsh ishape shaper
cload   sout    0       100f

.save v(sout) v(out) v(in) v(bladj)

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
set noaskquit
tran 5n 440u 0 20n

let dsout = deriv(v(sout))
meas tran b1 avg v(sout) from=19u to=19.5u
meas tran c0 avg v(out) from=19u to=19.5u
meas tran cmin min v(out) from=20u to=21u
meas tran c10 when v(out)=c0-0.1*(c0-cmin) fall=1 from=20u to=21u
meas tran c90 when v(out)=c0-0.9*(c0-cmin) fall=1 from=20u to=21u
meas tran p1 max v(sout) from=20u to=29u
meas tran t1 when dsout=0 fall=1 from=20.3u to=29u
meas tran b2 avg v(sout) from=39u to=39.5u
meas tran p2 max v(sout) from=40u to=49u
meas tran b3 avg v(sout) from=59u to=59.5u
meas tran p3 max v(sout) from=60u to=69u
meas tran b4 avg v(sout) from=79u to=79.5u
meas tran p4 max v(sout) from=80u to=89u
meas tran b5 avg v(sout) from=99u to=99.5u
meas tran p5 max v(sout) from=100u to=109u
meas tran b6 avg v(sout) from=119u to=119.5u
meas tran p6 max v(sout) from=120u to=129u
meas tran t6 when dsout=0 fall=1 from=120.3u to=129u
meas tran a11 avg v(sout) from=130.9u to=131.1u
meas tran v1 avg v(sout) from=139u to=139.8u
meas tran va avg v(sout) from=199.8u to=200.2u
meas tran vb avg v(sout) from=299.8u to=300.2u
meas tran vc avg v(sout) from=399.8u to=400.2u

let gain_mv_per_fc = (p1 - b1)*1000
let csa_mv_per_fc = (c0 - cmin)*1000
let csa_rise_ns = (c90 - c10)*1e9
let peak_time_us = (t1 - 20u)*1e6
let peak_time_6fc_us = (t6 - 120u)*1e6
compose q values 0.25 1.5 3 4.5 6
compose amp values 0 0 0 0 0
let amp[0] = (p2 - b2)*1000
let amp[1] = (p3 - b3)*1000
let amp[2] = (p4 - b4)*1000
let amp[3] = (p5 - b5)*1000
let amp[4] = (p6 - b6)*1000
let qm = mean(q)
let am = mean(amp)
let slope = mean((q - qm)*(amp - am))/mean((q - qm)*(q - qm))
let resid = abs(amp - (am + slope*(q - qm)))
let shaper_inl_pct = vecmax(resid)/amp[4]*100
let baseline_shift_codes = (a11 - b6)*1000/2.78
let tau_holder_us = 100/ln((vb - va)/(vc - vb))
* final trim step extrapolated from three equally spaced samples
let trim_step_mv = (vc - v1 + (vc - vb)*(vc - vb)/((vb - va) - (vc - vb)))*1000
let amp_0p25_mv = amp[0]
let amp_1p5_mv = amp[1]
let amp_3_mv = amp[2]
let amp_4p5_mv = amp[3]
let amp_6_mv = amp[4]
let baseline_mv = b1*1000

echo "csa_mv_per_fc = $&csa_mv_per_fc"
echo "csa_rise_ns = $&csa_rise_ns"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "peak_time_us = $&peak_time_us"
echo "peak_time_6fc_us = $&peak_time_6fc_us"
echo "amp_0p25_mv = $&amp_0p25_mv"
echo "amp_1p5_mv = $&amp_1p5_mv"
echo "amp_3_mv = $&amp_3_mv"
echo "amp_4p5_mv = $&amp_4p5_mv"
echo "amp_6_mv = $&amp_6_mv"
echo "shaper_inl_pct = $&shaper_inl_pct"
echo "baseline_shift_codes = $&baseline_shift_codes"
echo "tau_holder_us = $&tau_holder_us"
echo "trim_step_mv = $&trim_step_mv"
meas tran vbladj avg v(bladj) from=139u to=139.8u
echo "baseline_mv = $&baseline_mv"
echo "bladj_v = $&vbladj"
.endc
.end
