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
* Full scale is about 0.85 V above VRST at the held node, so the ordinary
* pulse is scaled to peak 1.7 V above the baseline, at 3 us. Hold is asserted
* 107 ns after the pulse starts and released at 14 us, when the input is back
* at the baseline.
vin2    src2   0      pwl(0 0.7
+ 2.0000u 0.70000  2.1000u 0.80285  2.2000u 1.03681  2.3000u 1.32044  2.4000u 1.60306
+ 2.5000u 1.85528  2.6000u 2.06204  2.7000u 2.21782  2.8000u 2.32310  2.9000u 2.38187
+ 3.0000u 2.40000  3.1000u 2.38413  3.2000u 2.34095  3.3000u 2.27673  3.4000u 2.19717
+ 3.5000u 2.10713  3.6000u 2.01081  3.7000u 1.91153  3.8000u 1.81205  3.9000u 1.71443
+ 4.0000u 1.62027  4.1000u 1.53068  4.2000u 1.44643  4.3000u 1.36795  4.4000u 1.29545
+ 4.5000u 1.22900  4.6000u 1.16844  4.7000u 1.11359  4.8000u 1.06416  4.9000u 1.01983
+ 5.0000u 0.98022  5.1000u 0.94499  5.2000u 0.91373  5.3000u 0.88609  5.4000u 0.86173
+ 5.5000u 0.84031  5.6000u 0.82155  5.7000u 0.80512  5.8000u 0.79078  5.9000u 0.77829
+ 6.0000u 0.76743  6.1000u 0.75799  6.2000u 0.74983  6.3000u 0.74276  6.4000u 0.73666
+ 6.5000u 0.73139  6.6000u 0.72686  6.7000u 0.72295  6.8000u 0.71959  6.9000u 0.71672
+ 7.0000u 0.71426  7.1000u 0.71213  7.2000u 0.71033  7.3000u 0.70880  7.4000u 0.70748
+ 7.5000u 0.70635  7.6000u 0.70538  7.7000u 0.70457  7.8000u 0.70387  7.9000u 0.70327
+ 8.0000u 0.70278  8.1000u 0.70236  8.2000u 0.70200  8.3000u 0.70168  8.4000u 0.70142
+ 8.5000u 0.70119  8.6000u 0.70102  8.7000u 0.70085  8.8000u 0.70072  8.9000u 0.70062
+ 9.0000u 0.70051  9.1000u 0.70043  9.2000u 0.70036  9.3000u 0.70030  9.4000u 0.70025
+ 9.5000u 0.70021  9.6000u 0.70019  9.7000u 0.70015  9.8000u 0.70013  9.9000u 0.70011
+ 10.0000u 0.70009
+ 32u 0.7)
rin2    src2   in2    1k
vpeak2  peak2  0      pwl(0 0  2.107u 0  2.109u {vdd}  14u {vdd}  14.002u 0)
vpeakb2 peakb2 0      pwl(0 {vdd}  2.107u {vdd}  2.109u 0  14u 0  14.002u {vdd})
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

xdut2   in2 out2 peak2 peakb2 vdda 0 ib_h2 peak_hold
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
meas tran base2   find v(out2) at=1.9u
meas tran held_ov find v(out2) at=13.9u
meas tran floor2  min  v(out2) from=14u to=32u
let off_mv = abs(v(out2) - base2)*1000
let late = (off_mv gt 1)*(time gt 14u)*time
let last_off = vecmax(late)
let overload_held_v        = held_ov
let overload_undershoot_mv = (base2 - floor2)*1000
let overload_return_us     = (last_off - 14u)*1e6
echo "overload_held_v = $&overload_held_v"
echo "overload_undershoot_mv = $&overload_undershoot_mv"
echo "overload_return_us = $&overload_return_us"
.endc
.end
