Tian probe on a two-pole loop, probe positive at the driver side
* ============================================================================
* tian_driver.sp : the same loop, probe turned round, margin in dB
* ============================================================================
* A0 = 500 with poles at 1 kHz and 2 MHz once loaded, so the margin is
* analytic. The probe is placed as in loop_hold and loop_ramp.

.param gm1 = 1m
.param r1  = 100k
.param c1  = {1/(2*3.14159265359*100e3*1e3)}
.param gm2 = 1m
.param r2  = 10k
.param c2  = {1/(2*3.14159265359*10e3*1e6)}

* inverting first stage, non-inverting second
g1      n1   0    fb   0    {gm1}
rn1     n1   0    {r1}
cn1     n1   0    {c1}
g2      0    out  n1   0    {gm2}
rout    out  0    {r2}
cout    out  0    {c2}

* load on the input side, in parallel with rout once the loop is closed
rload   fb   0    {r2}

* probe
vprobe  out  fb   dc 0 ac 1
iprobe  0    out  dc 0 ac 0

.control
set num_threads = 1
ac dec 40 1 1g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let tian_vx1 = ac1.vx1
let tian_ix1 = ac1.ix1
let tian_vx2 = v(out)
let tian_ix2 = i(vprobe)
source bench/measure/tian.ngs
set margin_fu = fu
set margin_phase = phu
set margin_db
source bench/measure/margin.ngs
let pm_deg = margin_deg
let ugf_hz = margin_hz
let a0 = abs(loop_gain[0])
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "a0 = $&a0"
.endc
.end
