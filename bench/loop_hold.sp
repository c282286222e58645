peak_hold loop gain in track
* ============================================================================
* loop_hold.sp : track-mode loop gain of the peak detector, Tian probe
* ============================================================================

* The feedback gate (XM6) of peak_hold moves to the pin fb of an opened copy,
* built from the netlist by scripts/open_loop.py, so the probe can sit
* between out and fb.
.include build/bench/peak_hold_open.spice

* ----------------------------------------------------------------------------
* supplies, bias and input
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vddd   vddd   0      {vddd}
ibh    vdda   ib_h   10u
ibc    vdda   ib_c   10u
vin    src    0      0.7
rin    src    in     1k
vpeak  peak   0      0
vpeakb peakb  0      {vdd}

* ----------------------------------------------------------------------------
* opened loop, probe and comparator load
* ----------------------------------------------------------------------------
xdut   in out peak peakb vdda 0 ib_h fb peak_hold_open
vprobe out fb dc 0 ac 1
iprobe 0   out dc 0 ac 0
vramp  ramp   0  0.6
xcmp   out ramp cmp vdda vddd 0 ib_c comparator

* ----------------------------------------------------------------------------
* loop gain at three input levels
* ----------------------------------------------------------------------------
.control

* input at 0.65 V
alter vin dc = 0.65
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g
let loop = -1/(1 - 1/(2*(ac1.ix1*v(out) - ac1.vx1*i(vprobe)) + ac1.vx1 + i(vprobe)))
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phu find phase at=fu
let pm = 180 + phu
let ugf = fu/1e6
let dc_db = mag[0]
echo "pm_low_deg = $&pm"
echo "dc_gain_low_db = $&dc_db"

* input at 1.2 V
alter vin dc = 1.2
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g
let loop = -1/(1 - 1/(2*(ac3.ix1*v(out) - ac3.vx1*i(vprobe)) + ac3.vx1 + i(vprobe)))
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phu find phase at=fu
let pm = 180 + phu
let ugf = fu/1e6
let dc_db = mag[0]
echo "pm_mid_deg = $&pm"
echo "dc_gain_mid_db = $&dc_db"

* input at 1.65 V
alter vin dc = 1.65
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g
let loop = -1/(1 - 1/(2*(ac5.ix1*v(out) - ac5.vx1*i(vprobe)) + ac5.vx1 + i(vprobe)))
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac phu find phase at=fu
let pm = 180 + phu
let ugf = fu/1e6
let dc_db = mag[0]
echo "pm_high_deg = $&pm"
echo "dc_gain_high_db = $&dc_db"
let pm_deg = min(min(ac2.pm, ac4.pm), ac6.pm)
let ugf_mhz = max(max(ac2.ugf, ac4.ugf), ac6.ugf)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
