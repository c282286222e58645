front end start-up: power-up from zero and release from the stalled state
* ============================================================================
* startup.sp : CSA and shaper operating point after start-up
* ============================================================================
* Two copies of the front end run in one transient. The first has its
* supplies ramp from zero, so its operating point at t = 0 is the all-zero
* state that uic would give, and uic is left off so that .ic can set the
* second copy.
.include spice/front_end.spice

.param ileak = 1e-10
.param tedge = 5u

* A truncation tolerance of 1 in place of 7 keeps a 20 us step from landing
* on the stalled CSA's release, which collapsed the timestep at ff and -20 C.
.options trtol=1

* ----------------------------------------------------------------------------
* power-up copy
* ----------------------------------------------------------------------------
vdda    vdda    0    pwl(0 0 {tedge} {vdd})
vddd    vddd    0    pwl(0 0 {tedge} {vddd})
vss     vss     0    0
iibias  vdda    ibias   pwl(0 0 {tedge} 10u)
iishape vdda    ishape  pwl(0 0 {tedge} 10u)

cdet    in      vss  10p
ileak   vss     in   pwl(0 0 {tedge} {ileak})
vinj    inj     vss  0
vpeak   peak_l  vss  0
xlu     peak_l  peak_h peak_hb vdda vddd vss level_up
vramp   ramp    vss  pwl(0 0 {tedge} 1.8)
xup vdda vddd vss in inj ibias ishape peak_h peak_hb ramp cmp vrst_tap ib_ramp
+   vdda vss vss vss vss front_end
* ramp's current input: the diode that the ramp cell puts on its bias line
xramp_load ib_ramp ib_ramp vss vss sg13_hv_nmos w=80u l=16u ng=10

* ----------------------------------------------------------------------------
* stalled copy, supplies on from the start
* ----------------------------------------------------------------------------
vdda_stuck    vdda_s   0    {vdd}
vddd_stuck    vddd_s   0    {vddd}
iibias_stuck  vdda_s   ibias_s   10u
iishape_stuck vdda_s   ishape_s  10u

cdet_stuck    in_s     vss  10p
ileak_stuck   vss      in_s {ileak}
vinj_stuck    inj_s    vss  0
vpeak_stuck   peak_l_s vss  0
xlu_stuck     peak_l_s peak_h_s peak_hb_s vdda_s vddd_s vss level_up
vramp_stuck   ramp_s   vss  1.8
xstuck vdda_s vddd_s vss in_s inj_s ibias_s ishape_s peak_h_s peak_hb_s ramp_s cmp_s
+      vrst_tap_s ib_ramp_s vdda_s vss vss vss vss front_end
xramp_load_s ib_ramp_s ib_ramp_s vss vss sg13_hv_nmos w=80u l=16u ng=10

* The stall is a CSA latched at VDDA with the baseline holder's capacitor
* (vh) still empty, as a failed power-up leaves them. These nodes are held
* only while the operating point is found, so the shaper output starts at
* its top and the holder has to recover from its rail.
.ic v(in_s)=0.7 v(xstuck.csa_out)={vdd} v(xstuck.xshaper.vh)=0

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
save v(xup.shaper_out) v(xup.csa_out) v(xup.vbl) v(in)
+ v(xstuck.shaper_out) v(xstuck.csa_out) v(xstuck.vbl) v(in_s)
* The baseline holder's capacitor starts empty and is charged by about
* 0.4 nA, so the shaper output takes about 10 ms to come off the rail.
tran 1u 50m 0 20u

* drift over the last 10 ms
meas tran up_shaper_late find v(xup.shaper_out) at=40m
meas tran up_csa_late find v(xup.csa_out) at=40m
meas tran stuck_shaper_late find v(xstuck.shaper_out) at=40m
meas tran stuck_csa_late find v(xstuck.csa_out) at=40m

* start of the stalled copy
let stuck_in_start_v = v(in_s)[0]
let stuck_csa_start_v = v(xstuck.csa_out)[0]
let stuck_shaper_start_v = v(xstuck.shaper_out)[0]
let vbl_up = v(xup.vbl)[length(time) - 1]
let vbl_stuck = v(xstuck.vbl)[length(time) - 1]

* end values, and the last time outside 5 mV (shaper) or 10 mV (CSA)
let settle_band = 5m
let settle_wave = v(xup.shaper_out)
source $ROOT/bench/measure/settle.ngs
let up_offset_mv = (settle_end - vbl_up) * 1e3
let up_shaper_settle_ms = settle_time * 1e3
let up_drift_mv = (settle_end - up_shaper_late) * 1e3

let settle_band = 10m
let settle_wave = v(xup.csa_out)
source $ROOT/bench/measure/settle.ngs
let up_csa_out_v = settle_end
let up_csa_settle_ms = settle_time * 1e3
let up_csa_drift_mv = (settle_end - up_csa_late) * 1e3

let settle_band = 5m
let settle_wave = v(xstuck.shaper_out)
source $ROOT/bench/measure/settle.ngs
let stuck_offset_mv = (settle_end - vbl_stuck) * 1e3
let stuck_shaper_settle_ms = settle_time * 1e3
let stuck_drift_mv = (settle_end - stuck_shaper_late) * 1e3

let settle_band = 10m
let settle_wave = v(xstuck.csa_out)
source $ROOT/bench/measure/settle.ngs
let stuck_csa_out_v = settle_end
let stuck_csa_settle_ms = settle_time * 1e3
let stuck_csa_drift_mv = (settle_end - stuck_csa_late) * 1e3

echo "up_offset_mv = $&up_offset_mv"
echo "up_csa_out_v = $&up_csa_out_v"
echo "up_shaper_settle_ms = $&up_shaper_settle_ms"
echo "up_csa_settle_ms = $&up_csa_settle_ms"
echo "up_drift_mv = $&up_drift_mv"
echo "up_csa_drift_mv = $&up_csa_drift_mv"
echo "stuck_in_start_v = $&stuck_in_start_v"
echo "stuck_csa_start_v = $&stuck_csa_start_v"
echo "stuck_shaper_start_v = $&stuck_shaper_start_v"
echo "stuck_offset_mv = $&stuck_offset_mv"
echo "stuck_csa_out_v = $&stuck_csa_out_v"
echo "stuck_shaper_settle_ms = $&stuck_shaper_settle_ms"
echo "stuck_csa_settle_ms = $&stuck_csa_settle_ms"
echo "stuck_drift_mv = $&stuck_drift_mv"
echo "stuck_csa_drift_mv = $&stuck_csa_drift_mv"
.endc
.end
