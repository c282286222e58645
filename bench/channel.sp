whole channel: forced conversion and one 6 fC event at BL = 16, SLOPE = 8
* ============================================================================
* channel.sp : whole channel with the control in d_cosim
* ============================================================================
.include spice/front_end.spice
.include spice/channel_core.spice
.include spice/channel.spice

.param ileak   = 1e-10
.param qevent  = 6e-15
.param tforce  = 3u
.param tevent  = 11u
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
ihit   vss   in  pwl(0 0 {tevent} 0 {tevent+2n} {qevent/tcollect}
+                     {tevent+tcollect} {qevent/tcollect} {tevent+tcollect+2n} 0)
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
save v(vddd) v(valid) v(busy) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xch.xcore.xfe.held) v(xch.xcore.ramp) v(xch.xcore.xfe.shaper_out) v(xch.xcore.cmp)
+ v(xch.rrun) v(xch.peak)
tran 2n 23.5u
let half = v(vddd)[0] / 2

* forced conversion
meas tran t_force_valid when v(valid)=$&half rise=1
meas tran t_force_busy when v(busy)=$&half fall=2
* idle threshold, just before the event
meas tran ramp_idle find v(xch.xcore.ramp) at=10.9u
meas tran held_idle find v(xch.xcore.xfe.held) at=10.9u
* 6 fC event
meas tran t_valid when v(valid)=$&half rise=2
meas tran t_busy when v(busy)=$&half fall=3
* code size from the ramp slope during the 6 fC run
meas tran t_run when v(xch.rrun)=$&half rise=1 from=16.5u
let t_a = t_run + 1u
let t_b = t_run + 3u
meas tran ramp_a find v(xch.xcore.ramp) at=$&t_a
meas tran ramp_b find v(xch.xcore.ramp) at=$&t_b
let lsb = (ramp_b - ramp_a) / 2e-6 * 20e-9

* code bits 50 ns after VALID rises
let t_read = t_valid + 50n
let t_fread = t_force_valid + 50n
let code = 0
let code_f = 0
foreach bit 7 6 5 4 3 2 1 0
  meas tran bit_now find v(code$bit) at=$&t_read
  meas tran bit_force find v(code$bit) at=$&t_fread
  let weight = 2^$bit
  let code = code + weight * (bit_now gt half)
  let code_f = code_f + weight * (bit_force gt half)
end

let code_6fc = code
let code_force = code_f
let hit_to_valid_us = (t_valid - 11e-6) * 1e6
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
