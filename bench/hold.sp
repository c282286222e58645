peak_hold offset, hold step, droop and recovery
* ============================================================================
* hold.sp : track offset, hold step, capture, droop and recovery
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vddh   vddh   0      {vdd}
vddd   vddd   0      {vddd}
ibh    vddh   ib_h   10u
ibc    vdda   ib_c   10u

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* Baseline 0.7 V, steps to VBL + 0.5 V and to the top of the range, then a CR-RC2 pulse peaking at
* VBL + 0.8 V at 11 us. It crosses the 12 mV threshold at 10.047 us and hold
* is asserted 60 ns later, while it is still rising.
vin    src    0      pwl(0 0.7  5u 0.7  5.5u 1.2  7.5u 1.2  7.6u 1.65  9u 1.65  9.2u 0.7  10u 0.7
+ 10.1000u 0.74840  10.2000u 0.85850  10.3000u 0.99197  10.4000u 1.12497  10.5000u 1.24366  
+ 10.6000u 1.34096  10.7000u 1.41427  10.8000u 1.46381  10.9000u 1.49147  11.0000u 1.50000  
+ 11.1000u 1.49253  11.2000u 1.47221  11.3000u 1.44199  11.4000u 1.40455  11.5000u 1.36218  
+ 11.6000u 1.31685  11.7000u 1.27013  11.8000u 1.22332  11.9000u 1.17738  12.0000u 1.13307  
+ 12.1000u 1.09091  12.2000u 1.05126  12.3000u 1.01433  12.4000u 0.98021  12.5000u 0.94894  
+ 12.6000u 0.92044  12.7000u 0.89463  12.8000u 0.87137  12.9000u 0.85051  13.0000u 0.83187  
+ 13.1000u 0.81529  13.2000u 0.80058  13.3000u 0.78757  13.4000u 0.77611  13.5000u 0.76603  
+ 13.6000u 0.75720  13.7000u 0.74947  13.8000u 0.74272  13.9000u 0.73684  14.0000u 0.73173  
+ 14.1000u 0.72729  14.2000u 0.72345  14.3000u 0.72012  14.4000u 0.71725  14.5000u 0.71477  
+ 14.6000u 0.71264  14.7000u 0.71080  14.8000u 0.70922  14.9000u 0.70787  15.0000u 0.70671  
+ 15.1000u 0.70571  15.2000u 0.70486  15.3000u 0.70414  15.4000u 0.70352  15.5000u 0.70299  
+ 15.6000u 0.70253  15.7000u 0.70215  15.8000u 0.70182  15.9000u 0.70154  16.0000u 0.70131  
+ 16.1000u 0.70111  16.2000u 0.70094  16.3000u 0.70079  16.4000u 0.70067  16.5000u 0.70056  
+ 16.6000u 0.70048  16.7000u 0.70040  16.8000u 0.70034  16.9000u 0.70029  17.0000u 0.70024  
+ 17.1000u 0.70020  17.2000u 0.70017  17.3000u 0.70014  17.4000u 0.70012  17.5000u 0.70010  
+ 17.6000u 0.70009  17.7000u 0.70007  17.8000u 0.70006  17.9000u 0.70005  18.0000u 0.70004    30u 0.7)
rin    src    in     1k
* A forced hold on the flat baseline from 1.0 us to 2.2 us gives the step of out when hold is asserted.
vpeak  peak   0      pwl(0 0  1.0u 0  1.002u {vdd}  2.2u {vdd}  2.202u 0
+ 10.107u 0  10.109u {vdd}  30u {vdd}  30.002u 0)
vpeakb peakb  0      pwl(0 {vdd}  1.0u {vdd}  1.002u 0  2.2u 0  2.202u {vdd}
+ 10.107u {vdd}  10.109u 0  30u 0  30.002u {vdd})

* ----------------------------------------------------------------------------
* overload: a second copy holds twice full scale
* ----------------------------------------------------------------------------
* The ordinary pulse, scaled 2.125 times to peak 1.7 V above the baseline
* (twice full scale at the held node), shares the ordinary copy's hold from
* 10.109 us to 30 us. The steps before 9.5 us are left out.
bsrc2   src2   0      v = 0.7 + 2.125 * (v(src) - 0.7) * (time > 9.5u)
rin2    src2   in2    1k
ibh2    vdda   ib_h2  10u
ibc2    vdda   ib_c2  10u

* ----------------------------------------------------------------------------
* devices, comparator and wire loads
* ----------------------------------------------------------------------------
vramp   ramp   0      0.6
xdut    in out peak peakb vddh 0 ib_h peak_hold
xcmp    out ramp cmp vdda vddd 0 ib_c comparator
xw_out  out    0      cparasitic C=10f
xw_cmp  cmp    0      cparasitic C=20f

xdut2   in2 out2 peak peakb vdda 0 ib_h2 peak_hold
xcmp2   out2 ramp cmp2 vdda vddd 0 ib_c2 comparator
xw_out2 out2   0      cparasitic C=10f
xw_cmp2 cmp2   0      cparasitic C=20f

.tran 2n 32u 0 10n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
run
meas tran pre    find v(out) at=0.99u
meas tran post   find v(out) at=2.0u
meas tran base   find v(out) at=4.9u
meas tran mid    find v(out) at=7.4u
meas tran mid_in find v(in)  at=7.4u
meas tran top    find v(out) at=8.9u
meas tran top_in find v(in)  at=8.9u
meas tran held1  find v(out) at=20u
meas tran held2  find v(out) at=30u
meas tran floor  min  v(out) from=30u to=32u
meas tran iavg   avg  i(vddh) from=3u to=4.9u
let offset_base_mv = (base - 0.7)*1000
let offset_mid_mv  = (mid - mid_in)*1000
let offset_top_mv  = (top - top_in)*1000
let offset_mv      = max(abs(offset_base_mv), abs(offset_mid_mv))
let capture_mv     = (held1 - 1.5)*1000
let droop_mv_per_us = abs(held2 - held1)*1000/10
let limit = base + 0.003
meas tran back when v(out)=$&limit cross=last
let settle_us     = (back - 30u)*1e6
let undershoot_mv = (base - floor)*1000
let idd_ua        = -iavg*1e6
let hold_step_mv  = abs(post - pre)*1000
echo "offset_base_mv = $&offset_base_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_top_mv = $&offset_top_mv"
echo "offset_mv = $&offset_mv"
echo "capture_mv = $&capture_mv"
echo "droop_mv_per_us = $&droop_mv_per_us"
echo "settle_us = $&settle_us"
echo "undershoot_mv = $&undershoot_mv"
echo "idd_ua = $&idd_ua"
echo "hold_step_mv = $&hold_step_mv"

* overload: undershoot and the last time out2 is more than 1 mV off
meas tran base2   find v(out2) at=9.9u
meas tran held_ov find v(out2) at=29.9u
meas tran floor2  min  v(out2) from=30u to=32u
let off_mv = abs(v(out2) - base2)*1000
let late = (off_mv gt 1)*(time gt 30u)*time
let last_off = vecmax(late)
let overload_held_v        = held_ov
let overload_undershoot_mv = (base2 - floor2)*1000
let overload_return_us     = (last_off - 30u)*1e6
echo "overload_held_v = $&overload_held_v"
echo "overload_undershoot_mv = $&overload_undershoot_mv"
echo "overload_return_us = $&overload_return_us"
.endc
.end
