hit threshold: 0.08 fC must not fire and 0.15 fC must, BL = 16, SLOPE = 8
* ============================================================================
* threshold.sp : smallest charges against the self-found threshold
* ============================================================================
.include spice/front_end.spice
.include spice/channel_core.spice
.include spice/channel.spice

* Trap at a tolerance of 1e-3 prints the codes and times that gear at 1e-4
* prints, at every corner, in about half the time, and steps up to 5 ns (the
* clock's edges are breakpoints) print the same as 2 ns.
* KLU factors this deck's matrix in a tenth of Sparse 1.3's time at ss, with
* the same timepoints; the other benches keep Sparse, since the start-up
* bench found singular matrices and stopped under KLU.
.options method=trap reltol=1e-3 klu

* The CSA has a second operating point with IN low. With the drawn core the
* DC solve at ss fell into it and stopped, so a guess near the working point
* starts it; .nodeset only steers the first iterations.
.nodeset v(in)=2.3 v(xch.xcore.xfe.csa_out)=2.3

.param ileak   = 1e-10
.param tforce  = 30u

* ----------------------------------------------------------------------------
* collected charge
* ----------------------------------------------------------------------------
* 0.08 fC at 3 us and 0.15 fC at 9 us, 30 ns trapezoids. A hit raises BUSY
* within two clock cycles of its crossing, before the shaper's peak at about
* 1.2 us, so the deck ends 2 us after the second charge; the conversion that
* follows is the channel bench's.
ihit   vss   in  pwl(0 0 3u 0 3.002u 2.667n 3.03u 2.667n 3.032u 0
+                     9u 0 9.002u 5n 9.03u 5n 9.032u 0)

.include bench/channel_pins.spice

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
save v(vddd) v(busy) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xch.xcore.xfe.held) v(xch.xcore.ramp)
tran 5n 11u
let half = v(vddd)[0] / 2
meas tran busy_low_window max v(busy) from=3u to=8.9u
meas tran busy_high_window max v(busy) from=9u to=11u
meas tran ramp_idle find v(xch.xcore.ramp) at=2.9u
meas tran held_idle find v(xch.xcore.xfe.held) at=2.9u
let fired_0p08fc = busy_low_window gt half
let fired_0p15fc = busy_high_window gt half
let threshold_codes = (ramp_idle - held_idle) / 2.78e-3
echo "fired_0p08fc = $&fired_0p08fc"
echo "fired_0p15fc = $&fired_0p15fc"
echo "threshold_codes = $&threshold_codes"
.endc
.end
