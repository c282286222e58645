ramp slope, trim step, reset settling, start and stop delays, linearity and drift
* ============================================================================
* ramp.sp : ramp cell driven by the bias cell through three conversions
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda   0     {vdd}
vsupply supply 0     {vdd}
iref    vdda   iref  10u

* ----------------------------------------------------------------------------
* bias cell, with the other leaves' input diodes as its loads
* ----------------------------------------------------------------------------
xbias  iref vbl vrst_tap ib_csa ib_shaper ib_hold ib_cmp ib_ramp ib_dac vdda 0  bias
xl1    ib_csa    ib_csa    0 0  sg13_hv_nmos w=8u l=4u ng=2
xl2    ib_shaper ib_shaper 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl3    ib_hold   ib_hold   0 0  sg13_hv_nmos w=8u l=4u ng=2
xl4    ib_cmp    ib_cmp    0 0  sg13_hv_nmos w=8u l=4u ng=2
xl5    ib_dac    ib_dac    0 0  sg13_hv_nmos w=8u l=4u ng=2

* ----------------------------------------------------------------------------
* control through 1 kOhm, 1 ns edges
* ----------------------------------------------------------------------------
* Ramp 1 at SLOPE = 8, ramp 2 at SLOPE = 0, ramp 3 at SLOPE = 15, then a short
* run to a park level held for 40 us of drift.
.param e = 1n
vrst  rstin  0 pwl(0 {vdd} 2u {vdd} {2u+e} 0 10u 0 {10u+e} {vdd} 10.32u {vdd} {10.32u+e} 0
+                  18u 0 {18u+e} {vdd} 18.32u {vdd} {18.32u+e} 0
+                  25.5u 0 {25.5u+e} {vdd} 25.82u {vdd} {25.82u+e} 0)
vrstb rstbin 0 pwl(0 0 2u 0 {2u+e} {vdd} 10u {vdd} {10u+e} 0 10.32u 0 {10.32u+e} {vdd}
+                  18u {vdd} {18u+e} 0 18.32u 0 {18.32u+e} {vdd}
+                  25.5u {vdd} {25.5u+e} 0 25.82u 0 {25.82u+e} {vdd})
vrun  runin  0 pwl(0 0 2.1u 0 {2.1u+e} {vdd} 9.6u {vdd} {9.6u+e} 0
+                  11u 0 {11u+e} {vdd} 17.5u {vdd} {17.5u+e} 0
+                  19u 0 {19u+e} {vdd} 25u {vdd} {25u+e} 0
+                  26u 0 {26u+e} {vdd} 26.25u {vdd} {26.25u+e} 0)
vrunb runbin 0 pwl(0 {vdd} 2.1u {vdd} {2.1u+e} 0 9.6u 0 {9.6u+e} {vdd}
+                  11u {vdd} {11u+e} 0 17.5u 0 {17.5u+e} {vdd}
+                  19u {vdd} {19u+e} 0 25u 0 {25u+e} {vdd}
+                  26u {vdd} {26u+e} 0 26.25u 0 {26.25u+e} {vdd})
rrst  rstin  rst  1k
rrstb rstbin rstb 1k
rrun  runin  run  1k
rrunb runbin runb 1k

* slope code: 8, then 0 from 10.5 us, then 15 from 18.5 us
vs0  s0in 0 pwl(0 0 18.5u 0 {18.5u+e} {vdd})
vs1  s1in 0 pwl(0 0 18.5u 0 {18.5u+e} {vdd})
vs2  s2in 0 pwl(0 0 18.5u 0 {18.5u+e} {vdd})
vs3  s3in 0 pwl(0 {vdd} 10.5u {vdd} {10.5u+e} 0 18.5u 0 {18.5u+e} {vdd})
rs0  s0in s0 1k
rs1  s1in s1 1k
rs2  s2in s2 1k
rs3  s3in s3 1k

* ----------------------------------------------------------------------------
* device and its load, the comparator's input gate
* ----------------------------------------------------------------------------
vramp vdda vdda_ramp 0
xdut  ramp rst rstb run runb s0 s1 s2 s3 vrst_tap vdda_ramp 0 ib_ramp  ramp
xcmp  vdda ramp vdda vdda  sg13_hv_pmos w=10u l=1u ng=2

.save v(ramp) v(vbl) v(run) v(xdut.vrst) v(supply) i(vdda) i(vramp)
.tran 1n 67u 0 10n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
run
let vd = v(supply)[0]
let half = vd / 2

