held-peak linearity, five charges from 0.25 to 6 fC
* ============================================================================
* linearity.sp : held value at the end of WAIT against charge
* ============================================================================
* Five events 14 us apart. PEAK is raised 100 ns after each charge, as the
* control does after a hit, and held for the 290 cycles of WAIT. The held
* value just before PEAK falls is read against the tracked baseline.
.include spice/front_end.spice

.param ileak = 1e-10

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda  0 {vdd}
vddd    vddd  0 {vddd}
vss     vss   0 0
iibias  vdda  ibias  10u
iishape vdda  ishape 10u

* ----------------------------------------------------------------------------
* detector and charges at 2, 16, 30, 44 and 58 us
* ----------------------------------------------------------------------------
* 0.25, 1.5, 3, 4.5 and 6 fC, each as a 30 ns trapezoid (28 ns flat and 2 ns edges, Q/30 ns high)
cdet    in    vss 10p
ileak   vss   in  {ileak}
ihit    vss   in  pwl(0 0
+  2u 0   2.002u 8.333n   2.03u 8.333n   2.032u 0
+ 16u 0  16.002u 50n  16.03u 50n  16.032u 0
+ 30u 0  30.002u 100n  30.03u 100n  30.032u 0
+ 44u 0  44.002u 150n  44.03u 150n  44.032u 0
+ 58u 0  58.002u 200n  58.03u 200n  58.032u 0)
vinj    inj   vss 0

* ----------------------------------------------------------------------------
* PEAK through its level shifter, ramp parked high
* ----------------------------------------------------------------------------
vpeak   peak_s vss pwl(0 0
+  2.1u 0  2.101u {vddd}  7.9u {vddd}  7.901u 0
+ 16.1u 0 16.101u {vddd} 21.9u {vddd} 21.901u 0
+ 30.1u 0 30.101u {vddd} 35.9u {vddd} 35.901u 0
+ 44.1u 0 44.101u {vddd} 49.9u {vddd} 49.901u 0
+ 58.1u 0 58.101u {vddd} 63.9u {vddd} 63.901u 0)
rpeak   peak_s peak_l 1k
xlu     peak_l peak_h peak_hb vdda vddd vss level_up
vramp   ramp  vss 1.8
xfe vdda vddd vss in inj ibias ishape peak_h peak_hb ramp cmp vrst_tap ib_ramp
+   vdda vss vss vss vss front_end
* ramp's current input: the diode that the ramp cell puts on its bias line
xramp_load ib_ramp ib_ramp vss vss sg13_hv_nmos w=80u l=16u ng=10

.control
save v(xfe.held) v(xfe.shaper_out)
tran 5n 66u
let charge = vector(5)
let amplitude = vector(5)
let peak_time = vector(5)
let charge[0] = 0.25
let charge[1] = 1.5
let charge[2] = 3
let charge[3] = 4.5
let charge[4] = 6
let index = 0
foreach start 2 16 30 44 58
  let t_base = ($start - 0.05) * 1e-6
  let t_read = ($start + 5.85) * 1e-6
  let t_from = $start * 1e-6
  let t_to = ($start + 5.8) * 1e-6
  meas tran base find v(xfe.held) at=$&t_base
  meas tran held find v(xfe.held) at=$&t_read
  meas tran shaper_top max v(xfe.shaper_out) from=$&t_from to=$&t_to
  let level = shaper_top - 0.001 * (shaper_top - base)
  meas tran t_top when v(xfe.shaper_out)=$&level rise=1 from=$&t_from
  let amplitude[index] = held - base
  let peak_time[index] = (t_top - t_from) * 1e6
  let index = index + 1
end

* best-fit line and the worst residual in % of the 6 fC amplitude
let inl_charge = charge
let inl_amplitude = amplitude
source $ROOT/bench/measure/inl.ngs
let gain_mv_per_fc = slope * 1e3
let peak_us_0p25fc = peak_time[0]
let peak_us_1p5fc = peak_time[1]
let peak_us_3fc = peak_time[2]
let peak_us_4p5fc = peak_time[3]
let peak_us_6fc = peak_time[4]
let held_mv_6fc = amplitude[4] * 1e3
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "held_mv_6fc = $&held_mv_6fc"
echo "peak_us_0p25fc = $&peak_us_0p25fc"
echo "peak_us_1p5fc = $&peak_us_1p5fc"
echo "peak_us_3fc = $&peak_us_3fc"
echo "peak_us_4p5fc = $&peak_us_4p5fc"
echo "peak_us_6fc = $&peak_us_6fc"
echo "inl_pct = $&inl_pct"
.endc
.end
