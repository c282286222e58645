hit threshold: 0.08 fC must not fire and 0.15 fC must, BL = 16, SLOPE = 8
* ============================================================================
* threshold.sp : smallest charges against the self-found threshold
* ============================================================================
.include spice/front_end.spice
.include spice/channel_core.spice
.include spice/channel.spice

.param ileak   = 1e-10
.param tforce  = 30u
.param tcollect = 30n

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vss    vss   0 0
iibias vdda  ibias  10u
iishape vdda ishape 10u

* ----------------------------------------------------------------------------
* detector: 10 pF strip, leakage and a collected charge
* ----------------------------------------------------------------------------
* The charge arrives as a trapezoid current of 30 ns, so it is exact at
* every corner.
cdet   in    vss 10p
ileak  vss   in  {ileak}
* 0.08 fC at 3 us and 0.15 fC at 9 us, 30 ns trapezoids
ihit   vss   in  pwl(0 0 3u 0 3.002u 2.667n 3.03u 2.667n 3.032u 0
+                     9u 0 9.002u 5n 9.03u 5n 9.032u 0)
vinj   inj   vss 0

* ----------------------------------------------------------------------------
* clock, reset, FORCE and trims through their source impedances
* ----------------------------------------------------------------------------
vclk   clk_s   0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk   clk_s   clk 50
vrst   rst_s   0 pwl(0 0 100n 0 101n {vddd})
rrst   rst_s   rst_n 1k
vforce force_s 0 pwl(0 0 {tforce} 0 {tforce+1n} {vddd} {tforce+100n} {vddd} {tforce+101n} 0)
rforce force_s force 1k
* BL = 16 and SLOPE = 8, mid-scale trims
rbl4   vddd bl4 1k
rbl3   vss  bl3 1k
rbl2   vss  bl2 1k
rbl1   vss  bl1 1k
rbl0   vss  bl0 1k
rs3    vddd s3  1k
rs2    vss  s2  1k
rs1    vss  s1  1k
rs0    vss  s0  1k

* ----------------------------------------------------------------------------
* channel, outputs loaded by 20 fF each
* ----------------------------------------------------------------------------
xch vdda vddd vss in inj ibias ishape clk rst_n force bl4 bl3 bl2 bl1 bl0 s3 s2 s1 s0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid busy channel
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
clv valid 0 20f
clb busy  0 20f

* The stopped ramp has no DC path, so the operating point starts it near
* VRST; the control resets it at once.
.ic v(xch.xcore.ramp)=0.68

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
save v(vddd) v(busy) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xch.xcore.xfe.held) v(xch.xcore.ramp)
tran 2n 16.5u
let half = v(vddd)[0] / 2
meas tran busy_low_window max v(busy) from=3u to=8.9u
meas tran busy_high_window max v(busy) from=9u to=16.5u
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