* slopes between 0.1 V and 0.7 V above the start level
foreach pass 1 2 3
  if $pass = 1
    set t_run = 2.1e-6
  end
  if $pass = 2
    set t_run = 11e-6
  end
  if $pass = 3
    set t_run = 19e-6
  end
  meas tran v0_$pass find v(ramp) at=$t_run
  let lev_a = v0_$pass + 0.1
  let lev_b = v0_$pass + 0.7
  meas tran ta_$pass when v(ramp)=$&lev_a rise=1 from=$t_run
  meas tran tb_$pass when v(ramp)=$&lev_b rise=1 from=$t_run
end
let slope8  = 0.6 / (tb_1 - ta_1) * 1e-3
let slope0  = 0.6 / (tb_2 - ta_2) * 1e-3
let slope15 = 0.6 / (tb_3 - ta_3) * 1e-3
let step_pct = 100 * (slope15 - slope0) / 15 / ((slope15 + slope0) / 2)
echo "slope_mv_per_us = $&slope8"
echo "slope0_mv_per_us = $&slope0"
echo "slope15_mv_per_us = $&slope15"
echo "step_pct = $&step_pct"

* reset error at the end of 320 ns from full scale, each conversion
let verr = v(ramp) - v(xdut.vrst)
meas tran err_1 find verr at=10.32u
meas tran err_2 find verr at=18.32u
meas tran err_3 find verr at=25.82u
let vrst_settle_mv = 1e3 * max(abs(err_1), max(abs(err_2), abs(err_3)))
echo "vrst_settle_mv = $&vrst_settle_mv"
meas tran vrst_v find v(xdut.vrst) at=1.9u
meas tran vbl_v find v(vbl) at=1.9u
let vbl_minus_vrst_mv = 1e3 * (vbl_v - vrst_v)
echo "vbl_minus_vrst_mv = $&vbl_minus_vrst_mv"

* VBL disturbance over resets and releases
meas tran vbl_max max v(vbl) from=2u to=26u
meas tran vbl_min min v(vbl) from=2u to=26u
let vbl_disturb_mv = 1e3 * max(vbl_max - vbl_v, vbl_v - vbl_min)
echo "vbl_disturb_mv = $&vbl_disturb_mv"

* start and stop delays of ramp 1 from the straight line through lev_a, lev_b
let line_slope = 0.6 / (tb_1 - ta_1)
meas tran trun_rise when v(run)=$&half rise=1 from=2u
meas tran trun_fall when v(run)=$&half fall=1 from=9u
meas tran v_stop find v(ramp) at=9.95u
let t_depart = ta_1 - (v0_1 + 0.1 - v0_1) / line_slope
let t_halt = ta_1 + (v_stop - v0_1 - 0.1) / line_slope
let start_delay_ns = 1e9 * (t_depart - trun_rise)
let stop_delay_ns = 1e9 * (t_halt - trun_fall)
echo "start_delay_ns = $&start_delay_ns"
echo "stop_delay_ns = $&stop_delay_ns"

* nonlinearity of ramp 1 at eleven levels over 0.85 V
let fit_t = vector(11)
let fit_v = vector(11)
let k = 0
while k < 11
  let lev = v0_1 + 0.005 + k * 0.0845
  meas tran tk when v(ramp)=$&lev rise=1 from=2.1u
  let fit_t[k] = tk
  let fit_v[k] = lev
  let k = k + 1
end
let mt = mean(fit_t)
let mv = mean(fit_v)
let gain = mean((fit_t - mt) * (fit_v - mv)) / mean((fit_t - mt) * (fit_t - mt))
let resid = fit_v - mv - gain * (fit_t - mt)
let ramp_nonlin_pct = 100 * vecmax(abs(resid)) / 0.85
echo "ramp_nonlin_pct = $&ramp_nonlin_pct"

* drift of the parked ramp over 40 us
meas tran v_park0 find v(ramp) at=26.3u
meas tran v_park1 find v(ramp) at=66.3u
let drift_mv_per_us = 1e3 * (v_park1 - v_park0) / 40
let drift_mv_per_ms = drift_mv_per_us * 1000
echo "drift_mv_per_us = $&drift_mv_per_us"
echo "drift_mv_per_ms = $&drift_mv_per_ms"
let park_above_vrst_mv = 1e3 * (v_park0 - vrst_v)
echo "park_above_vrst_mv = $&park_above_vrst_mv"

* supply current of the ramp cell alone, and of the whole bench
meas tran iramp avg i(vramp) from=2u to=26u
meas tran isupply avg i(vdda) from=2u to=26u
let iramp_ua = 1e6 * iramp
let isupply_ua = -1e6 * isupply
echo "iramp_ua = $&iramp_ua"
echo "isupply_ua = $&isupply_ua"
.endc
.end
