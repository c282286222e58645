whole channel: forced conversion and one 6 fC event at BL = 16, SLOPE = 8
* ============================================================================
* channel.sp : whole channel with the control in d_cosim
* ============================================================================
.include spice/front_end.spice
.include spice/channel_core.spice
.include spice/channel.spice

* Trap at a tolerance of 1e-3 prints the codes and times that gear at 1e-4
* prints, at every corner, in about half the time. Steps up to 5 ns (the
* clock's edges are breakpoints) printed the same codes and times at tt as
* 2 ns, in 15% less time.
* KLU factors this deck's matrix in a tenth of Sparse 1.3's time at ss, with
* the same timepoints; the other benches keep Sparse, since the start-up
* bench found singular matrices and stopped under KLU.
.options method=trap reltol=1e-3 klu

* The CSA has a second operating point with IN low. With the drawn core the
* DC solve at ss fell into it and stopped, so a guess near the working point
* starts it; .nodeset only steers the first iterations.
.nodeset v(in)=2.3 v(xch.xcore.xfe.csa_out)=2.3

.param ileak   = 1e-10
.param qevent  = 6e-15
* FORCE after the two searches that follow reset (they end near 1.9 us),
* the event after the forced conversion's BUSY falls (near 9.4 us)
.param tforce  = 2.5u
.param tevent  = 10.5u
.param tcollect = 30n

* ----------------------------------------------------------------------------
* collected charge
* ----------------------------------------------------------------------------
* A trapezoid of 30 ns, so the charge is exact at every corner.
ihit   vss   in  pwl(0 0 {tevent} 0 {tevent+2n} {qevent/tcollect}
+                     {tevent+tcollect} {qevent/tcollect} {tevent+tcollect+2n} 0)

.include bench/channel_pins.spice

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
save v(vddd) v(valid) v(busy) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xch.xcore.xfe.held) v(xch.xcore.ramp) v(xch.xcore.xfe.shaper_out) v(xch.xcore.cmp)
+ v(xch.rrun) v(xch.peak)
tran 5n 23u
let half = v(vddd)[0] / 2

* forced conversion
meas tran t_force_busy when v(busy)=$&half fall=2
* idle threshold, just before the event
meas tran ramp_idle find v(xch.xcore.ramp) at=10.4u
meas tran held_idle find v(xch.xcore.xfe.held) at=10.4u
* 6 fC event
meas tran t_busy when v(busy)=$&half fall=3
* code size from the ramp slope during the 6 fC run
meas tran t_run when v(xch.rrun)=$&half rise=1 from=16u
let t_a = t_run + 1u
let t_b = t_run + 3u
meas tran ramp_a find v(xch.xcore.ramp) at=$&t_a
meas tran ramp_b find v(xch.xcore.ramp) at=$&t_b
let lsb = (ramp_b - ramp_a) / 2e-6 * 20e-9

* code bits 50 ns after each VALID, forced conversion first
let code_half = half
let code_hit = 2.5u
set code_edge = 1
set code_valid = t_force_valid
set code_bit = bit_force
source $ROOT/bench/measure/code.ngs
let code_force = code_value

let code_hit = 10.5u
set code_edge = 2
set code_valid = t_valid
set code_bit = bit_now
source $ROOT/bench/measure/code.ngs
let code_6fc = code_value
let hit_to_valid_us = code_latency_us

let threshold_codes = (ramp_idle - held_idle) / lsb
let lsb_mv = lsb * 1e3
let busy_fall_us = (t_busy - t_valid) * 1e6
let force_busy_fall_us = (t_force_busy - t_force_valid) * 1e6
echo "code_6fc = $&code_6fc"
echo "hit_to_valid_us = $&hit_to_valid_us"
echo "code_force = $&code_force"
echo "threshold_codes = $&threshold_codes"
echo "lsb_mv = $&lsb_mv"
echo "busy_fall_us = $&busy_fall_us"
echo "force_busy_fall_us = $&force_busy_fall_us"
.endc
.end
