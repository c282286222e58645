untrimmed channel: forced conversion, then 1, 3 and 5 fC, BL = 16, SLOPE = 8
* ============================================================================
* trimmed.sp : untrimmed pedestal, gain and offsets from crossing times
* ============================================================================
.include spice/front_end.spice
.include spice/channel_core.spice
.include spice/channel.spice

.param ileak   = 1e-10
.param tforce  = 2.5u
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
* 1, 3 and 5 fC at 10.5, 18.5 and 28.5 us, 30 ns trapezoids of Q/30 ns
ihit   vss   in  pwl(0 0 10.5u 0 10.502u 33.33n 10.53u 33.33n 10.532u 0
+                     18.5u 0 18.502u 100n 18.53u 100n 18.532u 0
+                     28.5u 0 28.502u 166.7n 28.53u 166.7n 28.532u 0)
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
* Each code is read from the comparator's crossing during RUN, in fractional
* cycles of 20 ns from the ramp's release, less the synchroniser's two
* cycles, as the counter does. The integer codes are printed beside them.
.control
save v(vddd) v(valid) v(xch.rrun) v(xch.cmp) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
tran 2n 39u
let half = v(vddd)[0] / 2
let fractional = vector(4)
let integer = vector(4)
let index = 0
foreach start 8.2 16.2 24.2 34.2
  let t_from = $start * 1e-6
  meas tran t_release when v(xch.rrun)=$&half rise=1 from=$&t_from
  meas tran t_cross when v(xch.cmp)=$&half fall=1 from=$&t_release
  meas tran t_valid when v(valid)=$&half rise=1 from=$&t_release
  let fractional[index] = (t_cross - t_release) / 20e-9
  let t_read = t_valid + 50n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran bit_now find v(code$bit) at=$&t_read
    let code = code + 2^$bit * (bit_now gt half)
  end
  let integer[index] = code
  let index = index + 1
end
let untrimmed_pedestal = fractional[0]
let untrimmed_gain = (fractional[3] - fractional[1]) / 4
let gain_offset_pct = (untrimmed_gain / 36 - 1) * 100
let pedestal_offset = untrimmed_pedestal - 8
let code_force = integer[0]
let code_1fc = integer[1]
let code_3fc = integer[2]
let code_5fc = integer[3]
let crossing_3fc = fractional[2]
echo "untrimmed_pedestal = $&untrimmed_pedestal"
echo "untrimmed_gain = $&untrimmed_gain"
echo "gain_offset_pct = $&gain_offset_pct"
echo "pedestal_offset = $&pedestal_offset"
echo "crossing_3fc = $&crossing_3fc"
echo "code_force = $&code_force"
echo "code_1fc = $&code_1fc"
echo "code_3fc = $&code_3fc"
echo "code_5fc = $&code_5fc"
.endc
.end
